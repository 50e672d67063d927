import sys

import drawing

# pair: 25 fingers a side of 2/0.15 um in one row
THIN_WIDTH, THIN_LENGTH, THIN_PITCH, THIN_FINGERS = 2.0, 0.15, 0.48, 25
# cascodes: 20 fingers a side of 10/0.5 um
THICK_WIDTH, THICK_LENGTH, THICK_PITCH, THICK_FINGERS = 10.0, 0.5, 0.79, 20
RING = 0.6
STRAP = 1.2
INPUT_SIDE, FEEDBACK_SIDE = 30.0, 20.0
RESISTOR_WIDTH = 1.41
TERMINATION_LENGTH, FEEDBACK_LENGTH = 2.0, 4.0

# heights: the input MIMs at the bottom, then the gate buses, the pair
# and the cascodes, with the drain buses along the top
CAPM_BOTTOM = 0.2
TERMINATION_BOTTOM = 22.5
INPUT_STRAP = (29.0, 30.0)
THIN_RING = (31.1, 38.0)
BUSES = {"GDP": (32.0, 32.55), "GDN": (32.95, 33.5)}
PAIR_BOTTOM = 34.5
STRIPS = {"sp": (1.15, 1.85), "sn": (0.15, 0.85)}
THICK_RING = (39.0, 52.1)
CASCODE_BOTTOM = 40.55
FEEDBACK_BOTTOM = 31.8
DRAIN_BUS = (53.3, 54.7)

# widths, out from the centre line
# met3 of another net keeps 1.34 um from a capm, which places the via stacks on the gate
# buses and the tabs beside the input MIMs
ISLAND_INNER = 1.0
THIN_RING_SIDE = 13.85
THICK_RING_SIDE = 18.64
INPUT_STACK = (15.3, 16.2)
FEEDBACK_STACK = (16.6, 17.5)
BUS_END = 17.6
TERMINATION_AXIS = 17.195
INPUT_INNER = 18.2
FEEDBACK_INNER = 19.0
FEEDBACK_RESISTOR = 19.2
STRAP_CENTRES = (2.0, 6.0, 10.0)

cell = drawing.Drawing("pa_driver")


# pair row
# a single P finger opens the row on its drain, then 24 two-finger cells N, P, ..., P
# share their drains, and a single N finger closes it, so each half mirrors the other
# with P and N exchanged. The end dummies are wholly on their end's drain net.
def pair_nets():
    diffs, gates = ["sp", "sp", "VSS"], ["sp", "GDP"]
    for index in range(THIN_FINGERS - 1):
        gate, drain = ("GDN", "sn") if index % 2 == 0 else ("GDP", "sp")
        gates += [gate, gate]
        diffs += [drain, "VSS"]
    gates += ["GDN", "sn"]
    diffs += ["sn", "sn"]
    assert gates.count("GDP") == gates.count("GDN") == THIN_FINGERS
    return diffs, gates


