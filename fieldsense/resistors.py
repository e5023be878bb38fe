from .layout import Canvas, LayoutError
from .primitives import TRACK, Cell, _centre, _pin, guard_ring, interdigitate
from .topology import Circuit, Subckt

DUMMY = "dummy"
SIDES = ("bottom", "top")     # the plus head is at the bottom, the minus head at the top


# ORDER AND JOINS

def string_order(strings, dummies):
    """Row labels from the left: the units of strings {label: count} interleaved about one centroid, dummies at both ends."""
    if dummies < 1:
        raise LayoutError(f"a resistor array needs dummies at both ends, not {dummies}")
    if DUMMY in strings:
        raise LayoutError(f"'{DUMMY}' names the dummies, not a string")
    return [DUMMY] * dummies + interdigitate(strings) + [DUMMY] * dummies


def centroid_offsets(order):
    """Offset of each string's centroid from the middle of the row, in unit pitches."""
    middle = (len(order) - 1) / 2
    labels = sorted(set(order) - {DUMMY})
    return {label: sum(k for k, found in enumerate(order) if found == label) / order.count(label) - middle for label in labels}


def string_heads(order):
    """The nets of the (bottom, top) heads of each unit in the row.

    The units of a string are joined in row order, head to head, alternately at the top and the bottom. Its first
    unit's free head is port A and its last unit's free head is port B."""
    heads = [("VSS", "VSS") if label == DUMMY else None for label in order]
    for label in sorted(set(order) - {DUMMY}):
        columns = [k for k, found in enumerate(order) if found == label]
        for index, column in enumerate(columns):
            nets = {}
            if index > 0:
                nets[SIDES[index % 2]] = f"{label.lower()}_j{index}"
            if index < len(columns) - 1:
                nets[SIDES[(index + 1) % 2]] = f"{label.lower()}_j{index + 1}"
            free = [side for side in SIDES if side not in nets]
            if index == 0:
                nets[free.pop(0)] = f"{label}A"
            if index == len(columns) - 1:
                nets[free.pop(0)] = f"{label}B"
            heads[column] = (nets["bottom"], nets["top"])
    return heads


def left_edge(intervals):
    """Track of each closed interval (left, right) by the left-edge rule, so that no two on one track touch.

    Without vertical constraints this takes as many tracks as the most intervals over one point, which is the least."""
    if any(left > right for left, right in intervals):
        raise ValueError(f"an interval of {intervals} ends before it starts")
    ends, tracks = [], [None] * len(intervals)
    for index in sorted(range(len(intervals)), key=lambda k: intervals[k]):
        left, right = intervals[index]
        track = next((track for track, end in enumerate(ends) if end < left), len(ends))
        if track == len(ends):
            ends.append(right)
        ends[track] = right
        tracks[index] = track
    return tracks


# NETLIST

def array_circuit(name, unit, order):
    circuit = Circuit(name)
    strings = sorted(set(order) - {DUMMY})
    top = circuit.add(Subckt(name, (*(f"{label}{end}" for label in strings for end in "AB"), "VSS")))
    counters = {}
    for label, (bottom, upper) in zip(order, string_heads(order)):
        index = counters[label] = counters.get(label, -1) + 1
        element = f"d{index}" if label == DUMMY else f"{label.lower()}_{index}"
        top.add(element, (bottom, upper, "VSS"), unit.kind, **unit.sizes)
    return circuit


# LAYOUT

def _rows(pad, side, count, inner, outer):
    """Heights of count routing rows beside a head pad, from the body outwards.

    A row lies on the pad while its via's metal 1 fits on it (half size inner). Further rows keep one track pitch
    between via pads (half size outer), from each other and from the pad."""
    low, high = pad[1], pad[3]
    sign, start, height = (-1, high, high - low) if side == "bottom" else (1, low, high - low)
    rows, distance = [], inner
    while len(rows) < count and distance + inner <= height:
        rows.append(start + sign * distance)
        distance += TRACK
    distance = max(distance, height + TRACK - outer)
    while len(rows) < count:
        rows.append(start + sign * distance)
        distance += TRACK
    return rows


