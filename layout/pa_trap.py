import sys

import klayout.db as db

TAP = (65, 44)
PLUS_IMPLANT = (94, 20)
LOCAL_CONTACT = (66, 44)
LOCAL_INTERCONNECT = (67, 20)
METAL1_CONTACT = (67, 44)
METAL1 = (68, 20)
METAL3 = (70, 20)
VIA3 = (70, 44)
METAL4 = (71, 20)
MIM = (89, 44)
LABEL = 5
GRID = 0.005

CONTACT_SIDE = 0.17
CONTACT_SPACE = 0.33
CONTACT_MARGIN = 0.165
IMPLANT_MARGIN = 0.125
VIA3_SIDE = 0.2
VIA3_SPACE = 0.2

CAPACITOR_SIDE = 23.3
PLATE_MARGIN = 0.5
VIA3_MARGIN = 0.5
LANDING_SIDE = 10.0
LANDING_GAP = 2.0
NECK_WIDTH = 3.0
RING_WIDTH = 0.5
RING_CLEARANCE = 1.0


def snap(value):
    return round(value / GRID) * GRID


def draw(cell, layer, box):
    cell.shapes(cell.layout().layer(*layer)).insert(box)


def contact_array(cell, layer, box, size, space):
    pitch = size + space
    columns = int((box.width() - size) / pitch + 1e-9) + 1
    rows = int((box.height() - size) / pitch + 1e-9) + 1
    left = snap(box.left + (box.width() - size - (columns - 1) * pitch) / 2)
    bottom = snap(box.bottom + (box.height() - size - (rows - 1) * pitch) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            draw(cell, layer, db.DBox(x, y, x + size, y + size))


def guard_ring(cell, outer, width):
    inner = outer.enlarged(-width, -width)
    sides = [db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
             db.DBox(outer.left, inner.top, outer.right, outer.top),
             db.DBox(outer.left, inner.bottom, inner.left, inner.top),
             db.DBox(inner.right, inner.bottom, outer.right, inner.top)]
    for side in sides:
        for layer in (TAP, LOCAL_INTERCONNECT, METAL1):
            draw(cell, layer, side)
        draw(cell, PLUS_IMPLANT, side.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN))
        span = side.enlarged(-CONTACT_MARGIN, -CONTACT_MARGIN)
        for layer in (LOCAL_CONTACT, METAL1_CONTACT):
            contact_array(cell, layer, span, CONTACT_SIDE, CONTACT_SPACE)


def label(cell, layer, text, box):
    position = db.DTrans(box.center().x, box.center().y)
    cell.shapes(cell.layout().layer(layer[0], LABEL)).insert(db.DText(text, position))


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pa_trap")

    # capacitor, top plate on met4
    mim = db.DBox(0, 0, CAPACITOR_SIDE, CAPACITOR_SIDE)
    bottom_plate = mim.enlarged(PLATE_MARGIN, PLATE_MARGIN)
    draw(cell, MIM, mim)
    draw(cell, METAL3, bottom_plate)
    draw(cell, METAL4, mim)
    contact_array(cell, VIA3, mim.enlarged(-VIA3_MARGIN, -VIA3_MARGIN), VIA3_SIDE, VIA3_SPACE)

    # pad landings below the capacitor
    landing_top = bottom_plate.bottom - LANDING_GAP
    trap = db.DBox(bottom_plate.left, landing_top - LANDING_SIDE, bottom_plate.left + LANDING_SIDE, landing_top)
    csn = db.DBox(bottom_plate.right - LANDING_SIDE, landing_top - LANDING_SIDE, bottom_plate.right, landing_top)
    trap_neck = db.DBox(trap.left, trap.top, trap.left + NECK_WIDTH, bottom_plate.bottom)
    csn_neck = db.DBox(csn.right - NECK_WIDTH, csn.top, csn.right, mim.bottom)
    for box in (trap, trap_neck):
        draw(cell, METAL3, box)
    for box in (csn, csn_neck):
        draw(cell, METAL4, box)

    # substrate ring
    extent = bottom_plate + trap + csn
    ring = extent.enlarged(RING_CLEARANCE + RING_WIDTH, RING_CLEARANCE + RING_WIDTH)
    guard_ring(cell, ring, RING_WIDTH)

    label(cell, METAL4, "CSN", csn)
    label(cell, METAL3, "TRAP", trap)
    label(cell, METAL1, "VSS", db.DBox(ring.left, ring.bottom, ring.right, ring.bottom + RING_WIDTH))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
