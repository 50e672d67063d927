import sys

import drawing

# finger sizes (um) and counts, as in spice/pa_bias.sp
MIRROR_P_WIDTH = 10.0
MIRROR_P_LENGTH = 1.0
MIRROR_P_DIODE_FINGERS = 4
MIRROR_P_REPLICA_FINGERS = {"repa": 29, "repb": 13}
MIRROR_P_DRIVER_FINGERS = {"drva": 2, "drvb": 10}
MIRROR_N_WIDTH = 4.0
MIRROR_N_LENGTH = 1.0
MIRROR_N_REFERENCE_FINGERS = 8
MIRROR_N_FEED_FINGERS = 2
MIRROR_N_SINK_FINGERS = 1
REPLICA_WIDTH = 2.0
REPLICA_LENGTH = 0.15
REPLICA_BASE_FINGERS = 14
REPLICA_LEG_FINGERS = {"s1": 1, "s2": 2, "s4": 4}
DRIVER_DIODE_WIDTH = 2.0
THICK_LENGTH = 0.5
CASCODE_WIDTH = 10.0
CASCODE_FINGERS = 24
SWITCH_WIDTH = 10.0
SWITCH_FINGERS = {"s1": 2, "s2": 4, "s4": 8}
SWITCH_GATES = {"s1": "TRIM0", "s2": "TRIM1", "s4": "TRIM2"}
MODE_SWITCH_WIDTH = 10.0
MODE_SWITCHES = [("repa", "repd", 29), ("repb", "repd", 13), ("drva", "drvg", 3), ("drvb", "drvg", 13)]
MODE_SWITCH_GATES = {"repa": "VSS", "repb": "LP", "drva": "VSS", "drvb": "LP"}
PULL_DOWN_WIDTH = 1.0
INVERTER_P_WIDTH = 2.0
INVERTER_N_WIDTH = 1.0
PASS_WIDTH = 4.0
PASS_LENGTH = 0.15
DISABLE_WIDTH = 1.0
DISABLE_LENGTH = 0.15
RESISTORS = [  # near end on the trunk side, far end, body length
    ("repd", "repg", 16.0),
    ("repg", "GOP", 19.0),
    ("repg", "GON", 19.0),
    ("drvg", "GDP", 19.0),
    ("drvg", "GDN", 19.0),
    ("VDD", "VCAS", 9.5),
]
COMPENSATION_CAP = (31.0, 31.0)
CASCODE_CAP = (30.0, 33.0)

# trunk order matters: a resistor's far end reaches its trunk before its near end does
TRUNK_NETS = ["VSS", "VCAS", "repg", "repd", "VDD", "drvg", "pgate", "IREF", "ngate", "enb", "EN",
              "repx", "s1", "s2", "s4", "repa", "repb", "drva", "drvb", "LP"]

# ports labelled on their met2 gate buses, as the TRIM pins are
BUS_LABELS = ["LP"]

SOURCE_DRAIN = 0.29      # contacted diffusion between gates and at island ends
ISLAND_GAP = 0.8
RING = 0.29
RING_GAP = 0.4
BUS = 0.32
BUS_PITCH = 0.65
STRIP = 0.26
TRUNK = 0.4
TRUNK_PITCH = 0.8
BLOCK_GAP = 2.8          # covers hv to lv n-well spacing

cell = drawing.Drawing("pa_bias")


def via(layer, x, y):
    half = {"via1": 0.075, "via2": 0.1, "via3": 0.1}[layer]
    cell.rect(layer, x - half, y - half, x + half, y + half)


def poly_contact(x0, x1, y0, npc=True):
    """Poly pad 0.33 high with licons and li; returns the li box."""
    cell.rect("poly", x0, y0, x1, y0 + 0.33)
    left, bottom, right, upper = cell.cut_array("licon", x0 + 0.08, y0 + 0.08, x1 - 0.08, y0 + 0.25, 0.17, 0.34)
    if npc:
        cell.rect("npc", left - 0.1, bottom - 0.1, right + 0.1, upper + 0.1)
    cell.rect("li", left - 0.08, bottom, right + 0.08, upper)
    return left - 0.08, bottom, right + 0.08, upper