def pair():
    diffs, gates = pair_nets()
    columns = [(i - len(diffs) // 2) * THIN_PITCH for i in range(len(diffs))]
    bottom, top = PAIR_BOTTOM, PAIR_BOTTOM + THIN_WIDTH
    cell.diffusion(columns, bottom, THIN_WIDTH, thick=False)

    # fingers, with the dummy gates tied by li to their outer column at the drain side
    pad = bottom - 0.75
    for index, net in enumerate(gates):
        x = columns[index] + THIN_PITCH / 2
        if net in BUSES:
            cell.rect("poly", x - THIN_LENGTH / 2, pad, x + THIN_LENGTH / 2, top + 0.13)
            continue
        outer = columns[0] if index == 0 else columns[-1]
        cell.rect("poly", x - THIN_LENGTH / 2, bottom - 0.13, x + THIN_LENGTH / 2, top + 0.53)
        cell.rect("poly", x - 0.165, top + 0.2, x + 0.165, top + 0.53)
        cell.rect("npc", x - 0.185, top + 0.18, x + 0.185, top + 0.55)
        cell.rect("licon", x - 0.085, top + 0.28, x + 0.085, top + 0.45)
        cell.rect("li", min(x - 0.165, outer - 0.085), top + 0.26, max(x + 0.165, outer + 0.085), top + 0.47)
        cell.rect("li", outer - 0.085, top - 0.1, outer + 0.085, top + 0.47)

    # gate contacts below the drain columns, one poly bar for both fingers of a cell
    # the bars sit 0.42 um below the diffusion, clear of the end dummies' poly. Every gate
    # column runs down to the far bus, so that GDP and GDN see the same met1.
    for index in range(1, len(columns) - 1, 2):
        x = columns[index]
        net = gates[index] if gates[index] in BUSES else gates[index - 1]
        cell.rect("poly", x - 0.315, pad, x + 0.315, pad + 0.33)
        cell.rect("licon", x - 0.085, pad + 0.08, x + 0.085, pad + 0.25)
        cell.rect("li", x - 0.165, pad + 0.06, x + 0.165, pad + 0.27)
        cell.rect("mcon", x - 0.085, pad + 0.08, x + 0.085, pad + 0.25)
        cell.rect("met1", x - 0.13, min(low for low, _ in BUSES.values()), x + 0.13, pad + 0.31)
        cell.tie([x], *BUSES[net])
    cell.rect("npc", columns[1] - 0.415, pad - 0.02, columns[-2] + 0.415, pad + 0.35)

    # sources down to the ring, drains into their strips
    for x, net in zip(columns, diffs):
        if net == "VSS":
            cell.rect("met1", x - 0.13, THIN_RING[0] + RING / 2, x + 0.13, bottom)
        else:
            cell.tie([x], *(bottom + offset for offset in STRIPS[net]))
    for net, (low, high) in STRIPS.items():
        cell.rect("met2", columns[0] - 0.2, bottom + low, columns[-1] + 0.2, bottom + high)

    for net, (low, high) in BUSES.items():
        cell.rect("met2", -BUS_END, low, BUS_END, high)
    cell.guard_ring(-THIN_RING_SIDE, THIN_RING[0], THIN_RING_SIDE, THIN_RING[1], RING, thick=False)


# cascode row
# sources collect on the lower metal2 strip of each half and drains on the upper one
def cascodes():
    bottom, top = CASCODE_BOTTOM, CASCODE_BOTTOM + THICK_WIDTH
    for sign in (-1, 1):
        reach, sources, drains = cell.cascode_half(sign, ISLAND_INNER, bottom, THICK_WIDTH, THICK_LENGTH,
                                                   THICK_PITCH, THICK_FINGERS)

        # drains up on a met3 sheet to the drain bus
        cell.via_cuts("via2", reach[0], drains[0], reach[1], drains[1])
        cell.rect("met3", reach[0], drains[0], reach[1], DRAIN_BUS[1])

    # VCAS rails, joined at the centre to the met4 strap
    # the stacks are 1 um wide, because their met3 must keep 0.4 um from the wide drain sheets
    reach = ISLAND_INNER + 0.145 + THICK_FINGERS * THICK_PITCH
    for edge, outward in ((top, 1), (bottom, -1)):
        rail = sorted((edge + outward * 0.23, edge + outward * 0.52))
        cell.rect("met1", -reach, rail[0], reach, rail[1])
        pad = sorted((edge + outward * 0.1, edge + outward * 0.8))
        cell.stack("met1", "met4", -0.5, pad[0], 0.5, pad[1])
    cell.guard_ring(-THICK_RING_SIDE, THICK_RING[0], THICK_RING_SIDE, THICK_RING[1], RING, thick=True)
    return sources


# sp and sn straps on met3, from the pair's strips to the cascode sources
def thin_drains(sources):
    for sign, net in ((-1, "sp"), (1, "sn")):
        strip = [PAIR_BOTTOM + offset for offset in STRIPS[net]]
        for centre in STRAP_CENTRES:
            strap = (sign * centre - STRAP / 2, strip[0], sign * centre + STRAP / 2, sources[1])
            cell.rect("met3", *strap)
            cell.crossing("via2", strap, (strap[0], strip[0], strap[2], strip[1]))
            cell.crossing("via2", strap, (strap[0], sources[0], strap[2], sources[1]))
        cell.label("met3", net, sign * STRAP_CENTRES[0], THICK_RING[0])


def input_side(sign, port, gate):
    """Input MIM from port to its gate bus, with the termination beside it."""
    capm = (sign * INPUT_INNER, CAPM_BOTTOM, sign * (INPUT_INNER + INPUT_SIDE), CAPM_BOTTOM + INPUT_SIDE)
    cell.mim(*capm)
    cell.label("met3", port, sign * (INPUT_INNER + INPUT_SIDE / 2), CAPM_BOTTOM + 1.0)

    # termination: the port's head joins the bottom plate on a met3 tab, the other
    # head reaches the pair's ring on met1
    port_head, ground_head = cell.resistor(sign * TERMINATION_AXIS, TERMINATION_BOTTOM, TERMINATION_LENGTH, RESISTOR_WIDTH, upright=True)
    cell.stack("met1", "met3", *port_head)
    cell.rect("met3", sign * (INPUT_INNER - 0.1), port_head[1], sign * TERMINATION_AXIS, port_head[3])
    cell.rect("met1", sign * (TERMINATION_AXIS - 0.3), ground_head[1], sign * (TERMINATION_AXIS + 0.3), THIN_RING[0] + RING)
    cell.rect("met1", sign * (TERMINATION_AXIS + 0.3), THIN_RING[0], sign * THIN_RING_SIDE, THIN_RING[0] + RING)

    # top plate along the plate's upper edge and up to the bus
    bus = BUSES[gate]
    cell.rect("met4", sign * (INPUT_INNER + 1.2), INPUT_STRAP[0], sign * INPUT_STACK[0], INPUT_STRAP[1])
    cell.rect("met4", sign * INPUT_STACK[0], INPUT_STRAP[0], sign * INPUT_STACK[1], bus[1])
    cell.stack("met2", "met4", sign * INPUT_STACK[0], bus[0], sign * INPUT_STACK[1], bus[1])


def feedback(sign, drain, node, gate):
    """Drain-to-gate RC of one side: the resistor lies along the drain bus, the MIM beside the pair."""
    capm = (sign * FEEDBACK_INNER, FEEDBACK_BOTTOM, sign * (FEEDBACK_INNER + FEEDBACK_SIDE), FEEDBACK_BOTTOM + FEEDBACK_SIDE)
    cell.mim(*capm)

    # top plate to the gate bus on met4 at the bus's height
    bus = BUSES[gate]
    cell.rect("met4", sign * (FEEDBACK_INNER + 1.2), bus[0], sign * FEEDBACK_STACK[0], bus[1])
    cell.stack("met2", "met4", sign * FEEDBACK_STACK[0], bus[0], sign * FEEDBACK_STACK[1], bus[1])

    length = 2 * drawing.HEAD + FEEDBACK_LENGTH
    low = FEEDBACK_RESISTOR if sign > 0 else -FEEDBACK_RESISTOR - length
    heads = cell.resistor(sum(DRAIN_BUS) / 2, low, FEEDBACK_LENGTH, RESISTOR_WIDTH, upright=False)
    drain_head, node_head = heads if sign > 0 else heads[::-1]
    cell.stack("met1", "met3", *drain_head)
    cell.rect("met3", sign * ISLAND_INNER, DRAIN_BUS[0], drain_head[2] if sign > 0 else drain_head[0], DRAIN_BUS[1])
    cell.label("met3", drain, sign * (ISLAND_INNER + 8.0), sum(DRAIN_BUS) / 2)
    cell.stack("met1", "met3", *node_head)
    cell.rect("met3", node_head[0], capm[3] - 1.0, node_head[2], node_head[3])
    cell.label("met3", node, (node_head[0] + node_head[2]) / 2, capm[3] + 0.5)


def vcas_strap():
    """met4 strap joining the VCAS rails above and below the cascodes; VCAS is not decoupled here."""
    cell.rect("met4", -STRAP / 2, CASCODE_BOTTOM - 0.8, STRAP / 2, CASCODE_BOTTOM + THICK_WIDTH + 0.8)
    cell.label("met4", "VCAS", 0, CASCODE_BOTTOM + THICK_WIDTH / 2)


pair()
thin_drains(cascodes())

# VSS between the two rings
cell.rect("met1", -THIN_RING_SIDE, THIN_RING[1] - RING, THIN_RING_SIDE, THICK_RING[0] + RING)
cell.label("met1", "VSS", -THIN_RING_SIDE + RING / 2, PAIR_BOTTOM)

vcas_strap()
input_side(-1, "INP", "GDP")
input_side(1, "INN", "GDN")
feedback(-1, "DP", "FBP", "GDP")
feedback(1, "DN", "FBN", "GDN")
for net, sign in (("GDP", -1), ("GDN", 1)):
    cell.label("met2", net, sign * (THIN_RING_SIDE + 0.7), sum(BUSES[net]) / 2)

cell.write(sys.argv[1])
