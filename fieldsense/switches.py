from .layout import Canvas, LayoutError
from .primitives import Cell, _bounds, _centre, _pin, guard_ring
from .tech.common import check_range
from .topology import Circuit, Subckt

WELL_GAP = 1000      # nm from the substrate ring to the n-well of the PMOS ring


def check_size(kit, unit):
    """Refuse a switch device that is stacked or outside the kit's range of sizes."""
    if unit.stack != 1:
        raise LayoutError(f"switch {unit.name}: a switch device is single")
    try:
        check_range(kit, unit.kind, unit.w, unit.l)
    except ValueError as error:
        raise LayoutError(f"switch {unit.name}: {error}") from None


# TRANSMISSION GATE

def gate_circuit(name, nmos, pmos):
    circuit = Circuit(name)
    top = circuit.add(Subckt(name, ("A", "B", "EN", "ENB", "VDD", "VSS")))
    top.add("n", ("B", "EN", "A", "VSS"), nmos.kind, **nmos.sizes)
    top.add("p", ("B", "ENB", "A", "VDD"), pmos.kind, **pmos.sizes)
    return circuit


def transmission_gate(kit, abstracts, name, nmos, pmos):
    """An nhv and a phv device in parallel between A and B, gated by EN and ENB.

    The NMOS sits in a substrate ring on VSS and the PMOS above it in an n-tap ring on VDD. Sources join at A and
    drains at B, on metal 2 columns that cross both rings."""
    if (nmos.kind, pmos.kind) != ("nhv", "phv"):
        raise LayoutError(f"{name}: a transmission gate is an nhv and a phv, not {nmos.kind} and {pmos.kind}")
    for unit in (nmos, pmos):
        check_size(kit, unit)
    circuit = gate_circuit(name, nmos, pmos)
    canvas = Canvas(kit, name)
    lower, upper = abstracts[nmos.device], abstracts[pmos.device]
    margin = kit.TAP_WIDTH + kit.RING_SPACE

    # NMOS AND ITS RING
    n_device = canvas.place(lower, "n", margin - lower.bbox[0], margin - lower.bbox[1])
    n_box = _bounds([n_device], [lower])
    n_inner = (n_box[0] - kit.RING_SPACE, n_box[1] - kit.RING_SPACE, n_box[2] + kit.RING_SPACE, n_box[3] + kit.RING_SPACE)
    n_outer = guard_ring(canvas, n_inner, "p")

    # PMOS AND ITS RING
    # The PMOS source lies straight above the NMOS source, so A runs up one column.
    source_x = _centre(_pin(n_device, "s"))[0]
    ring_bottom = n_outer[3] + WELL_GAP + kit.NWELL_ENCLOSURE
    x = source_x - _centre(upper.pin("s"))[0]
    y = ring_bottom + margin - upper.bbox[1]
    p_device = canvas.place(upper, "p", x, y)
    p_box = _bounds([p_device], [upper])
    p_inner = (p_box[0] - kit.RING_SPACE, p_box[1] - kit.RING_SPACE, p_box[2] + kit.RING_SPACE, p_box[3] + kit.RING_SPACE)
    p_outer = guard_ring(canvas, p_inner, "n")

    # A AND B
    middle = (n_outer[3] + ring_bottom - kit.NWELL_ENCLOSURE) // 2 // 5 * 5
    columns = {}
    for net, terminal in (("A", "s"), ("B", "d")):
        (low_x, low_y), (high_x, high_y) = _centre(_pin(n_device, terminal)), _centre(_pin(p_device, terminal))
        columns[net] = [(low_x, low_y), (low_x, middle), (high_x, middle), (high_x, high_y)]
    xs = {x for points in columns.values() for x, _ in points}
    ys = {y for points in columns.values() for _, y in points}
    grid = canvas.grid(kit.METALS[1], kit.TERMINAL_LAYER, xs, ys)
    for net, points in columns.items():
        if points[1][0] == points[2][0]:
            canvas.route(grid, [points[0], points[3]], [True, True])
        else:
            canvas.route(grid, points, [True, True, True, True])

    # PORTS
    half = kit.WIRE[kit.METALS[1]] // 2
    for net, points in columns.items():
        x = points[2][0]
        canvas.pin(net, kit.METALS[1], (x - half, middle - half, x + half, middle + half))
    canvas.pin("EN", kit.TERMINAL_LAYER, _pin(n_device, "g"))
    canvas.pin("ENB", kit.TERMINAL_LAYER, _pin(p_device, "g"))
    canvas.pin("VSS", kit.TERMINAL_LAYER, (n_outer[0], n_outer[1], n_outer[0] + kit.TAP_WIDTH, n_outer[3]))
    canvas.pin("VDD", kit.TERMINAL_LAYER, (p_outer[0], p_outer[1], p_outer[0] + kit.TAP_WIDTH, p_outer[3]))

    well = kit.NWELL_ENCLOSURE
    outline = (min(n_outer[0], p_outer[0] - well), n_outer[1], max(n_outer[2], p_outer[2] + well), p_outer[3] + well)
    facts = {"outline": outline, "rings": {"VSS": n_outer, "VDD": p_outer}, "well_gap": WELL_GAP}
    return Cell(name, circuit, canvas, facts)