def source_drain(x, y, width):
    """Licon, li and mcon column over one diffusion strip; returns the top of its met1."""
    _, low, _, high = cell.cut_array("licon", x - 0.085, y + 0.06, x + 0.085, y + width - 0.06, 0.17, 0.34)
    cell.rect("li", x - 0.085, low - 0.08, x + 0.085, high + 0.08)
    _, low, _, high = cell.cut_array("mcon", x - 0.085, low - 0.08, x + 0.085, high + 0.08, 0.17, 0.36)
    return high + 0.06


def island_length(gates, length):
    return 2 * SOURCE_DRAIN + gates * length + (gates - 1) * SOURCE_DRAIN


def finger_row(x, y, width, length, diffs, gates, dummies):
    """One diffusion island, gate i between diffs i and i + 1.

    Returns source and drain columns as (x, net, met1 top) and gate bar pieces as
    (x0, x1, net). A dummy gate gets its own pad below the island, tied by li to a
    neighbouring diffusion of the same net.
    """
    pitch = length + SOURCE_DRAIN
    cell.rect("diff", x, y, x + island_length(len(gates), length), y + width)
    columns = []
    for position, net in enumerate(diffs):
        centre = x + SOURCE_DRAIN / 2 + position * pitch
        columns.append((centre, net, source_drain(centre, y, width)))
    pieces = []
    for position, net in enumerate(gates):
        x0 = x + SOURCE_DRAIN + position * pitch
        if position in dummies:
            cell.rect("poly", x0, y - 0.35, x0 + length, y + width + 0.13)
            pad = max(length, 0.33)
            li = poly_contact(x0 + length / 2 - pad / 2, x0 + length / 2 + pad / 2, y - 0.68)
            neighbour = columns[position] if diffs[position] == net else columns[position + 1]
            cell.rect("li", min(li[0], neighbour[0] - 0.085), li[1], max(li[2], neighbour[0] + 0.085), li[3])
            cell.rect("li", neighbour[0] - 0.085, li[1], neighbour[0] + 0.085, y + width / 2)
            continue
        cell.rect("poly", x0, y - 0.13, x0 + length, y + width + 0.16)
        if pieces and pieces[-1][2] == net and abs(pieces[-1][1] + SOURCE_DRAIN - x0) < 1e-6:
            pieces[-1] = (pieces[-1][0], x0 + length, net)
        else:
            pieces.append((x0, x0 + length, net))
    return columns, pieces


# buses wait for the trunks: (net, y, far end x, near end x)
buses = []
trunk_reach = {}


def trunk_via(net, y, stack=("via2",)):
    x = trunk_x[net]
    if "via1" in stack:
        cell.rect("met2", x - 0.2, y - BUS / 2, x + 0.2, y + BUS / 2)
    for layer in stack:
        via(layer, x, y)
    reach(net, y)


def reach(net, y):
    low, high = trunk_reach.get(net, (y, y))
    trunk_reach[net] = (min(low, y), max(high, y))


def block_size(islands, source_nets, gate_nets):
    width = 2 * (RING + RING_GAP) + sum(island_length(len(gates), length) for _, length, _, gates, _ in islands)
    width += ISLAND_GAP * (len(islands) - 1)
    tallest = max(island[0] for island in islands)
    height = 2 * (RING + 0.45) + (len(source_nets) - 1) * BUS_PITCH + 0.9 + tallest + 1.0 + (len(gate_nets) - 1) * BUS_PITCH
    return width, height


def heights(y, islands, source_nets, gate_nets):
    """Heights of a block's source and drain buses, of its diffusion and of its gate buses."""
    bus_y = {net: y + RING + 0.45 + position * BUS_PITCH for position, net in enumerate(source_nets)}
    diff_y = y + RING + 0.45 + (len(source_nets) - 1) * BUS_PITCH + 0.9
    tallest = max(island[0] for island in islands)
    gate_y = {net: diff_y + tallest + 1.0 + position * BUS_PITCH for position, net in enumerate(gate_nets)}
    return bus_y, diff_y, gate_y


