import sys

from drawing import Drawing

SERIES_SIDE = 32.0
TUNING_SIDE = 21.25
# other met3 must stay 1.2 um from a bottom plate
PLATE_GAP = 3.0
TUNING_GAP = 2.0
STRAP = 8.0
LANDING = (4.0, 8.0)
TIE_WIDTH = 8.0
RING_CLEARANCE = 1.5

sheet = Drawing("pa_match")

# series capacitors at the ends, tuning capacitors in the middle
# the tuning pair shares one VSS bottom plate, so their differential current crosses
# from plate to plate and only the common mode returns through the ring
def square(left, side):
    bottom = (SERIES_SIDE - side) / 2
    return (left, bottom, left + side, bottom + side)


series_p = square(0.0, SERIES_SIDE)
tuning_p = square(series_p[2] + PLATE_GAP, TUNING_SIDE)
tuning_n = square(tuning_p[2] + TUNING_GAP, TUNING_SIDE)
series_n = square(tuning_n[2] + PLATE_GAP, SERIES_SIDE)
width = series_n[2]
join = (tuning_p[2] + tuning_n[0]) / 2

plates = {name: sheet.mim(*box) for name, box in
          (("series_p", series_p), ("tuning_p", tuning_p), ("tuning_n", tuning_n), ("series_n", series_n))}
sheet.rect("met3", tuning_p[2], tuning_n[1] - 0.2, tuning_n[0], tuning_n[3] + 0.2)

# DP and DN join each series top plate to its tuning top plate on met4
centre = SERIES_SIDE / 2
for series, tuning, name in (("series_p", "tuning_p", "DP"), ("series_n", "tuning_n", "DN")):
    left, right = sorted((plates[series], plates[tuning]))
    sheet.rect("met4", left[2] - 1.0, centre - STRAP / 2, right[0] + 1.0, centre + STRAP / 2)
    sheet.label("met4", name, (left[2] + right[0]) / 2, centre)

# GOP and GON landings on the outer edges of the series bottom plates
gop = (-0.2 - LANDING[0], centre - LANDING[1] / 2, -0.2, centre + LANDING[1] / 2)
gon = (width + 0.2, centre - LANDING[1] / 2, width + 0.2 + LANDING[0], centre + LANDING[1] / 2)
for box, name in ((gop, "GOP"), (gon, "GON")):
    sheet.rect("met3", *box)
    sheet.label("met3", name, (box[0] + box[2]) / 2, centre)

# substrate ring
ring = (gop[0] - RING_CLEARANCE, -0.2 - RING_CLEARANCE, gon[2] + RING_CLEARANCE, SERIES_SIDE + 0.2 + RING_CLEARANCE)
sheet.tap_ring(*ring)
sheet.label("met1", "VSS", join, ring[3] - 0.145)

# shared tuning plate down to the ring on a stacked tie
tie = (join - TIE_WIDTH / 2, ring[1], join + TIE_WIDTH / 2, tuning_n[1])
sheet.rect("met3", *tie)
pad = (tie[0], ring[1], tie[2], ring[1] + 1.2)
sheet.rect("met2", *pad)
sheet.rect("met1", *pad)
sheet.cut_array("via2", pad[0] + 0.1, pad[1] + 0.1, pad[2] - 0.1, pad[3] - 0.1)
sheet.cut_array("via1", pad[0] + 0.1, pad[1] + 0.1, pad[2] - 0.1, pad[3] - 0.1)

sheet.write(sys.argv[1])
