from .layout import Canvas, LayoutError
from .primitives import Cell, _pin
from .topology import Circuit, Subckt


def array_labels(rows, columns):
    """Label of each place, rows from the bottom: 'a' an active unit, 'd' a dummy of the ring around them."""
    if rows < 1 or columns < 1:
        raise LayoutError(f"an array of {rows} x {columns} active units")
    return [["a" if 0 < row <= rows and 0 < column <= columns else "d" for column in range(columns + 2)]
            for row in range(rows + 2)]


def cap_circuit(name, unit, rows, columns):
    circuit = Circuit(name)
    top = circuit.add(Subckt(name, ("TOP", "BOT")))
    counters = {"a": 0, "d": 0}
    for line in array_labels(rows, columns):
        for label in line:
            index = counters[label]
            counters[label] += 1
            if label == "a":
                top.add(f"c{index}", ("TOP", "BOT"), unit.kind, **unit.sizes)
            else:
                top.add(f"d{index}", ("BOT", "BOT"), unit.kind, **unit.sizes)
    return circuit


def _snap(value, grid):
    return -(-value // grid) * grid


def _tie(kit, plate, side):
    """The cut and the pad of top metal that take a dummy's top plate down to the bottom metal on one side."""
    tie = kit.CAP_TIE
    size, gap, upper = tie["size"], tie["gap"], tie["upper"]
    cx, cy = (plate[0] + plate[2]) // 2 // 5 * 5, (plate[1] + plate[3]) // 2 // 5 * 5
    low, high = -(size // 2), size - size // 2
    half = tie["pad"] // 2
    if side == "left":
        cut = (plate[0] - gap - size, cy + low, plate[0] - gap, cy + high)
        pad = (cut[0] - upper, cy - half, plate[0] + upper, cy + half)
    elif side == "right":
        cut = (plate[2] + gap, cy + low, plate[2] + gap + size, cy + high)
        pad = (plate[2] - upper, cy - half, cut[2] + upper, cy + half)
    elif side == "below":
        cut = (cx + low, plate[1] - gap - size, cx + high, plate[1] - gap)
        pad = (cx - half, cut[1] - upper, cx + half, plate[1] + upper)
    else:
        cut = (cx + low, plate[3] + gap, cx + high, plate[3] + gap + size)
        pad = (cx - half, plate[3] - upper, cx + half, cut[3] + upper)
    return cut, pad


def cap_array(kit, abstracts, name, unit, rows, columns):
    """rows x columns active MIM units inside a ring of dummy units.

    Top plates of each column are joined on the top plate's metal, and one bus across a middle row gap joins the
    columns and runs out through the ring to TOP. The bottom metal is one plate under the whole array, BOT. Each
    dummy has its top plate tied to the bottom plate, so both its plates are BOT."""
    if rows < 2:
        raise LayoutError(f"{name}: the TOP bus runs between two active rows, so {rows} row is too few")
    device = abstracts[unit.device]
    upper, lower = kit.CMIM_METALS["top"], kit.CMIM_METALS["bottom"]
    top = device.pin("top")
    riser = device.pin("riser") if "riser" in device.pins else None
    if riser is None and kit.CAP_TIE is None:
        raise LayoutError(f"{name}: {device.cell} brings no bottom plate up and {kit.NAME} draws no tie")
    if riser is not None and riser[0] < top[2]:
        raise LayoutError(f"{name}: the bottom plate of {device.cell} rises left of its top plate")
    labels = array_labels(rows, columns)
    canvas = Canvas(kit, name)
    gap_x, gap_y = kit.CAP_GAP
    width, space = kit.CAP_BUS
    bus_row = rows // 2

    # PLACEMENT
    # The row gap that carries the bus leaves the bus its space to the top metal of the units on both sides.
    metal = [top] + ([riser] if riser else [])
    below = min(box[1] for box in metal) - device.bbox[1]
    above = device.bbox[3] - max(box[3] for box in metal)
    bus_gap = max(gap_y, _snap(width + 2 * space - below - above, kit.PLACEMENT_PITCH))
    xs = [column * (device.width + gap_x) - device.bbox[0] for column in range(columns + 2)]
    ys, y = [], -device.bbox[1]
    for row in range(rows + 2):
        ys.append(y)
        y += device.height + (bus_gap if row == bus_row else gap_y)
    placed = {}
    for row, line in enumerate(labels):
        for column, label in enumerate(line):
            placed[(row, column)] = canvas.place(device, f"{label}{row}_{column}", xs[column], ys[row])
    array = (xs[0] + device.bbox[0], ys[0] + device.bbox[1], xs[-1] + device.bbox[2], ys[-1] + device.bbox[3])

    # DUMMIES
    cuts = []
    for (row, column), instance in placed.items():
        if labels[row][column] != "d":
            continue
        plate = _pin(instance, "top")
        if riser:
            strip = _pin(instance, "riser")
            canvas.rect(upper, (plate[2], max(plate[1], strip[1]), strip[0], min(plate[3], strip[3])))
            continue
        side = "left" if column == 0 else "right" if column == columns + 1 else "below" if row == 0 else "above"
        cut, pad = _tie(kit, plate, side)
        canvas.rect(kit.CAP_TIE["cut"], cut)
        canvas.rect(upper, pad)
        cuts.append(cut)

    # BOTTOM PLATE
    grow = kit.CAP_TIE["lower"] if cuts else 0
    outline = (min([array[0]] + [cut[0] - grow for cut in cuts]), min([array[1]] + [cut[1] - grow for cut in cuts]),
               max([array[2]] + [cut[2] + grow for cut in cuts]), max([array[3]] + [cut[3] + grow for cut in cuts]))
    canvas.rect(lower, outline)

    # TOP PLATES AND BUS
    for column in range(1, columns + 1):
        first, last = _pin(placed[(1, column)], "top"), _pin(placed[(rows, column)], "top")
        canvas.rect(upper, (first[0], first[1], first[2], last[3]))
    gap = (ys[bus_row] + device.bbox[3] - above, ys[bus_row + 1] + device.bbox[1] + below)
    middle = (gap[0] + gap[1]) // 2 // 5 * 5
    bus = (outline[0], middle - width // 2, outline[2], middle - width // 2 + width)
    canvas.rect(upper, bus)

    # PORTS
    canvas.pin("TOP", upper, (bus[0], bus[1], bus[0] + width, bus[3]))
    canvas.pin("BOT", lower, (outline[0], outline[1], outline[0] + width, outline[1] + width))
    flat = [label for line in labels for label in line]
    facts = {"labels": ["".join(line) for line in labels], "active": flat.count("a"), "dummies": flat.count("d"),
             "bus_row": bus_row, "bus": bus, "outline": outline}
    return Cell(name, cap_circuit(name, unit, rows, columns), canvas, facts)
