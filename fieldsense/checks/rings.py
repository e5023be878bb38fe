"""Guard-ring check: every gate of a cell lies inside a closed tap ring that is contacted all round and strapped on metal 1."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import tech

REACH = 1500        # nm: no stretch of a ring may lie farther than this from a contact
STRAP_MARGIN = 100  # nm: the strap must cover the ring but this margin at its edges


class CheckError(RuntimeError):
    pass


def _region(layout, cell, pair):
    index = layout.find_layer(*pair)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def _where(region):
    box = region.bbox()
    return f"({box.center().x / 1000:g}, {box.center().y / 1000:g}) um"


def _labels(layout, cell, pairs):
    found = []
    for pair in pairs:
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, shape.text.trans.disp))
    return found


def findings(kit, gds, name, net=None):
    """What is wrong with the rings of cell name in gds; an empty list means the check passed."""
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"no layout {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds} cannot be read: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{gds} holds no cell {name}")
    layers = kit.RING_CHECK
    taps = _region(layout, cell, layers["tap"])
    rings = db.Region([polygon for polygon in taps.each() if polygon.holes() > 0])
    if rings.is_empty():
        return ["no closed tap ring"]
    problems = []

    # GATES INSIDE
    gates = _region(layout, cell, layers["diff"]) & _region(layout, cell, layers["poly"])
    holes = db.Region([db.Polygon(list(polygon.each_point_hole(k))) for polygon in rings.each() for k in range(polygon.holes())])
    outside = gates.not_inside(holes)
    if not outside.is_empty():
        problems.append(f"{outside.count()} gates lie outside every closed ring, near {_where(outside)}")

    # CONTACTS ALL ROUND
    for cut in layers["cuts"]:
        cuts = _region(layout, cell, cut) & rings
        bare = rings - cuts.sized(REACH)
        if not bare.is_empty():
            problems.append(f"ring stretch farther than {REACH / 1000:g} um from a {cut[0]}/{cut[1]} cut, near {_where(bare)}")

    # METAL STRAP
    strap = _region(layout, cell, layers["strap"])
    open_strap = rings.sized(-STRAP_MARGIN) - strap
    if not open_strap.is_empty():
        problems.append(f"strap on {layers['strap'][0]}/{layers['strap'][1]} open over the ring, near {_where(open_strap)}")

    # PORT LABEL
    if net is not None:
        ring_strap = strap.interacting(rings)
        if not any(text == net and ring_strap.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count()
                   for text, point in _labels(layout, cell, layers["labels"])):
            problems.append(f"no label {net} on the ring's strap")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--net", help="port label that the ring's strap must carry")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        problems = findings(tech.load(args.kit), args.gds, args.cell, args.net)
    except (CheckError, tech.UnknownKit) as error:
        print(f"RINGS ERROR {args.cell}: {error}")
        return 2
    for problem in problems:
        print(f"{args.cell}: {problem}")
    print(f"RINGS {'FAIL' if problems else 'PASS'} {args.cell}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