def block(x, y, kind, ring_net, islands, source_nets, gate_nets, trunk_side):
    """Device islands in one guard ring, with met2 buses below for sources and drains and above for gates.

    kind is "n", "p", "thick n" or "thick p". Islands are (width, length, diffs, gates, dummies).
    """
    width, height = block_size(islands, source_nets, gate_nets)
    bus_y, diff_y, gate_y = heights(y, islands, source_nets, gate_nets)
    tallest = max(island[0] for island in islands)
    pfet = kind.endswith("p")

    cursor = x + RING + RING_GAP
    columns, pieces = [], []
    for island_width, length, diffs, gates, dummies in islands:
        found = finger_row(cursor, diff_y, island_width, length, diffs, gates, dummies)
        columns += found[0]
        for x0, x1, net in found[1]:
            centre, span = (x0 + x1) / 2, max(x1 - x0, 0.33)
            li = poly_contact(centre - span / 2, centre + span / 2, diff_y + island_width + 0.16, npc=False)
            low, _, high, _ = cell.cut_array("mcon", li[0] + 0.06, li[1], li[2] - 0.06, li[3], 0.17, 0.36)
            cell.rect("met1", min(li[0], low - 0.06), li[1] - 0.03, max(li[2], high + 0.06), li[3] + 0.03)
            pieces.append((centre, net, li[1] - 0.03))
        cell.rect("npc", cursor, diff_y + island_width + 0.14, cursor + island_length(len(gates), length), diff_y + island_width + 0.51)
        cursor += island_length(len(gates), length) + ISLAND_GAP
    first, last = x + RING + RING_GAP, cursor - ISLAND_GAP
    margin = 0.185 if kind.startswith("thick") else 0.125
    cell.rect("psdm" if pfet else "nsdm", first - 0.125, diff_y - 0.125, last + 0.125, diff_y + tallest + 0.125)
    if kind == "thick n":
        cell.rect("hvntm", first - margin, diff_y - margin, last + margin, diff_y + tallest + margin)

    # sources and drains down, gates up
    for centre, net, met1_top in columns:
        cell.rect("met1", centre - STRIP / 2, bus_y[net] - 0.16, centre + STRIP / 2, met1_top)
        via("via1", centre, bus_y[net])
    for centre, net, met1_bottom in pieces:
        cell.rect("met1", centre - STRIP / 2, met1_bottom, centre + STRIP / 2, gate_y[net] + 0.16)
        via("via1", centre, gate_y[net])

    x1, y1 = x + width, y + height
    cell.tap_ring(x, y, x1, y1, width=RING, implant="nsdm" if pfet else "psdm")
    side = x1 - RING / 2 if trunk_side == "right" else x + RING / 2
    via("via1", side, bus_y[ring_net])
    for levels, spots in ((bus_y, columns), (gate_y, pieces)):
        for net, y_net in levels.items():
            places = [centre for centre, name, _ in spots if name == net] + [side]
            buses.append((net, y_net, min(places) if trunk_side == "right" else max(places), max(places) if trunk_side == "right" else min(places)))
    if kind == "p":
        cell.rect("nwell", x - 0.18, y - 0.18, x1 + 0.18, y1 + 0.18)
    if kind == "thick p":
        cell.rect("nwell", x - 0.33, y - 0.33, x1 + 0.33, y1 + 0.33)
        cell.rect("hvi", x - 0.33, y - 0.33, x1 + 0.33, y1 + 0.33)
    if kind == "thick n":
        cell.rect("hvi", x - 0.185, y - 0.185, x1 + 0.185, y1 + 0.185)
    return height


def resistors(x_near, y):
    """res_high_po_0p35 drawn as the kit draws it, laid horizontally at 0.83 um pitch, near ends aligned at x_near."""
    pitch, far_most = 0.83, x_near
    for position, (near_net, far_net, length) in enumerate(RESISTORS):
        centre = y + 0.635 + position * pitch
        x0 = x_near - length - 4.16
        far_most = min(far_most, x0)
        cell.rect("poly", x0, centre - 0.175, x_near, centre + 0.175)
        cell.rect("polyres", x0 + 2.08, centre - 0.175, x0 + 2.08 + length, centre + 0.175)
        cell.rect("npc", x0 - 0.095, centre - 0.27, x_near + 0.095, centre + 0.27)
        for end in (x0, x_near - 2.16):
            cell.rect("licon", end + 0.08, centre - 0.095, end + 2.08, centre + 0.095)
            cell.rect("li", end, centre - 0.175, end + 2.16, centre + 0.175)
            cell.cut_array("mcon", end + 0.08, centre - 0.085, end + 2.08, centre + 0.085, 0.17, 0.36)
            cell.rect("met1", end + 0.025, centre - 0.145, end + 2.135, centre + 0.145)
        # near end on met1 under the far end's met2
        cell.rect("met1", x_near - 1.0, centre - 0.145, trunk_x[near_net] + 0.2, centre + 0.145)
        trunk_via(near_net, centre, ("via1", "via2"))
        if far_net in trunk_x:
            via("via1", x0 + 1.08, centre)
            buses.append((far_net, centre, x0 + 1.08, x0 + 1.08))
        else:
            cell.label("met1", far_net, x0 + 1.08, centre)
    upper = y + 0.635 + (len(RESISTORS) - 1) * pitch
    cell.rect("psdm", far_most - 0.11, y + 0.35, x_near + 0.11, upper + 0.285)
    cell.rect("rpm", far_most - 0.2, y, x_near + 0.2, upper + 0.635)
    return upper + 0.635 - y


