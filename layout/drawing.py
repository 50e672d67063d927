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

    def write(self, path):
        self.layout.write(path)
