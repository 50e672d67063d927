import sys

import klayout.db as db

import drawing

CAPACITOR_SIDE = 23.3
PLATE_MARGIN = 0.5
VIA3_MARGIN = 0.5
LANDING_SIDE = 10.0
LANDING_GAP = 2.0
NECK_WIDTH = 3.0
RING_WIDTH = 0.5
RING_CLEARANCE = 1.0
CONTACT_INSET = (0.165, 0.165)
CONTACT_PITCH = 0.5


def edges(box):
    return box.left, box.bottom, box.right, box.top


def main(path):
    cell = drawing.Drawing("pa_trap")

    # capacitor, top plate on met4
    mim = db.DBox(0, 0, CAPACITOR_SIDE, CAPACITOR_SIDE)
    bottom_plate = mim.enlarged(PLATE_MARGIN, PLATE_MARGIN)
    cell.mim(*edges(mim), bottom=PLATE_MARGIN, top=0, via=VIA3_MARGIN)

    # pad landings below the capacitor
    landing_top = bottom_plate.bottom - LANDING_GAP
    trap = db.DBox(bottom_plate.left, landing_top - LANDING_SIDE, bottom_plate.left + LANDING_SIDE, landing_top)
    csn = db.DBox(bottom_plate.right - LANDING_SIDE, landing_top - LANDING_SIDE, bottom_plate.right, landing_top)
    trap_neck = db.DBox(trap.left, trap.top, trap.left + NECK_WIDTH, bottom_plate.bottom)
    csn_neck = db.DBox(csn.right - NECK_WIDTH, csn.top, csn.right, mim.bottom)
    for box in (trap, trap_neck):
        cell.rect("met3", *edges(box))
    for box in (csn, csn_neck):
        cell.rect("met4", *edges(box))

    # substrate ring
    extent = bottom_plate + trap + csn
    ring = extent.enlarged(RING_CLEARANCE + RING_WIDTH, RING_CLEARANCE + RING_WIDTH)
    insets = (CONTACT_INSET, CONTACT_INSET)
    cell.tap_ring(*edges(ring), width=RING_WIDTH, across=insets, upright=insets, pitch=(CONTACT_PITCH, CONTACT_PITCH))

    cell.label("met4", "CSN", csn.center().x, csn.center().y)
    cell.label("met3", "TRAP", trap.center().x, trap.center().y)
    cell.label("met1", "VSS", ring.center().x, ring.bottom + RING_WIDTH / 2)
    cell.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
