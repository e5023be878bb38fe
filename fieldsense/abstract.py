import dataclasses
from pathlib import Path

import klayout.db as db


class AbstractError(RuntimeError):
    pass


@dataclasses.dataclass
class Abstract:
    cell: str
    bbox: tuple          # (x0, y0, x1, y1) in nm
    pins: dict           # terminal -> (layer, (x0, y0, x1, y1)) in nm
    diff: tuple = None   # diffusion outline
    sd_pitch: int = 0    # offset at which a copy shares the source/drain diffusion of this one

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]

    def pin(self, name):
        return self.pins[name][1]


def _box(region):
    box = region.bbox()
    return (box.left, box.bottom, box.right, box.top)


def load_cell(path, cell, what="generator output"):
    """The layout in path, in nm, and its cell named cell; what names the file in the messages."""
    path = Path(path)
    if not path.is_file():
        raise AbstractError(f"{what} {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AbstractError(f"{what} {path} cannot be read: {error}") from None
    if layout.dbu != 0.001:
        raise AbstractError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    top = layout.cell(cell)
    if top is None:
        raise AbstractError(f"{path} holds no cell {cell}")
    return layout, top


def _region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _climb(kit, layout, top, start):
    """The top metal of the contact chain that stands on the region start: the terminal's metal."""
    reached = start
    for cut, metal in kit.TERMINAL_CHAIN:
        cuts = _region(layout, top, kit.LAYERS[cut]).interacting(reached)
        if cuts.is_empty():
            return db.Region()
        reached = _region(layout, top, kit.LAYERS[metal]).interacting(cuts)
    return reached


def read_mos(kit, path, cell):
    """A MOS device: terminals s (left diffusion), d (right diffusion) and g (gate contact)."""
    layout, top = load_cell(path, cell)
    diffusion = _region(layout, top, kit.LAYERS["diff"])
    poly = _region(layout, top, kit.LAYERS["poly"])
    if diffusion.count() != 1:
        raise AbstractError(f"{cell}: {diffusion.count()} diffusion regions, one expected")
    gate = diffusion & poly
    if gate.is_empty():
        raise AbstractError(f"{cell}: no gate, poly does not cross diffusion")
    if gate.count() != 1:
        raise AbstractError(f"{cell}: {gate.count()} gates, one finger expected")
    sides = sorted((diffusion - poly).each(), key=lambda polygon: polygon.bbox().left)
    if len(sides) != 2:
        raise AbstractError(f"{cell}: {len(sides)} source/drain regions, two expected")
    pins = {}
    for name, side in zip(("s", "d"), sides):
        metal = _climb(kit, layout, top, db.Region(side))
        if metal.count() != 1:
            raise AbstractError(f"{cell}: terminal {name} has {metal.count()} metal shapes, one expected")
        pins[name] = (kit.TERMINAL_LAYER, _box(metal))
    contacts_on_poly = _region(layout, top, kit.LAYERS[kit.TERMINAL_CHAIN[0][0]]).interacting(poly).not_interacting(diffusion)
    metal = _climb(kit, layout, top, contacts_on_poly) if not contacts_on_poly.is_empty() else db.Region()
    if metal.count() != 1:
        raise AbstractError(f"{cell}: gate terminal has {metal.count()} metal shapes, one expected")
    pins["g"] = (kit.TERMINAL_LAYER, _box(metal))
    left, right = (side.bbox() for side in sides)
    bbox = top.bbox()
    return Abstract(cell, (bbox.left, bbox.bottom, bbox.right, bbox.top), pins, _box(diffusion), right.left - left.left)


def read_resistor(kit, path, cell):
    """A straight poly resistor standing upright: terminals plus (the lower head) and minus (the upper head)."""
    layout, top = load_cell(path, cell)
    body = _region(layout, top, kit.LAYERS["resistor"])
    if body.count() != 1:
        raise AbstractError(f"{cell}: {body.count()} resistor bodies, one expected")
    heads = _climb(kit, layout, top, _region(layout, top, kit.LAYERS["poly"]))
    if heads.count() != 2:
        raise AbstractError(f"{cell}: {heads.count()} head metal shapes, two expected")
    low, high = sorted((_box(db.Region(head)) for head in heads.each()), key=lambda box: box[1])
    outline = _box(body)
    if low[1] + low[3] > 2 * outline[1] or high[1] + high[3] < 2 * outline[3]:
        raise AbstractError(f"{cell}: the heads {low} and {high} do not lie below and above the body {outline}")
    bbox = top.bbox()
    return Abstract(cell, (bbox.left, bbox.bottom, bbox.right, bbox.top),
                    {"plus": (kit.TERMINAL_LAYER, low), "minus": (kit.TERMINAL_LAYER, high)})


READERS = {"nhv": read_mos, "phv": read_mos}
def read_cmim(kit, path, cell):
    """A MIM capacitor: terminals top and bottom on the metals of its plates, and riser where the unit itself brings
    its bottom plate up to the top plate's metal."""
    layout, top = load_cell(path, cell)
    cap, upper, lower, cuts = (_region(layout, top, kit.CMIM_LAYERS[role]) for role in ("cap", "top", "bottom", "cut"))
    if cap.count() != 1:
        raise AbstractError(f"{cell}: {cap.count()} MIM regions, one expected")
    contacts = cuts.interacting(cap)
    plate = upper.interacting(contacts)
    if contacts.is_empty() or plate.count() != 1:
        raise AbstractError(f"{cell}: the top plate has {plate.count()} metal shapes on its contacts, one expected")
    bottom = lower.interacting(cap)
    if bottom.count() != 1 or not (cap - bottom).is_empty():
        raise AbstractError(f"{cell}: the MIM lies on {bottom.count()} bottom plates, one expected, wholly under it")
    risers = upper.not_interacting(contacts).interacting(cuts.not_interacting(cap).interacting(bottom))
    if risers.count() > 1:
        raise AbstractError(f"{cell}: the bottom plate rises to {risers.count()} shapes of the top metal, at most one expected")
    pins = {"top": (kit.CMIM_METALS["top"], _box(plate)), "bottom": (kit.CMIM_METALS["bottom"], _box(bottom))}
    if risers.count():
        pins["riser"] = (kit.CMIM_METALS["top"], _box(risers))
    bbox = top.bbox()
    return Abstract(cell, (bbox.left, bbox.bottom, bbox.right, bbox.top), pins)


READERS["rpoly"] = read_resistor
READERS["cmim"] = read_cmim


def read(kit, kind, path, cell):
    """The abstract of a generated device cell of a kind."""
    if kind not in READERS:
        raise AbstractError(f"{cell}: no abstract reader for a {kind} device")
    return READERS[kind](kit, path, cell)