def capacitor(x, y, width, length):
    """MIM on the shared VSS sheet of met3, drawn below; returns the met4 top plate."""
    return cell.mim(x, y, x + width, y + length, bottom=None, top=0.195, via=0.4)


# device orders
def shared(common, others, start=None):
    """Diffusions of a row of fingers that share the common net, one other net a finger.

    A row may start on the drain of its first finger instead, so that it can hold two odd counts.
    """
    diffs = [start or common]
    for other in others:
        if diffs[-1] not in (common, other):
            raise ValueError(f"{other} cannot follow {diffs[-1]}: make the finger count even")
        diffs.append(other if diffs[-1] == common else common)
    return diffs


# pfet mirror islands from left to right, as runs of drains
# found by a search over orders of finger pairs, which puts both replica branches within
# 0.07 um of the diode's centroid and the driver branches within 0.6 um
MIRROR_P_RUNS = [
    [("repb", 1), ("drvb", 2), ("repa", 4), ("drvb", 2), ("repb", 2), ("repa", 6), ("pgate", 2), ("repa", 2),
     ("repb", 2), ("repa", 6), ("drva", 2)],
    [("repb", 6), ("drvb", 2), ("pgate", 2), ("repa", 4), ("drvb", 4), ("repa", 2), ("repb", 2), ("repa", 5)],
]


def pmos_mirror():
    islands, counts = [], {}
    for runs in MIRROR_P_RUNS:
        drains = [net for net, count in runs for _ in range(count)]
        for net in drains:
            counts[net] = counts.get(net, 0) + 1
        # an odd first run starts the island on its drain
        diffs = shared("VDD", drains, drains[0] if runs[0][1] % 2 else None)
        # the end dummies take the net of the diffusion beside them, so LVS drops them
        diffs = [diffs[0]] + diffs + [diffs[-1]]
        gates = [diffs[0]] + ["pgate"] * len(drains) + [diffs[-1]]
        islands.append((MIRROR_P_WIDTH, MIRROR_P_LENGTH, diffs, gates, (0, len(gates) - 1)))
    assert counts == {"pgate": MIRROR_P_DIODE_FINGERS, **MIRROR_P_REPLICA_FINGERS, **MIRROR_P_DRIVER_FINGERS}, counts
    return islands + [(DISABLE_WIDTH, DISABLE_LENGTH, ["VDD", "pgate"], ["EN"], ())]


def nmos_mirror():
    # the sink ends the row, so its drain needs no dummy tied to repg
    half = MIRROR_N_REFERENCE_FINGERS // 2
    drains = ["IREF"] * half + ["pgate"] * MIRROR_N_FEED_FINGERS + ["IREF"] * (MIRROR_N_REFERENCE_FINGERS - half)
    diffs = ["VSS"] + shared("VSS", drains) + ["VSS"] + shared("VSS", ["repg"] * MIRROR_N_SINK_FINGERS)[1:]
    gates = (["VSS"] + ["IREF" if drain == "IREF" else "ngate" for drain in drains] + ["VSS"]
             + ["ngate"] * MIRROR_N_SINK_FINGERS)
    return [(MIRROR_N_WIDTH, MIRROR_N_LENGTH, diffs, gates, (0, len(drains) + 1))]


