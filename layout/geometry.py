import pya

PITCH = 40.0
CENTER = PITCH / 2

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


# shapes

def box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYER[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, x1, y1, x2, y2, width):
    """A straight horizontal or vertical wire between two centre points, square ends out by half the width."""
    half = width / 2
    box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(cell, metal, text, x, y):
    number = LAYER[metal][0]
    layout = cell.layout()
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def cuts(cell, layer, x, y, size, space, columns, rows):
    pitch = size + space
    x0 = x - (columns * pitch - space) / 2
    y0 = y - (rows * pitch - space) / 2
    for i in range(columns):
        for j in range(rows):
            box(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return columns * pitch - space, rows * pitch - space


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Via stack from metal index bottom to top (1 is Metal1), with pads large enough for the area rules."""
    for level in range(bottom, top):
        space = 0.22 if columns * rows < 9 else 0.29
        width, height = cuts(cell, CUTS[level - 1], x, y, 0.19, space, columns, rows)
        for metal in (level, level + 1):
            side = 0.3 if metal == 1 else 0.4
            half_x = max(width / 2 + 0.05, side / 2)
            half_y = max(height / 2 + 0.05, side / 2)
            box(cell, METALS[metal - 1], x - half_x, y - half_y, x + half_x, y + half_y)


def contact(cell, x, y, columns=1, rows=1):
    """Contacts from poly or diffusion to Metal1; the layer below is drawn by the caller."""
    width, height = cuts(cell, "Cont", x, y, 0.16, 0.18 if columns * rows < 9 else 0.2, columns, rows)
    half_x = max(width / 2 + 0.05, 0.15)
    half_y = max(height / 2 + 0.05, 0.15)
    box(cell, "Metal1", x - half_x, y - half_y, x + half_x, y + half_y)


# devices

class Device:
    """A placed kit transistor. Strips are the source and drain Metal1 columns, fingers the gate columns."""

    def __init__(self, cell, kind, w, l, ng, x, y, gate_below=False):
        layout = cell.layout()
        pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        self.finger = w / ng
        self.x, self.y, self.l, self.ng = x, y, l, ng
        self.gate_below = gate_below
        if gate_below:
            trans = pya.DTrans(pya.DTrans.M0, pya.DVector(x, y + self.finger))
        else:
            trans = pya.DTrans(pya.DVector(x, y))
        cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        self.cell = cell
        self.top = y + self.finger

    def strip(self, i):
        return self.x + 0.15 + i * (self.l + 0.38)

    def gate(self, i):
        return self.x + 0.34 + i * (self.l + 0.38) + self.l / 2

    def gate_y(self):
        """Centre of the gate contact row, 0.4 um beyond the diffusion on the gate side."""
        return self.y - 0.4 if self.gate_below else self.top + 0.4

    def gate_bar(self, contacts=None):
        """Poly bar joining every finger beyond the diffusion, with contacts to Metal1 at the given fingers."""
        cell, yc = self.cell, self.gate_y()
        first = self.gate(0) - max(self.l / 2, 0.15)
        last = self.gate(self.ng - 1) + max(self.l / 2, 0.15)
        box(cell, "GatPoly", first, yc - 0.15, last, yc + 0.15)
        edge = self.y if self.gate_below else self.top
        for i in range(self.ng):
            box(cell, "GatPoly", self.gate(i) - self.l / 2, edge, self.gate(i) + self.l / 2, yc)
        for i in (range(self.ng) if contacts is None else contacts):
            contact(cell, self.gate(i), yc)
        return yc

    def extend(self, i, y, width=0.16):
        """Run strip i on Metal1 from the diffusion to y."""
        x = self.strip(i)
        edge = self.y if y < self.y else self.top
        box(self.cell, "Metal1", x - width / 2, edge, x + width / 2, y)


def pcell(cell, kind, params, x, y, rotation=0):
    layout = cell.layout()
    part = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(part.cell_index(), pya.DTrans(rotation, False, pya.DVector(x, y))))
    return part


def ntap(cell, x1, y1, x2, y2):
    pcell(cell, "ntap1", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)
    box(cell, "Metal1", x1 + 0.16, y1 + 0.03, x2 - 0.16, y2 - 0.03)


def ptap(cell, x1, y1, x2, y2):
    pcell(cell, "ptap1", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)
    box(cell, "Metal1", x1 + 0.16, y1 + 0.03, x2 - 0.16, y2 - 0.03)


def via_stack(cell, bottom, top, x, y, columns=2, rows=2):
    pcell(cell, "via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}, x, y)


def path(cell, layer, width, points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(cell, layer, x1, y1, x2, y2, width)
