import argparse
import sys

import klayout.db as db

from .. import abstract, tech

REACH = 1500        # nm: no stretch of a ring may lie farther than this from a contact


class CheckError(RuntimeError):
    pass


def _name(pair):
    return f"{pair[0]}/{pair[1]}"


def _where(box):
    return f"({box.center().x / 1000:g}, {box.center().y / 1000:g}) um"


def _present(layout, cell, pair):
    index = layout.find_layer(*pair)
    return index is not None and not cell.begin_shapes_rec(index).at_end()


def _region(layout, cell, pair):
    if pair is None or not _present(layout, cell, pair):
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*pair))).merged()


def _texts(layout, cell, pairs):
    texts = db.Texts()
    for pair in pairs:
        if _present(layout, cell, pair):
            texts += db.Texts(cell.begin_shapes_rec(layout.find_layer(*pair)))
    return texts


def _read(gds, name):
    try:
        return abstract.load_cell(gds, name, "layout")
    except abstract.AbstractError as error:
        raise CheckError(str(error)) from None


def findings(kit, gds, name, net, kind, gates):
    """What is wrong with the ring of cell name in gds, a ring of tap type kind ("p" or "n") on net around a cell of
    gates gates; an empty list means the check passed."""
    if kind not in ("p", "n"):
        raise CheckError(f"no tap type '{kind}': the types are p and n")
    layout, cell = _read(gds, name)
    layers = kit.RING_CHECK
    implant, nwell = layers["implant"], layers["nwell"]
    inside = {"p": [("p implant", implant["p"])], "n": [("n-well", nwell), ("n implant", implant["n"])]}
    forbidden = {"p": [("n implant", implant["n"]), ("n-well", nwell)], "n": [("p implant", implant["p"])]}
    inside, forbidden = ([(role, pair) for role, pair in roles[kind] if pair is not None] for roles in (inside, forbidden))

    # CLOSED RINGS
    # An absent tap layer is no ring, which fails here before the layers below are required: a cell whose ring
    # was removed may also have lost the ring's implant and well.
    taps = _region(layout, cell, layers["tap"])
    rings = db.Region([polygon for polygon in taps.each() if polygon.holes() > 0])
    if rings.is_empty():
        return ["no closed tap ring"]

    # REQUIRED LAYERS
    required = [("diffusion", layers["diff"]), ("poly", layers["poly"]), *(("cut", cut) for cut in layers["cuts"]),
                *(("strap", strap) for strap, _ in layers["straps"]), *inside]
    for role, pair in required:
        if not _present(layout, cell, pair):
            raise CheckError(f"{name} has no {role} layer {_name(pair)}")
    if not any(_present(layout, cell, pair) for pair in layers["labels"]):
        raise CheckError(f"{name} has none of the label layers {', '.join(_name(pair) for pair in layers['labels'])}")
    problems = []

    # TAP TYPE
    for role, pair in inside:
        uncovered = rings - _region(layout, cell, pair)
        if not uncovered.is_empty():
            problems.append(f"{kind} ring not wholly in the {role} {_name(pair)}, near {_where(uncovered.bbox())}")
    for role, pair in forbidden:
        touched = rings.interacting(_region(layout, cell, pair))
        if not touched.is_empty():
            problems.append(f"{kind} ring touches the {role} {_name(pair)}, near {_where(touched.bbox())}")

    # GATES INSIDE
    found = _region(layout, cell, layers["diff"]) & _region(layout, cell, layers["poly"])
    if found.count() != gates:
        problems.append(f"{found.count()} gates where {gates} are expected")
    holes = db.Region([db.Polygon(list(polygon.each_point_hole(k))) for polygon in rings.each() for k in range(polygon.holes())])
    stray = found.not_inside(holes)
    if not stray.is_empty():
        problems.append(f"{stray.count()} gates not wholly inside a closed ring, near {_where(stray.bbox())}")

    # CONTACTS ALL ROUND
    for cut in layers["cuts"]:
        cuts = _region(layout, cell, cut) & rings
        bare = rings - cuts.sized(REACH)
        if not bare.is_empty():
            problems.append(f"ring stretch farther than {REACH / 1000:g} um from a {_name(cut)} cut, near {_where(bare.bbox())}")

    # STRAPS
    for strap, margin in layers["straps"]:
        open_strap = rings.sized(-margin) - _region(layout, cell, strap)
        if not open_strap.is_empty():
            problems.append(f"strap on {_name(strap)} open over the ring, near {_where(open_strap.bbox())}")

    # PORT LABELS
    # The labels sit on the last strap, the metal that the ports are drawn on.
    ring_strap = _region(layout, cell, layers["straps"][-1][0]).interacting(rings)
    labels = _texts(layout, cell, layers["labels"]).interacting(ring_strap)
    for text in labels.each():
        if text.string != net:
            problems.append(f"label {text.string} on the strap of the {net} ring, near {_where(text.bbox())}")
    if not any(text.string == net for text in labels.each()):
        problems.append(f"no label {net} on the ring's strap")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks that every gate of a cell lies inside a closed tap ring of the expected "
                                     "type, contacted all round, strapped over its width and labelled with its net alone.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--net", required=True, help="port label that the ring's strap must carry, and no other")
    parser.add_argument("--type", required=True, choices=("p", "n"), help="tap type of the ring")
    parser.add_argument("--gates", required=True, type=int, help="gates that the cell holds")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        problems = findings(tech.load(args.kit), args.gds, args.cell, args.net, args.type, args.gates)
    except (CheckError, tech.UnknownKit) as error:
        print(f"RINGS ERROR {args.cell}: {error}")
        return 2
    for problem in problems:
        print(f"{args.cell}: {problem}")
    print(f"RINGS {'FAIL' if problems else 'PASS'} {args.cell}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
