import dataclasses
import math

from .layout import Canvas, LayoutError
from .topology import Circuit, Subckt

TRACK = 700          # nm between routing tracks of one layer
BUS_GAP = 1000       # nm from the device array to the first bus


@dataclasses.dataclass
class Cell:
    name: str
    circuit: Circuit
    canvas: Canvas
    facts: dict


def interdigitate(counts):
    """A row order for groups of unit counts {label: count}: the largest group fills, the others spread evenly about the centre."""
    if not counts or any(count < 1 for count in counts.values()):
        raise ValueError(f"unit counts {counts} must be positive")
    total = sum(counts.values())
    order = [None] * total
    largest = max(counts, key=lambda label: (counts[label], label))
    for label in sorted(counts, key=lambda label: (counts[label], label)):
        if label == largest:
            continue
        free = [index for index, slot in enumerate(order) if slot is None]
        count = counts[label]
        for k in range(count):
            target = (k + 0.5) * len(free) / count - 0.5
            index = min((index for index in free if order[index] is None), key=lambda index: (abs(free.index(index) - target), index))
            order[index] = label
    return [label or largest for label in order]


def _pin(instance, terminal):
    pin = instance.pins[terminal]
    (x0, y0), (x1, y1) = pin.xy
    return (int(x0), int(y0), int(x1), int(y1))


