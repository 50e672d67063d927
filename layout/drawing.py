import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "rpm": (86, 20), "polyres": (66, 13),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
}

# cut sizes and the least space between cuts
CUT_SIZE = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via1": 0.17, "via2": 0.2, "via3": 0.2}

# widest enclosure that the metal on either side asks of each via
VIA_MARGIN = {"via1": 0.085, "via2": 0.085, "via3": 0.09}
LEVELS = ["met1", "via1", "met2", "via2", "met3", "via3", "met4"]

# tap cuts keep 0.12 um (licon) and 0.06 um (mcon) inside a guard ring's strips
TAP_INSETS = (0.12, 0.06)

# res_high_po contact head, from the poly end to the body
HEAD = 2.08


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One cell drawn from layers, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[metal + ".label"])).insert(db.DText(text, snap(x), snap(y)))

    def cut_array(self, layer, x0, y0, x1, y1, size=None, pitch=None, space=None):
        """As many cuts as fit in the box, centred; returns the box that they cover.

        With space given, the pitch is size + space and the field is measured as columns times
        the pitch less one space. The width is the same, but a field centred on a half-grid point
        can then snap the other way, and the cascodes of pa_output were drawn that way.
        """
        size = CUT_SIZE[layer] if size is None else size
        pitch = size + space if space is not None else pitch
        pitch = size + CUT_SPACE[layer] if pitch is None else pitch
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        if space is None:
            left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
            bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        else:
            left = snap((x0 + x1 - columns * pitch + space) / 2)
            bottom = snap((y0 + y1 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)
        return left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size

    def tap(self, x0, y0, x1, y1, licon=(0.15, 0.06), mcon=None, pitch=(0.34, 0.36), implant="psdm"):
        """Tap strip contacted up to met1.

        licon and mcon are the (x, y) insets of each cut field from the strip (mcon None takes
        the licon inset), and pitch the licon and mcon pitch.
        """
        for layer in ("tap", "li", "met1"):
            self.rect(layer, x0, y0, x1, y1)
        for layer, inset, layer_pitch in (("licon", licon, pitch[0]), ("mcon", mcon or licon, pitch[1])):
            x_inset, y_inset = inset
            self.cut_array(layer, x0 + x_inset, y0 + y_inset, x1 - x_inset, y1 - y_inset, CUT_SIZE[layer], layer_pitch)
        self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    def tap_ring(self, x0, y0, x1, y1, width=0.29, implant="psdm", across=((0.15, 0.06), (0.15, 0.06)),
                 upright=((0.06, 0.3), (0.06, 0.3)), pitch=(0.34, 0.36), full_height=False):
        """Tap ring contacted up to met1; the upright sides keep their cuts clear of the corners.

        across and upright hold the (x, y) insets of the licon and of the mcon field, on the bottom
        and top sides and on the upright sides. The bottom and top sides run the full width and the
        upright ones run between them, or over them too with full_height.
        """
        inner = (y0, y1) if full_height else (y0 + width, y1 - width)
        sides = [((x0, y0, x1, y0 + width), across), ((x0, y1 - width, x1, y1), across),
                 ((x0, inner[0], x0 + width, inner[1]), upright), ((x1 - width, inner[0], x1, inner[1]), upright)]
        for side, insets in sides:
            self.tap(*side, *insets, pitch=pitch, implant=implant)

    def mim(self, x0, y0, x1, y1, bottom=0.2, top=0.2, via=0.3):
        """cap_mim_m3_1 on the capm box; returns the met4 top plate.

        bottom is how far the met3 plate reaches past capm (None draws none), top how far the
        met4 plate stays inside it, and via how far the via3 field stays inside it.
        """
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.rect("capm", x0, y0, x1, y1)
        if bottom is not None:
            self.rect("met3", x0 - bottom, y0 - bottom, x1 + bottom, y1 + bottom)
        plate = (x0 + top, y0 + top, x1 - top, y1 - top)
        self.rect("met4", *plate)
        self.cut_array("via3", x0 + via, y0 + via, x1 - via, y1 - via)
        return plate

    def via_cuts(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        margin = VIA_MARGIN[layer]
        self.cut_array(layer, x0 + margin, y0 + margin, x1 - margin, y1 - margin)

    def stack(self, lower, upper, x0, y0, x1, y1):
        """Metal on every level from lower to upper over the rectangle, with vias between."""
        for layer in LEVELS[LEVELS.index(lower):LEVELS.index(upper) + 1]:
            if layer in VIA_MARGIN:
                self.via_cuts(layer, x0, y0, x1, y1)
            else:
                self.rect(layer, x0, y0, x1, y1)

    def crossing(self, layer, first, second):
        """Vias where two rectangles on neighbouring metals overlap."""
        x0, y0 = max(first[0], second[0]), max(first[1], second[1])
        x1, y1 = min(first[2], second[2]), min(first[3], second[3])
        self.via_cuts(layer, x0, y0, x1, y1)

    def guard_ring(self, x0, y0, x1, y1, width, thick=False):
        """p+ ring on VSS whose upright sides run over the corners; hvi around it for thick devices."""
        self.tap_ring(x0, y0, x1, y1, width=width, across=strip_insets(0, 0),
                      upright=strip_insets(0, width + 0.1), full_height=True)
        if thick:
            self.rect("hvi", x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)

    def diffusion(self, columns, bottom, width, thick, mcon_space=None):
        """n+ diffusion under a row of source and drain columns, each contacted up to metal1.

        Thick rows keep each source's met1 to the lower half of the finger and each drain's to
        the upper half, which halves the drain-to-source coupling.
        """
        left, right = columns[0] - 0.145, columns[-1] + 0.145
        self.rect("diff", left, bottom, right, bottom + width)
        self.rect("nsdm", left - 0.125, bottom - 0.125, right + 0.125, bottom + width + 0.125)
        if thick:
            self.rect("hvntm", left - 0.185, bottom - 0.185, right + 0.185, bottom + width + 0.185)
        count = int((width - 0.12 + 0.17) / 0.34)
        start = bottom + snap((width - count * 0.34 + 0.17) / 2)
        end = start + count * 0.34 - 0.17
        middle = bottom + width / 2
        for index, x in enumerate(columns):
            for j in range(count):
                self.rect("licon", x - 0.085, start + j * 0.34, x + 0.085, start + j * 0.34 + 0.17)
            self.rect("li", x - 0.085, start - 0.08, x + 0.085, end + 0.08)
            metal, contacts = (bottom - 0.045, bottom + width + 0.045), (start - 0.05, end + 0.05)
            if thick and index % 2 == 0:
                metal, contacts = (metal[0], middle - 0.05), (contacts[0], middle - 0.1)
            elif thick:
                metal, contacts = (middle + 0.05, metal[1]), (middle + 0.1, contacts[1])
            self.cut_array("mcon", x - 0.085, contacts[0], x + 0.085, contacts[1], space=mcon_space)
            self.rect("met1", x - 0.13, metal[0], x + 0.13, metal[1])

    def cascode_half(self, sign, inner, bottom, width, length, pitch, fingers, mcon_space=None):
        """One side of a g5v0d10v5 row, from inner outwards, with its gates strapped above and below.

        Sources collect on the lower met2 strip and drains on the upper one; returns the strips'
        horizontal reach, and the heights of the source strip and of the drain strip.
        """
        top, middle = bottom + width, bottom + width / 2
        columns = sorted(sign * (inner + 0.145 + i * pitch) for i in range(fingers + 1))
        gates = [x + pitch / 2 for x in columns[:-1]]
        self.diffusion(columns, bottom, width, thick=True, mcon_space=mcon_space)
        for x in gates:
            self.rect("poly", x - length / 2, bottom - 0.55, x + length / 2, top + 0.55)
        for edge, outward in ((top, 1), (bottom, -1)):
            def y(offset):
                return edge + outward * offset
            self.rect("poly", gates[0] - 0.25, y(0.2), gates[-1] + 0.25, y(0.55))
            self.rect("npc", gates[0] - 0.35, y(0.19), gates[-1] + 0.35, y(0.56))
            self.rect("li", gates[0] - 0.165, y(0.29), gates[-1] + 0.165, y(0.46))
            for x in gates:
                self.rect("licon", x - 0.085, y(0.29), x + 0.085, y(0.46))
                self.rect("mcon", x - 0.085, y(0.29), x + 0.085, y(0.46))
        reach = (columns[0] - 0.2, columns[-1] + 0.2)
        sources, drains = (bottom + 0.3, middle - 0.3), (middle + 0.3, top - 0.3)
        for strip, ends in ((sources, columns[0::2]), (drains, columns[1::2])):
            self.rect("met2", reach[0], strip[0], reach[1], strip[1])
            self.tie(ends, *strip)
        return reach, sources, drains

    def tie(self, columns, y0, y1):
        """Via1 from met1 columns into the met2 strip between y0 and y1."""
        for x in columns:
            self.via_cuts("via1", x - 0.16, y0, x + 0.16, y1)

    def resistor(self, across, low, length, width, upright=True):
        """res_high_po from low along its axis, upright or lying; returns the met1 of both heads, low end first.

        The body is drawn as long as the l that Magic extracts, which reads 0.08 um of each end into the heads.
        """
        half = width / 2
        high = low + 2 * HEAD + length

        def box(u0, v0, u1, v1):
            return (across + v0, u0, across + v1, u1) if upright else (u0, across + v0, u1, across + v1)

        self.rect("poly", *box(low, -half, high, half))
        self.rect("polyres", *box(low + HEAD, -half, high - HEAD, half))
        self.rect("npc", *box(low - 0.095, -half - 0.095, high + 0.095, half + 0.095))
        self.rect("psdm", *box(low - 0.11, -half - 0.11, high + 0.11, half + 0.11))
        self.rect("rpm", *box(low - 0.2, -half - 0.2, high + 0.2, half + 0.2))
        heads = []
        for end, inward in ((low, 1), (high, -1)):
            def u(offset):
                return end + inward * offset
            slots = int((width - 0.19) / 0.71 + 1e-6) + 1
            left = -((slots - 1) * 0.71 + 0.19) / 2
            for i in range(slots):
                self.rect("licon", *box(u(0.08), left + i * 0.71, u(HEAD), left + i * 0.71 + 0.19))
            self.rect("li", *box(u(0), -half, u(HEAD + 0.08), half))
            self.cut_array("mcon", *box(u(0.09), -half + 0.08, u(HEAD), half - 0.08))
            low_u, high_u = sorted((u(0.06), u(HEAD + 0.025)))
            heads.append(box(low_u, -half + 0.02, high_u, half - 0.02))
            self.rect("met1", *heads[-1])
        return heads

    def write(self, path):
        self.layout.write(path)


def strip_insets(x_clear, y_clear):
    """licon and mcon insets of a tap strip, with x_clear and y_clear added at its ends."""
    return tuple((x_clear + inset, y_clear + inset) for inset in TAP_INSETS)