def replica():
    # the single finger of leg 1 puts s1 at one end and repx at the other, so each
    # end dummy is tied to its own diffusion
    assert REPLICA_LEG_FINGERS["s1"] == 1
    half = REPLICA_BASE_FINGERS // 4 * 2
    sources = ["VSS"] * half + ["s4"] * REPLICA_LEG_FINGERS["s4"] + ["VSS"] * (REPLICA_BASE_FINGERS - half) + ["s2"] * REPLICA_LEG_FINGERS["s2"]
    diffs = ["s1", "s1"] + shared("repx", sources) + ["repx"]
    gates = ["s1"] + ["repg"] * (len(sources) + 1) + ["repx"]
    return [(REPLICA_WIDTH, REPLICA_LENGTH, diffs, gates, (0, len(gates) - 1)),
            (DRIVER_DIODE_WIDTH, REPLICA_LENGTH, ["VSS", "drvg"], ["drvg"], ())]


def switches():
    # in the order of the legs above them
    drains = [leg for leg in ("s1", "s4", "s2") for _ in range(SWITCH_FINGERS[leg])]
    return [(SWITCH_WIDTH, THICK_LENGTH, shared("VSS", drains), [SWITCH_GATES[drain] for drain in drains], ())]


def cascode():
    return [(CASCODE_WIDTH, THICK_LENGTH, shared("repx", ["repd"] * CASCODE_FINGERS), ["VCAS"] * CASCODE_FINGERS, ())]


def mode_switch(source, drain, fingers):
    # body on the source, so the ring is on the source net and every switch has its own n-well
    gate = MODE_SWITCH_GATES[source]
    islands = [(MODE_SWITCH_WIDTH, THICK_LENGTH, shared(source, [drain] * fingers), [gate] * fingers, ())]
    return ("thick p", source, islands, [drain, source], [gate])


def pull_downs():
    return [(INVERTER_N_WIDTH, THICK_LENGTH, ["enb", "VSS", "ngate"], ["EN", "enb"], ()),
            (PULL_DOWN_WIDTH, THICK_LENGTH, ["repd", "VSS", "repg"], ["enb", "enb"], ()),
            (PULL_DOWN_WIDTH, THICK_LENGTH, ["drvg", "VSS"], ["enb"], ())]


LEFT = [
    ("p", "VDD", pmos_mirror(), ["pgate", "drva", "drvb", "repa", "repb", "VDD"], ["pgate", "EN"]),
    ("n", "VSS", nmos_mirror(), ["repg", "pgate", "IREF", "VSS"], ["ngate", "IREF"]),
    ("thick n", "VSS", pull_downs(), ["drvg", "repg", "repd", "ngate", "enb", "VSS"], ["enb", "EN"]),
    ("p", "IREF", [(PASS_WIDTH, PASS_LENGTH, ["IREF", "ngate"], ["enb"], ())], ["ngate", "IREF"], ["enb"]),
]
RIGHT = [
    ("thick n", "VSS", cascode(), ["repd", "repx", "VSS"], ["VCAS"]),
    ("n", "VSS", replica(), ["drvg", "s2", "s4", "s1", "VSS", "repx"], ["drvg", "repg"]),
    ("thick n", "VSS", switches(), ["s2", "s4", "s1", "VSS"], ["TRIM1", "TRIM2", "TRIM0"]),
    ("thick p", "VDD", [(INVERTER_P_WIDTH, THICK_LENGTH, ["VDD", "enb"], ["EN"], ())], ["enb", "VDD"], ["EN"]),
]

left_width = max(block_size(islands, sources, gates)[0] for _, _, islands, sources, gates in LEFT)
trunk_x = {net: left_width + 2.0 + TRUNK / 2 + position * TRUNK_PITCH for position, net in enumerate(TRUNK_NETS)}
right_x = left_width + 2.0 + len(TRUNK_NETS) * TRUNK_PITCH + 2.8


def clear_height(low, islands, sources, gates):
    """The lowest height from low at which a block's buses keep a bus pitch from every bus drawn so far."""
    taken = [y_net for _, y_net, _, _ in buses]
    y_block = low
    for _ in range(2000):
        bus_y, _, gate_y = heights(y_block, islands, sources, gates)
        if all(abs(level - other) > BUS_PITCH - 1e-6 for level in [*bus_y.values(), *gate_y.values()] for other in taken):
            return y_block
        y_block = drawing.snap(y_block + 0.05)
    raise ValueError("no height clears the left buses")


# resistors at the bottom left, then the left blocks up from them
y = resistors(left_width, 0.0) + BLOCK_GAP
starts = []
for kind, ring_net, islands, sources, gates in LEFT:
    width = block_size(islands, sources, gates)[0]
    y += block(left_width - width, y, kind, ring_net, islands, sources, gates, "right") + BLOCK_GAP
    starts.append(y)
