import sys

import drawing

# common-source pair: 36 two-finger cells a row, two rows, a dummy finger at each end
THIN_LENGTH, THIN_WIDTH, THIN_PITCH, THIN_PAIRS = 0.15, 2.0, 0.48, 36
# cascodes: 50 fingers a side in each of two rows
THICK_LENGTH, THICK_WIDTH, THICK_PITCH, THICK_FINGERS = 0.5, 10.0, 0.79, 50
RING = 0.6
TAP_CLEAR = RING + 0.1
STRAP = 1.2
NECK = 0.5
SNUBBER_SIDE = 9.5
# the body is drawn 0.01 um over the 0.5 um of the schematic, because Magic reads 0.08 um
# of each end into the contact heads and would find a 0.34 um body (P+ poly.1a)
RESISTOR_WIDTH, RESISTOR_LENGTH = 5.73, 0.51
COMMON_LENGTH = 1.37

# heights: the CSN bus is centred on y = 0 and the cascodes sit above it
CSN_EDGE = 1.3
THIN_RING = 6.6
THICK_BOTTOM = 7.6
THICK_ROWS = (9.15, 21.65)
THICK_TOP = 33.2
OUTPUT_BUS = (33.6, 36.6)
SNUBBER_BOTTOM = 32.75
RESISTOR_BOTTOM = 34.0
SNC_LINE = (34.6, 35.6)
COMMON_BOTTOM = 36.75

# widths: the cascode islands sit either side of a 2 um gap
ISLAND_INNER = 1.0
THIN_RING_SIDE = 19.1
THICK_RING_SIDE = 43.5
VCAS_STRAP = (41.2, 42.4)
GATE_STRAP = (19.8, 21.0)
CSN_REACH = 23.0
SNUBBER_OUTER = 36.4
RESISTOR_CENTRE = 40.2
COMMON_LEGS = (3.3, 4.3)

cell = drawing.Drawing("pa_output")


def necked(layer, strap, neck):
    """A strap narrowed to NECK between the heights in neck."""
    x0, y0, x1, y1 = strap
    centre = (x0 + x1) / 2
    cell.rect(layer, x0, y0, x1, neck[0])
    cell.rect(layer, centre - NECK / 2, neck[0], centre + NECK / 2, neck[1])
    cell.rect(layer, x0, neck[1], x1, y1)


