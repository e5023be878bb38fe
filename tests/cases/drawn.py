"""Small SKY130 layouts drawn with klayout.db for the tests of the abstract reader and the ring check."""

import klayout.db as db

SKY130 = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "label": (68, 5)}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*SKY130[layer])).insert(db.Box(x0, y0, x1, y1))

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layout.layer(*SKY130[layer])).insert(db.Text(string, db.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def contact_column(drawing, x0, y0, y1, layers=("licon", "li", "mcon", "met1")):
    """A column of contacts from diffusion to metal 1, 170 nm cuts on a 340 nm pitch."""
    for layer in layers:
        if layer in ("licon", "mcon"):
            for y in range(y0 + 100, y1 - 170, 340):
                drawing.box(layer, x0, y, x0 + 170, y + 170)
        else:
            drawing.box(layer, x0 - 30, y0, x0 + 200, y1)


def mos(path, name="dev", gate_metal=True, second_gate=False):
    """One finger: diffusion 0..3000 x 0..1000, poly at 500..2500, contacts on both ends and a gate contact on top."""
    drawing = Drawing(name)
    drawing.box("diff", 0, 0, 3000, 1000)
    if second_gate:
        drawing.box("poly", 500, -200, 1200, 1600)
        drawing.box("poly", 1800, -200, 2500, 1600)
        drawing.box("poly", 500, 1100, 2500, 1600)
    else:
        drawing.box("poly", 500, -200, 2500, 1600)
    contact_column(drawing, 150, 0, 1000)
    contact_column(drawing, 2680, 0, 1000)
    gate = ("licon", "li", "mcon", "met1") if gate_metal else ("licon", "li")
    for layer in gate:
        drawing.box(layer, 1000, 1300, 2000, 1470) if layer in ("licon", "mcon") else drawing.box(layer, 950, 1250, 2050, 1520)
    return drawing.write(path)


def _cuts(start, end, bare=None):
    """Cut positions along [start, end) on a 340 nm pitch; with bare, none over a stretch of that length in the middle."""
    if bare is None:
        return list(range(start, end - 170, 340))
    middle = (start + end) // 2
    left = list(range(middle - bare // 2 - 170, start - 1, -340))
    right = list(range(middle + bare // 2, end - 170, 340))
    return sorted(left + right)


def ring(path, name="ring", size=12000, width=600, gap=0, bare=None, strap_pullback=0, gate_at=None, label="VSS"):
    """A square tap ring of outer size. gap opens the tap of the bottom side, bare leaves a stretch of it without cuts,
    strap_pullback narrows the metal strap of the bottom side, gate_at draws a gate at that point."""
    drawing = Drawing(name)
    middle = (width - 170) // 2
    for side in ("bottom", "top", "left", "right"):
        if side in ("bottom", "top"):
            y0 = 0 if side == "bottom" else size - width
            box = (0, y0, size, y0 + width)
            cuts = [(x, y0 + middle) for x in _cuts(200, size - 200, bare if side == "bottom" else None)]
        else:
            x0 = 0 if side == "left" else size - width
            box = (x0, 0, x0 + width, size)
            cuts = [(x0 + middle, y) for y in _cuts(200, size - 200)]
        if side == "bottom" and gap:
            drawing.box("tap", 0, 0, size // 2 - gap // 2, width)
            drawing.box("tap", size // 2 + gap // 2, 0, size, width)
        else:
            drawing.box("tap", *box)
        drawing.box("li", *box)
        for x, y in cuts:
            for layer in ("licon", "mcon"):
                drawing.box(layer, x, y, x + 170, y + 170)
        pullback = strap_pullback if side == "bottom" else 0
        drawing.box("met1", box[0], box[1], box[2], box[3] - pullback)
    if gate_at:
        x, y = gate_at
        drawing.box("diff", x - 500, y - 300, x + 500, y + 300)
        drawing.box("poly", x - 100, y - 500, x + 100, y + 500)
    if label:
        drawing.text("label", label, width // 2, size // 2)
    return drawing.write(path)