left_top = y - BLOCK_GAP

# mode switches in a row left of the narrow blocks, twins side by side
# their buses cross the nearer blocks on met2, so each switch takes the lowest height that clears every left bus
x = left_width - max(block_size(*entry[2:])[0] for entry in LEFT[1:])
for source, drain, fingers in MODE_SWITCHES:
    kind, ring_net, islands, sources, gates = mode_switch(source, drain, fingers)
    width, height = block_size(islands, sources, gates)
    x -= BLOCK_GAP + width
    y = clear_height(starts[0], islands, sources, gates)
    block(x, y, kind, ring_net, islands, sources, gates, "right")
    left_top = max(left_top, y + height)

y = 0.0
for kind, ring_net, islands, sources, gates in RIGHT:
    y += block(right_x, y, kind, ring_net, islands, sources, gates, "left") + BLOCK_GAP

# buses from the left blocks cross the trunks on met2, those from the right on met4
right_y = []
for net, y_net, far, near in buses:
    if net not in trunk_x:
        cell.rect("met2", min(far, near) - 0.2, y_net - BUS / 2, max(far, near) + 0.2, y_net + BUS / 2)
        cell.label("met2", net, (far + near) / 2, y_net)
    elif far < trunk_x[net]:
        cell.rect("met2", far - 0.2, y_net - BUS / 2, trunk_x[net] + 0.2, y_net + BUS / 2)
        trunk_via(net, y_net)
        if net in BUS_LABELS:
            cell.label("met2", net, (far + near) / 2, y_net)
    else:
        # stacks alternate between two columns, since met3 pads need 0.3 um apart
        stack = right_x - 0.6 - 1.1 * (round(y_net / BUS_PITCH) % 2)
        cell.rect("met2", stack - 0.2, y_net - BUS / 2, far + 0.2, y_net + BUS / 2)
        via("via2", stack, y_net)
        cell.rect("met3", stack - 0.35, y_net - 0.19, stack + 0.35, y_net + 0.19)
        via("via3", stack, y_net)
        cell.rect("met4", trunk_x[net] - 0.2, y_net - 0.17, stack + 0.2, y_net + 0.17)
        trunk_via(net, y_net, ("via3",))
        right_y.append(y_net)


def free_y(low, high):
    """A height for a met4 strap that no right bus uses."""
    y_strap = low
    while any(abs(y_strap - taken) < 0.7 for taken in right_y):
        y_strap += 0.05
    assert y_strap <= high, "no room for a capacitor strap"
    return y_strap


# capacitors over the left blocks, bottom plates joined to the VSS trunk on met3
cas_x = trunk_x["VSS"] - 2.0 - CASCODE_CAP[0]
comp_x = cas_x - 2.0 - COMPENSATION_CAP[0]
cap_y = left_top - CASCODE_CAP[1] - 0.5
cas_plate = capacitor(cas_x, cap_y, *CASCODE_CAP)
comp_plate = capacitor(comp_x, cap_y - 4.0, *COMPENSATION_CAP)
cell.rect("met3", comp_x - 0.2, cap_y - 4.2, trunk_x["VSS"] + TRUNK / 2, cap_y + CASCODE_CAP[1] + 0.2)
reach("VSS", cap_y - 4.2)
reach("VSS", cap_y + CASCODE_CAP[1])

# top plates out on met4; the compensation strap passes under the cascode capacitor
strap_y = free_y(cas_plate[1] + 0.3, cas_plate[3] - 0.3)
cell.rect("met4", cas_plate[2] - 1.0, strap_y - 0.3, trunk_x["VCAS"] + 0.3, strap_y + 0.3)
trunk_via("VCAS", strap_y, ("via3",))
strap_y = free_y(comp_plate[1] + 0.3, cap_y - 0.5)
cell.rect("met4", comp_plate[2] - 1.0, strap_y - 0.3, trunk_x["repd"] + 0.3, strap_y + 0.3)
trunk_via("repd", strap_y, ("via3",))

# trunks and their labels
for net, (low, high) in trunk_reach.items():
    cell.rect("met3", trunk_x[net] - TRUNK / 2, low - 0.3, trunk_x[net] + TRUNK / 2, high + 0.3)
    if net not in BUS_LABELS:
        cell.label("met3", net, trunk_x[net], (low + high) / 2)

cell.write(sys.argv[1])