# common-source rows
# offsets run from the row's edge nearest the CSN bus, up for the upper row and down for
# the lower one. P and N cells alternate and the lower row starts with N, so the pair is
# common centroid and each half mirrors the other about x = 0.
def thin_row(edge, sign, first, tracks, strips):
    def y(offset):
        return edge + sign * offset

    count = 2 * THIN_PAIRS + 3
    columns = [(i - count // 2) * THIN_PITCH for i in range(count)]
    gates = [x + THIN_PITCH / 2 for x in columns[:-1]]
    cell.diffusion(columns, min(y(0), y(THIN_WIDTH)), THIN_WIDTH, thick=False, mcon_space=drawing.CUT_SPACE["mcon"])

    # sources and the dummies' outer sides reach the CSN bus
    for index, x in enumerate(columns):
        if index % 2 or index in (0, count - 1):
            cell.rect("met1", x - 0.13, y(0), x + 0.13, y(-0.5))

    top = THIN_WIDTH
    for x in gates:
        cell.rect("poly", x - THIN_LENGTH / 2, y(-0.13), x + THIN_LENGTH / 2, y(top + 0.53))
    cell.rect("npc", gates[0] - 0.3, y(top + 0.18), gates[-1] + 0.3, y(top + 0.55))

    # dummy gates tie to their own outer column, so drain, gate and source are all CSN
    # and the dummy drops out of the comparison
    for x, outer in ((gates[0], columns[0]), (gates[-1], columns[-1])):
        cell.rect("poly", x - 0.165, y(top + 0.2), x + 0.165, y(top + 0.53))
        cell.rect("licon", x - 0.085, y(top + 0.28), x + 0.085, y(top + 0.45))
        cell.rect("li", x, y(top + 0.26), outer, y(top + 0.47))
        cell.rect("li", x - 0.165, y(top + 0.26), x + 0.165, y(top + 0.47))
        cell.rect("li", outer - 0.085, y(top - 0.1), outer + 0.085, y(top + 0.47))

    strip_reach = (columns[2] - 0.2, columns[-3] + 0.2)
    for side in "PN":
        cell.rect("met2", strip_reach[0], y(strips[side][0]), strip_reach[1], y(strips[side][1]))
    for pair in range(THIN_PAIRS):
        drain = columns[2 * pair + 2]
        side = first if pair % 2 == 0 else "PN".replace(first, "")
        cell.rect("poly", drain - 0.315, y(top + 0.2), drain + 0.315, y(top + 0.53))
        cell.rect("licon", drain - 0.085, y(top + 0.28), drain + 0.085, y(top + 0.45))
        cell.rect("li", drain - 0.165, y(top + 0.26), drain + 0.165, y(top + 0.47))
        cell.rect("mcon", drain - 0.085, y(top + 0.28), drain + 0.085, y(top + 0.45))
        track = tracks[side]
        cell.rect("met1", drain - 0.13, y(top + 0.22), drain + 0.13, y(track[1] - 0.14))
        cell.via_cuts("via1", drain - 0.16, y(track[0]), drain + 0.16, y(track[1]))
        cell.tie([drain], y(strips[side][0]), y(strips[side][1]))

    # gate tracks run out past the ring to the GOP and GON straps
    for side, track in tracks.items():
        reach = (-GATE_STRAP[1], strip_reach[1] + 0.1) if side == "P" else (strip_reach[0] - 0.1, GATE_STRAP[1])
        cell.rect("met2", reach[0], y(track[0]), reach[1], y(track[1]))

    def span(offsets):
        return tuple(sorted((y(offsets[0]), y(offsets[1]))))
    return {side: span(strips[side]) for side in "PN"}, {side: span(tracks[side]) for side in "PN"}


INNER, OUTER = (0.15, 0.85), (1.15, 1.85)
NEAR, FAR = (2.8, 3.4), (3.7, 4.3)
upper_strips, upper_tracks = thin_row(CSN_EDGE, 1, "P", {"P": NEAR, "N": FAR}, {"P": OUTER, "N": INNER})
lower_strips, lower_tracks = thin_row(-CSN_EDGE, -1, "N", {"P": FAR, "N": NEAR}, {"P": INNER, "N": OUTER})

# CSN bus between the rows
csn_metal1 = (THIN_PAIRS + 1) * THIN_PITCH + 0.13
cell.rect("met1", -csn_metal1, -1.0, csn_metal1, 1.0)
cell.rect("met2", -CSN_REACH, -0.9, CSN_REACH, 0.9)
cell.via_cuts("via1", -csn_metal1, -0.9, csn_metal1, 0.9)
cell.label("met2", "CSN", -CSN_REACH + 0.5, 0)

cell.guard_ring(-THIN_RING_SIDE, -THIN_RING, THIN_RING_SIDE, THIN_RING, RING, thick=False)
cell.label("met1", "VSS", 0, -THIN_RING + RING / 2)

# GOP and GON straps join each gate's two tracks
for side, sign, name in (("P", -1, "GOP"), ("N", 1, "GON")):
    tracks = [upper_tracks[side], lower_tracks[side]]
    strap = (sign * GATE_STRAP[0], min(min(t) for t in tracks), sign * GATE_STRAP[1], max(max(t) for t in tracks))
    cell.rect("met3", *strap)
    for track in tracks:
        cell.crossing("via2", strap, (-GATE_STRAP[1], track[0], GATE_STRAP[1], track[1]))
    cell.label("met3", name, sign * sum(GATE_STRAP) / 2, 0)


# cascode rows
# drains collect on the upper metal2 strip of a row and sources on the lower one
def thick_row(bottom):
    top = bottom + THICK_WIDTH
    for sign in (-1, 1):
        _, sources, drains = cell.cascode_half(sign, ISLAND_INNER, bottom, THICK_WIDTH, THICK_LENGTH, THICK_PITCH,
                                               THICK_FINGERS, mcon_space=drawing.CUT_SPACE["mcon"])
    for edge, outward in ((top, 1), (bottom, -1)):
        rail = sorted((edge + outward * 0.23, edge + outward * 0.52))
        cell.rect("met1", -VCAS_STRAP[1], rail[0], VCAS_STRAP[1], rail[1])
        pad = sorted((edge + outward * 0.1, edge + outward * 0.8))
        for sign in (-1, 1):
            cell.stack("met1", "met4", sign * VCAS_STRAP[0], pad[0], sign * VCAS_STRAP[1], pad[1])
    return sources, drains


rows = [thick_row(bottom) for bottom in THICK_ROWS]
cell.guard_ring(-THICK_RING_SIDE, THICK_BOTTOM, THICK_RING_SIDE, THICK_TOP, RING, thick=True)
middle = (THICK_ROWS[0] + THICK_WIDTH + 0.95, THICK_ROWS[1] - 0.95)
cell.tap(-THICK_RING_SIDE, middle[0], THICK_RING_SIDE, middle[1], *drawing.strip_insets(TAP_CLEAR, 0))

# VSS between the two rings
cell.rect("met1", -THIN_RING_SIDE, THIN_RING - RING, THIN_RING_SIDE, THICK_BOTTOM + RING)

# dp and dn straps on metal3, from the thin drains to the cascode sources
# the straps here and the output straps below narrow where they cross the other
# terminal's strips, which cuts the drain-to-source coupling
for sign, name in ((-1, "dp"), (1, "dn")):
    side = "P" if sign < 0 else "N"
    for k in range(10):
        centre = sign * (2.0 + 4 * k)
        reaches_thin = abs(centre) + STRAP / 2 < THIN_PAIRS * THIN_PITCH - 0.5
        thin = [upper_strips[side], lower_strips[side]] if reaches_thin else []
        spans = thin + [row[0] for row in rows]
        strap = (centre - STRAP / 2, min(min(s) for s in spans), centre + STRAP / 2, max(max(s) for s in spans))
        necked("met3", strap, (rows[0][0][1], rows[1][0][0]))
        for span in spans:
            cell.crossing("via2", strap, (strap[0], span[0], strap[2], span[1]))
    cell.label("met3", name, sign * 2.0, 0)

# OUTP and OUTN straps on metal4, from the cascode drains to the output buses
for sign, name in ((-1, "OUTP"), (1, "OUTN")):
    for k in range(9):
        centre = sign * (4.0 + 4 * k)
        strap = (centre - STRAP / 2, rows[0][1][0], centre + STRAP / 2, OUTPUT_BUS[1])
        necked("met4", strap, (rows[0][1][1], rows[1][1][0]))
        for row in rows:
            pad = (strap[0], row[1][0], strap[2], row[1][1])
            cell.rect("met3", *pad)
            cell.via_cuts("via2", *pad)
            cell.via_cuts("via3", *pad)
    bus = (sign * 0.75, OUTPUT_BUS[0], sign * (4.0 + 4 * 8 + STRAP / 2), OUTPUT_BUS[1])
    cell.rect("met4", *bus)
    cell.label("met4", name, sign * 18.0, sum(OUTPUT_BUS) / 2)

# drain snubbers
# each mim sits under the outer end of its output bus, which is its top plate, with the
# bottom plate 1.2 um above the drain pads on metal3. The resistor stands in the corner
# beyond, its lower head on the snc line, which runs on metal2 under both output buses.
for sign, name in ((-1, "snp"), (1, "snn")):
    cell.mim(sign * SNUBBER_OUTER, SNUBBER_BOTTOM, sign * (SNUBBER_OUTER - SNUBBER_SIDE), SNUBBER_BOTTOM + SNUBBER_SIDE)
    common, node = cell.resistor(sign * RESISTOR_CENTRE, RESISTOR_BOTTOM, RESISTOR_LENGTH, RESISTOR_WIDTH)
    cell.stack("met1", "met2", *common)
    cell.stack("met1", "met3", *node)
    cell.rect("met3", sign * (SNUBBER_OUTER + 0.2), node[1], sign * RESISTOR_CENTRE, node[3])
    cell.label("met3", name, sign * (SNUBBER_OUTER - SNUBBER_SIDE / 2), SNUBBER_BOTTOM + SNUBBER_SIDE / 2)
cell.rect("met2", -RESISTOR_CENTRE, SNC_LINE[0], RESISTOR_CENTRE, SNC_LINE[1])
cell.label("met2", "snc", -SNUBBER_OUTER / 2, sum(SNC_LINE) / 2)

# the snubbers' common resistor stands on the axis above the output buses, so both
# snubbers see the same line; its lower head is snc and its upper one VSS, reached by two
# metal1 legs from the cascode ring down either side
snc, vss = cell.resistor(0, COMMON_BOTTOM, COMMON_LENGTH, RESISTOR_WIDTH)
cell.stack("met1", "met2", *snc)
cell.rect("met2", -0.5, SNC_LINE[0], 0.5, snc[3])
cell.rect("met1", -COMMON_LEGS[1], vss[1], COMMON_LEGS[1], vss[3])
for sign in (-1, 1):
    cell.rect("met1", sign * COMMON_LEGS[0], THICK_TOP - RING / 2, sign * COMMON_LEGS[1], vss[3])

# VCAS rails down the sides, joining the gate rails of both rows; the cascode gates carry
# no decoupling here (see the schematic)
rail_top = THICK_ROWS[1] + THICK_WIDTH + 0.8
for sign in (-1, 1):
    cell.rect("met4", sign * VCAS_STRAP[0], THICK_ROWS[0] - 0.8, sign * VCAS_STRAP[1], rail_top)
cell.label("met4", "VCAS", -sum(VCAS_STRAP) / 2, sum(THICK_ROWS) / 2 + THICK_WIDTH / 2)

cell.write(sys.argv[1])
