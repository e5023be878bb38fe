import klayout.db as db

LAYERS = {
    "sky130": {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
               "met1": (68, 20), "label": (68, 5), "nsdm": (93, 44), "psdm": (94, 20), "nwell": (64, 20)},
    "sg13g2": {"diff": (1, 0), "tap": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "label": (8, 25),
               "psd": (14, 0), "nwell": (31, 0)},
}

# RING RECIPES
# Straps carry their inset from each edge of the 600 nm tap, as the kits' tap bars draw them.
RING = {
    "sky130": {"cuts": ("licon", "mcon"), "cut": 170, "straps": (("li", 115), ("met1", 0)),
               "implant": {"p": "psdm", "n": "nsdm"}, "enclosure": 125},
    "sg13g2": {"cuts": ("cont",), "cut": 160, "straps": (("metal1", 0),), "implant": {"p": "psd", "n": None}, "enclosure": 30},
}
WELL_ENCLOSURE = 600


class Drawing:
    def __init__(self, name, kit="sky130", moved=None):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {**LAYERS[kit], **(moved or {})}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*self.layers[layer])).insert(db.Box(x0, y0, x1, y1))

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layout.layer(*self.layers[layer])).insert(db.Text(string, db.Trans(x, y)))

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


def _cuts(start, end, cut, bare=None):
    """Cut positions along [start, end) on a 340 nm pitch; with bare, none over a stretch of that length in the middle."""
    if bare is None:
        return list(range(start, end - cut, 340))
    middle = (start + end) // 2
    left = list(range(middle - bare // 2 - cut, start - 1, -340))
    right = list(range(middle + bare // 2, end - cut, 340))
    return sorted(left + right)


def _grown(box, grow):
    return box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow


def ring(path, kit="sky130", kind="p", name="ring", size=12000, width=600, gap=0, bare=None, strap_pullback=None,
         strap_missing=None, gate_at=None, device_implant=True, implant=None, bottom_implant=None, well=None,
         labels=None, off_labels=(), extra=(), moved=None):
    """A square tap ring of outer size and tap type kind around one gate, by default in the middle.

    gap opens the tap of the bottom side and bare leaves a stretch of it without cuts. strap_pullback, a pair of
    strap layer and distance, moves that strap's inner edge on the bottom side to the distance from the tap's inner
    edge, and strap_missing leaves that strap off the bottom side. implant names the implants over the ring, the
    kit's own for kind by default, and bottom_implant those of the bottom side alone. well puts the ring in an
    n-well, by default an n ring only; the gate of an n ring sits in a well of its own when the ring's is left out.
    labels go on the strap of the left side in their order, off_labels in the middle of the ring off every strap.
    extra adds boxes as pairs of layer and box, and moved maps layers to other layer pairs."""
    recipe = RING[kit]
    drawing = Drawing(name, kit, moved)
    own = tuple(role for role in (recipe["implant"][kind],) if role)
    implant = own if implant is None else implant
    well = kind == "n" if well is None else well
    labels = (("VSS",) if kind == "p" else ("VDD",)) if labels is None else labels
    cut = recipe["cut"]
    middle = (width - cut) // 2

    # TAP, CUTS, STRAPS AND IMPLANT
    for side in ("bottom", "top", "left", "right"):
        along_x = side in ("bottom", "top")
        if along_x:
            y0 = 0 if side == "bottom" else size - width
            box = (0, y0, size, y0 + width)
            cuts = [(x, y0 + middle) for x in _cuts(200, size - 200, cut, bare if side == "bottom" else None)]
        else:
            x0 = 0 if side == "left" else size - width
            box = (x0, 0, x0 + width, size)
            cuts = [(x0 + middle, y) for y in _cuts(200, size - 200, cut)]
        if side == "bottom" and gap:
            drawing.box("tap", 0, 0, size // 2 - gap // 2, width)
            drawing.box("tap", size // 2 + gap // 2, 0, size, width)
        else:
            drawing.box("tap", *box)
        for x, y in cuts:
            for layer in recipe["cuts"]:
                drawing.box(layer, x, y, x + cut, y + cut)
        for layer, inset in recipe["straps"]:
            if side == "bottom" and layer == strap_missing:
                continue
            x0, y0, x1, y1 = box
            if along_x:
                y0, y1 = y0 + inset, y1 - inset
            else:
                x0, x1 = x0 + inset, x1 - inset
            if side == "bottom" and strap_pullback and strap_pullback[0] == layer:
                y1 = width - strap_pullback[1]
            drawing.box(layer, x0, y0, x1, y1)
        for layer in bottom_implant if side == "bottom" and bottom_implant is not None else implant:
            drawing.box(layer, *_grown(box, recipe["enclosure"]))
    if well:
        drawing.box("nwell", *_grown((0, 0, size, size), WELL_ENCLOSURE))
    for layer, box in extra:
        drawing.box(layer, *box)

    # GATE
    x, y = gate_at or (size // 2, size // 2)
    diffusion = (x - 500, y - 300, x + 500, y + 300)
    drawing.box("diff", *diffusion)
    drawing.box("poly", x - 100, y - 500, x + 100, y + 500)
    device = recipe["implant"]["n" if kind == "p" else "p"]
    if device_implant and device:
        drawing.box(device, *_grown(diffusion, recipe["enclosure"]))
    if kind == "n" and not well:
        drawing.box("nwell", *_grown(diffusion, WELL_ENCLOSURE))

    # LABELS
    for k, label in enumerate(labels):
        drawing.text("label", label, width // 2, size // 2 + 1000 * k)
    for k, label in enumerate(off_labels):
        drawing.text("label", label, size // 2 + 1000 * k, size // 2 + 1000)
    return drawing.write(path)