def _centre(box):
    return ((box[0] + box[2]) // 2 // 5 * 5, (box[1] + box[3]) // 2 // 5 * 5)


def _rail(kind):
    return ("VSS", "p") if kind == "nhv" else ("VDD", "n")


def guard_ring(canvas, inner, kind):
    """A closed tap ring around the region inner, of four tap bars; an n ring sits in its own n-well. Returns its outer box."""
    kit = canvas.kit
    width = kit.TAP_WIDTH
    x0, y0, x1, y1 = outer = (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)
    for bar in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        kit.tap_bar(canvas, bar, kind)
    if kind == "n":
        grow = kit.NWELL_ENCLOSURE
        canvas.rect(kit.NWELL, (x0 - grow, y0 - grow, x1 + grow, y1 + grow))
    return outer


def _bounds(instances, abstracts):
    boxes = [(int(i.xy[0]) + a.bbox[0], int(i.xy[1]) + a.bbox[1], int(i.xy[0]) + a.bbox[2], int(i.xy[1]) + a.bbox[3])
             for i, a in zip(instances, abstracts)]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


# CURRENT MIRROR

def mirror_circuit(name, unit, ratio, cascode, dummies):
    rail, _ = _rail(unit.kind)
    circuit = Circuit(name)
    ports = ("d", "g", "c", "s", "b") if cascode else ("d", "g", "s", "b")
    body = circuit.add(Subckt(f"{name}_unit", ports))
    body.add("m", ("x" if cascode else "d", "g", "s", "b"), unit.kind, **unit.sizes)
    if cascode:
        body.add("c", ("d", "c", "x", "b"), cascode.kind, **cascode.sizes)
    dummy = circuit.add(Subckt(f"{name}_dummy", ("b",)))
    dummy.add("m", ("b",) * 4, unit.kind, **unit.sizes)
    if cascode:
        dummy.add("c", ("b",) * 4, cascode.kind, **cascode.sizes)
    top = Subckt(name, ("IN", "OUT", "VCASC", rail) if cascode else ("IN", "OUT", rail))
    counters = {"a": 0, "b": 0, "d": 0}
    for label in mirror_rows(ratio, dummies):
        index = counters[label]
        counters[label] += 1
        if label == "d":
            top.add(f"dum{index}", (rail,), dummy.name)
        else:
            drain = "IN" if label == "a" else "OUT"
            top.add(f"{'in' if label == 'a' else 'out'}{index}", (drain, "IN", *(("VCASC",) if cascode else ()), rail, rail), body.name)
    circuit.add(top)
    circuit.top = name
    return circuit


def mirror_rows(ratio, dummies):
    """Row labels from the bottom: a input units, b output units, d dummies at both ends."""
    return ["d"] * dummies + interdigitate({"a": ratio[0], "b": ratio[1]}) + ["d"] * dummies


# A diffusion lies at most about half a block from the nearest tap bar, so a block 1.2 times TAP_REACH tall keeps it
# well within reach.
BLOCK_HEIGHT = 1.2   # of mirror rows between tap bars, in TAP_REACH


def current_mirror(kit, abstracts, name, unit, ratio=(20, 1), cascode=None, dummies=1):
    """An interdigitated mirror of ratio[0] input units to ratio[1] output units, one unit a row, in a guard ring.

    Each unit is a series stack of unit.stack devices on one diffusion, with its cascode device at the drain end.
    The gate of the stack is tied to the input drain, so the mirror takes its input current at IN."""
    if unit.stack < 1 or dummies < 0 or min(ratio) < 1:
        raise LayoutError(f"{name}: bad mirror arguments {unit}, {ratio}, dummies {dummies}")
    if cascode and cascode.w != unit.w:
        raise LayoutError(f"{name}: the cascode shares the unit's diffusion, so its width must be {unit.w}")
    rail, tap = _rail(unit.kind)
    circuit = mirror_circuit(name, unit, ratio, cascode, dummies)
    canvas = Canvas(kit, name)
    chain = [abstracts[unit.device]] * unit.stack + ([abstracts[cascode.device]] if cascode else [])
    pitch = max(a.height for a in chain) + kit.DEVICE_SPACE
    rows = mirror_rows(ratio, dummies)

    # PLACEMENT
    # Tap bars cut the rows into blocks, so every diffusion lies within the kit's latch-up reach of a tap.
    per_block = max(1, int(BLOCK_HEIGHT * kit.TAP_REACH / pitch))
    blocks = math.ceil(len(rows) / per_block)
    cuts = sorted({round(k * len(rows) / blocks) for k in range(1, blocks)})
    bar_pitch = kit.TAP_WIDTH + 2 * kit.RING_SPACE
    placed = []
    for row, label in enumerate(rows):
        base = row * pitch + sum(1 for cut in cuts if cut <= row) * bar_pitch
        x, y, previous, line = 0, base, None, []
        for position, device in enumerate(chain):
            if previous is None:
                x, y = -device.diff[0], base - device.diff[1]
            else:
                x += previous.sd_pitch + previous.diff[0] - device.diff[0]
                y += previous.diff[1] - device.diff[1]
            line.append(canvas.place(device, f"{label}{row}_{position}", x, y))
            previous = device
        placed.append((label, line))
    array = _bounds([i for _, line in placed for i in line], [a for _ in placed for a in chain])

    # TRACKS
    gate_x = array[0] - BUS_GAP
    buses = ["VCASC", "OUT", "IN"] if cascode else ["OUT", "IN"]
    bus_x = {net: array[2] + BUS_GAP + k * TRACK for k, net in enumerate(buses)}
    link_y = array[3] + BUS_GAP
    inner = (gate_x - BUS_GAP, array[1] - kit.RING_SPACE, bus_x["IN"] + BUS_GAP, link_y + BUS_GAP)
    ring_x = inner[0] - kit.TAP_WIDTH // 2 // 5 * 5

    plans, xs, ys = [], {gate_x, ring_x, *bus_x.values()}, {link_y}
    for label, line in placed:
        source, drain = _pin(line[0], "s"), _pin(line[-1], "d")
        gates = [_pin(i, "g") for i in line[:unit.stack]]
        strip = (gates[0][0], gates[0][1], gates[-1][2], gates[-1][3])
        if label == "d":
            block = (source[0], min(source[1], strip[1]), drain[2], max(source[3], strip[3]))
            canvas.rect(kit.TERMINAL_LAYER, block)
            sx, sy = _centre(source)
            plans.append(("rail", (sx, sy), (ring_x, sy)))
            xs.add(sx), ys.add(sy)
            continue
        canvas.rect(kit.TERMINAL_LAYER, strip)
        sx, sy = _centre(source)
        gx, gy = _centre(gates[0])
        dx, dy = _centre(drain)
        plans += [("rail", (sx, sy), (ring_x, sy)), ("gate", (gx, gy), (gate_x, gy)),
                  ("drain", (dx, dy), (bus_x["IN" if label == "a" else "OUT"], dy))]
        xs.update((sx, gx, dx)), ys.update((sy, gy, dy))
        if cascode:
            cx, cy = _centre(_pin(line[-1], "g"))
            plans.append(("cascode", (cx, cy), (bus_x["VCASC"], cy)))
            xs.add(cx), ys.add(cy)

    # ROUTES
    grid = canvas.grid(kit.METALS[1], kit.TERMINAL_LAYER, xs, ys)
    reach = {gate_x: [link_y], **{x: [] for x in bus_x.values()}}
    for kind, start, end in plans:
        canvas.route(grid, [start, end], [False, kind != "rail"])
        if kind != "rail":
            reach[end[0]].append(end[1])
    canvas.route(grid, [(gate_x, link_y), (bus_x["IN"], link_y)], [True, True])
    reach[bus_x["IN"]].append(link_y)
    for x, heights in reach.items():
        if len(heights) > 1:
            canvas.route(grid, [(x, min(heights)), (x, max(heights))], [False, False])

    # RING AND PORTS
    outer = guard_ring(canvas, inner, tap)
    for cut in cuts:
        below = _bounds(placed[cut - 1][1], chain)[3]
        above = _bounds(placed[cut][1], chain)[1]
        middle = (below + above) // 2 // 5 * 5
        half = kit.TAP_WIDTH // 2
        kit.tap_bar(canvas, (outer[0], middle - half, outer[2], middle + half), tap)
    for net, x in bus_x.items():
        half = kit.WIRE[kit.METALS[1]] // 2
        low = min(reach[x])
        canvas.pin(net, kit.METALS[1], (x - half, low - half, x + half, low + half))
    canvas.pin(rail, kit.TERMINAL_LAYER, (outer[0], outer[1], outer[0] + kit.TAP_WIDTH, outer[3]))
    facts = {"rows": rows, "tap_bars": len(cuts), "input_units": rows.count("a"), "output_units": rows.count("b"), "dummies": rows.count("d"),
             "stack": unit.stack, "outline": outer}
    return Cell(name, circuit, canvas, facts)


# COMMON-CENTROID PAIR

PAIR_ROWS = (("d", "a", "b", "b", "a", "d"), ("d", "b", "a", "a", "b", "d"))


def pair_circuit(name, unit):
    rail, _ = _rail(unit.kind)
    circuit = Circuit(name)
    top = Subckt(name, ("INP", "INN", "DA", "DB", "TAIL", rail))
    counters = {"a": 0, "b": 0, "d": 0}
    for row in PAIR_ROWS:
        for label in row:
            index = counters[label]
            counters[label] += 1
            nets = {"a": ("DA", "INP", "TAIL", rail), "b": ("DB", "INN", "TAIL", rail), "d": (rail,) * 4}[label]
            top.add(f"{label}{index}", nets, unit.kind, **unit.sizes)
    circuit.add(top)
    return circuit


def cc_pair(kit, abstracts, name, unit):
    """A differential pair in two rows, ABBA over BAAB with a dummy at each row end, inside a guard ring.

    A has gate INP and drain DA, B has gate INN and drain DB; both sources are TAIL."""
    if unit.stack != 1:
        raise LayoutError(f"{name}: pair devices are single")
    rail, tap = _rail(unit.kind)
    circuit = pair_circuit(name, unit)
    canvas = Canvas(kit, name)
    device = abstracts[unit.device]
    half = kit.WIRE[kit.METALS[1]] // 2
    source = device.pin("s")
    inside = (max(source[1], device.diff[1]), min(source[3], device.diff[3]))
    if inside[1] - inside[0] < 2 * TRACK + 2 * half:
        raise LayoutError(f"{name}: a {unit.w} um device is too narrow for three tracks across it")
    gate = device.pin("g")
    gate_tracks = (gate[3] + TRACK, gate[3] + 2 * TRACK)
    pitch_x = device.width + kit.DEVICE_SPACE
    pitch_y = gate_tracks[1] + half + kit.DEVICE_SPACE - device.bbox[1]

    # PLACEMENT
    placed = []
    for row, labels in enumerate(PAIR_ROWS):
        for column, label in enumerate(labels):
            instance = canvas.place(device, f"{label}{row}_{column}", column * pitch_x - device.bbox[0], row * pitch_y - device.bbox[1])
            placed.append((row, column, label, instance))
    array = _bounds([p[3] for p in placed], [device] * len(placed))

    # TRACKS
    middle = (inside[0] + inside[1]) // 2 // 5 * 5
    rows = {row: row * pitch_y - device.bbox[1] for row in range(len(PAIR_ROWS))}
    tracks = {}
    for row, y in rows.items():
        tracks[(row, "TAIL")] = y + middle
        tracks[(row, "DA")] = y + middle - TRACK
        tracks[(row, "DB")] = y + middle + TRACK
        tracks[(row, "INP")] = y + gate_tracks[0]
        tracks[(row, "INN")] = y + gate_tracks[1]
    left = {"INP": array[0] - BUS_GAP - TRACK, "INN": array[0] - BUS_GAP}
    right = {"TAIL": array[2] + BUS_GAP, "DA": array[2] + BUS_GAP + TRACK, "DB": array[2] + BUS_GAP + 2 * TRACK}
    bus = {**left, **right}
    top = max(array[3], max(tracks.values()) + half)
    inner = (left["INP"] - BUS_GAP, array[1] - kit.RING_SPACE, right["DB"] + BUS_GAP, top + kit.RING_SPACE)
    ring_y = inner[1] - kit.TAP_WIDTH // 2 // 5 * 5

    xs, ys, jobs = set(bus.values()), set(tracks.values()) | {ring_y}, []
    taps = {key: [bus[key[1]]] for key in tracks}
    for row, column, label, instance in placed:
        s, d, g = (_pin(instance, t) for t in "sdg")
        if label == "d":
            canvas.rect(kit.TERMINAL_LAYER, (s[0], min(s[1], g[1]), d[2], max(s[3], g[3])))
            if row == 0:
                x, y = _centre(s)
                jobs.append(("wire", [(x, y), (x, ring_y)], [False, False]))
                xs.add(x), ys.add(y)
            continue
        drain = "DA" if label == "a" else "DB"
        gate_net = "INP" if label == "a" else "INN"
        for box, net in ((s, "TAIL"), (d, drain)):
            x = _centre(box)[0]
            jobs.append(("via", (x, tracks[(row, net)])))
            taps[(row, net)].append(x)
            xs.add(x)
        x, y = _centre(g)
        jobs.append(("wire", [(x, y), (x, tracks[(row, gate_net)])], [False, True]))
        taps[(row, gate_net)].append(x)
        xs.add(x), ys.add(y)
    for column in (0, len(PAIR_ROWS[0]) - 1):
        low = next(p[3] for p in placed if p[0] == 0 and p[1] == column)
        high = next(p[3] for p in placed if p[0] == 1 and p[1] == column)
        lx, ly = _centre(_pin(low, "s"))
        hy = _centre(_pin(high, "s"))[1]
        jobs.append(("wire", [(lx, ly), (lx, hy)], [False, False]))
        ys.add(hy)

    # ROUTES
    grid = canvas.grid(kit.TERMINAL_LAYER, kit.METALS[1], xs, ys)
    for job in jobs:
        if job[0] == "via":
            canvas.route(grid, [job[1], job[1]], [True, False])
        else:
            canvas.route(grid, job[1], job[2])
    for (row, net), y in tracks.items():
        ends = taps[(row, net)]
        canvas.route(grid, [(min(ends), y), (max(ends), y)], [False, False])
        canvas.route(grid, [(bus[net], y), (bus[net], y)], [True, False])
    for net, x in bus.items():
        heights = [y for (row, name), y in tracks.items() if name == net]
        canvas.route(grid, [(x, min(heights)), (x, max(heights))], [False, False])

    # RING AND PORTS
    outer = guard_ring(canvas, inner, tap)
    wire = kit.WIRE[kit.TERMINAL_LAYER] // 2
    for net, x in bus.items():
        y = min(y for (row, name), y in tracks.items() if name == net)
        canvas.pin(net, kit.TERMINAL_LAYER, (x - wire, y - wire, x + wire, y + wire))
    canvas.pin(rail, kit.TERMINAL_LAYER, (outer[0], outer[1], outer[2], outer[1] + kit.TAP_WIDTH))
    facts = {"rows": PAIR_ROWS, "outline": outer}
    return Cell(name, circuit, canvas, facts)


# RING TEST CELL

def ring_circuit(name, unit):
    rail, _ = _rail(unit.kind)
    circuit = Circuit(name)
    top = circuit.add(Subckt(name, ("D", "G", rail)))
    top.add("m", ("D", "G", rail, rail), unit.kind, **unit.sizes)
    return circuit


def ring_cell(kit, abstracts, name, inner, unit):
    """One device in the middle of a guard ring, its source and body on the ring's net, drain and gate at ports D and G."""
    if unit.stack != 1:
        raise LayoutError(f"{name}: the ring's device is single")
    rail, tap = _rail(unit.kind)
    circuit = ring_circuit(name, unit)
    canvas = Canvas(kit, name)
    device = abstracts[unit.device]
    if device.width > inner[2] - inner[0] - 2 * kit.RING_SPACE or device.height > inner[3] - inner[1] - 2 * kit.RING_SPACE:
        raise LayoutError(f"{name}: {unit.w}/{unit.l} does not fit inside {inner}")
    x = ((inner[0] + inner[2]) // 2 - (device.bbox[0] + device.bbox[2]) // 2) // kit.PLACEMENT_PITCH * kit.PLACEMENT_PITCH
    y = ((inner[1] + inner[3]) // 2 - (device.bbox[1] + device.bbox[3]) // 2) // kit.PLACEMENT_PITCH * kit.PLACEMENT_PITCH
    instance = canvas.place(device, "m0", x, y)

    # SOURCE TO RING
    outer = guard_ring(canvas, inner, tap)
    ring_x = inner[0] - kit.TAP_WIDTH // 2 // 5 * 5
    sx, sy = _centre(_pin(instance, "s"))
    grid = canvas.grid(kit.METALS[1], kit.TERMINAL_LAYER, {sx, ring_x}, {sy})
    canvas.route(grid, [(sx, sy), (ring_x, sy)], [False, False])

    # PORTS
    canvas.pin("D", kit.TERMINAL_LAYER, _pin(instance, "d"))
    canvas.pin("G", kit.TERMINAL_LAYER, _pin(instance, "g"))
    canvas.pin(rail, kit.TERMINAL_LAYER, (outer[0], outer[1], outer[0] + kit.TAP_WIDTH, outer[3]))
    return Cell(name, circuit, canvas, {"outline": outer})