def resistor_array(kit, abstracts, name, unit, strings, dummies=1):
    """Series strings {label: count} of one unit resistor in one row, interleaved about one centroid, in a substrate ring.

    Dummies at both ends have both heads on VSS. String ports are labelled on metal 2 beyond the routing rows."""
    if unit.kind != "rpoly" or unit.stack != 1:
        raise LayoutError(f"{name}: the unit must be a single rpoly, not {unit}")
    order = string_order(strings, dummies)
    circuit = array_circuit(name, unit, order)
    heads = string_heads(order)
    canvas = Canvas(kit, name)
    device = abstracts[unit.device]
    pitch = round(unit.w * 1000) + kit.RPOLY_SPACE
    if pitch % kit.PLACEMENT_PITCH:
        raise LayoutError(f"{name}: a {pitch} nm unit pitch is off the placement grid")
    vertical, horizontal = kit.TERMINAL_LAYER, kit.METALS[1]
    stack = dict(kit.VIAS[(vertical, horizontal)])
    inner, outer = stack[vertical], max(stack.values())
    pads = {"bottom": device.pin("plus"), "top": device.pin("minus")}

    # JOINS AND TRACKS
    joins = {side: [] for side in SIDES}
    ports = {side: [] for side in SIDES}
    for side, position in zip(SIDES, (0, 1)):
        nets = {}
        for column, pair in enumerate(heads):
            nets.setdefault(pair[position], []).append(column)
        for net, found in nets.items():
            if net == "VSS":
                continue
            if len(found) == 2:
                joins[side].append((net, tuple(found)))
            elif len(found) == 1 and net in circuit.subckts[name].ports:
                ports[side].append((net, found[0]))
            else:
                raise LayoutError(f"{name}: net {net} has {len(found)} heads on the {side}")
    tracks = {side: left_edge([span for _, span in joins[side]]) for side in SIDES}
    counts = {side: max(tracks[side], default=-1) + 1 for side in SIDES}
    rows = {side: _rows(pads[side], side, counts[side] + (1 if ports[side] else 0), inner, outer) for side in SIDES}

    # PLACEMENT
    # Origins put the ring's lower left corner at (0, 0), so every track of the grids below is positive.
    margin = kit.TAP_WIDTH + kit.RING_SPACE
    lowest = min([device.bbox[1], *(row - outer for row in rows["bottom"])])
    highest = max([device.bbox[3], *(row + outer for row in rows["top"])])
    x0, y0 = margin - device.bbox[0], margin - lowest
    placed = [canvas.place(device, f"{label.lower()}_{column}", x0 + column * pitch, y0) for column, label in enumerate(order)]
    inner_box = (kit.TAP_WIDTH, kit.TAP_WIDTH, x0 + (len(order) - 1) * pitch + device.bbox[2] + kit.RING_SPACE,
                 y0 + highest + kit.RING_SPACE)
    rows = {side: [y0 + row for row in rows[side]] for side in SIDES}
    ring_x = (kit.TAP_WIDTH // 2 // 5 * 5, inner_box[2] + kit.TAP_WIDTH // 2 // 5 * 5)

    columns = [_centre(_pin(instance, "plus"))[0] for instance in placed]
    boxes = {"bottom": _pin(placed[0], "plus"), "top": _pin(placed[0], "minus")}
    centres = {side: _centre(box)[1] for side, box in boxes.items()}

    def on_pad(side, y):
        return boxes[side][1] <= y - inner and y + inner <= boxes[side][3]

    xs = set(columns) | set(ring_x)
    ys = set(centres.values()) | {y for side in SIDES for y in rows[side]}
    grid = canvas.grid(vertical, horizontal, xs, ys)
    straps = canvas.grid(horizontal, vertical, xs, ys)

    # ROUTES
    for side in SIDES:
        pad_y = centres[side]
        for (net, (left, right)), track in zip(joins[side], tracks[side]):
            y = rows[side][track]
            points, vias = [(columns[left], y), (columns[right], y)], [True, True]
            if not on_pad(side, y):
                points, vias = [(columns[left], pad_y), *points, (columns[right], pad_y)], [False, True, True, False]
            canvas.route(grid, points, vias)
        half = kit.WIRE[horizontal] // 2
        for net, column in ports[side]:
            x, y = columns[column], rows[side][-1]
            if on_pad(side, y):
                canvas.route(grid, [(x, y), (x, y)], [True, False])
            else:
                canvas.route(grid, [(x, pad_y), (x, y)], [False, True])
            canvas.pin(net, horizontal, (x - half, y - half, x + half, y + half))
        for column, label in enumerate(order):
            if label == DUMMY:
                ring = ring_x[0] if column < len(order) / 2 else ring_x[1]
                canvas.route(straps, [(columns[column], pad_y), (ring, pad_y)], [False, False])

    # RING AND PORTS
    outer_box = guard_ring(canvas, inner_box, "p")
    canvas.pin("VSS", kit.TERMINAL_LAYER, (outer_box[0], outer_box[1], outer_box[0] + kit.TAP_WIDTH, outer_box[3]))
    facts = {"order": order, "pitch": pitch, "tracks": counts, "offsets": centroid_offsets(order), "outline": outer_box}
    return Cell(name, circuit, canvas, facts)
