import klayout.db as db

from conftest import built, connect_metals
from fieldsense import abstract, cells, primitives

# Routing layers from the bottom, the metal of the device terminals and port labels, and the label layer.
# Diffusion is left out, because it would join each device's source and drain.
ROUTING = {
    "sky130": ([(67, 20), (67, 44), (68, 20), (68, 44), (69, 20)], (68, 20), (68, 5)),
    "sg13g2": ([(8, 0), (19, 0), (10, 0)], (8, 0), (8, 25)),
}

# label of a device by the nets of its gate, drain and source
ROLES = {("INP", "DA", "TAIL"): "a", ("INN", "DB", "TAIL"): "b", ("VDD", "VDD", "VDD"): "d"}


def placed_roles(kit, path, device):
    """Label of each placed device, rows from the bottom, from the port nets that its terminals reach."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("pair_cc")
    placed = [instance.trans for instance in top.each_inst() if instance.cell.name == device.cell]
    assert placed, f"{path} places no {device.cell}"
    assert layout.cell(device.cell).bbox() == db.Box(*device.bbox), f"{device.cell} of {path} differs from its abstract"
    top.flatten(True)

    # CONNECTIVITY
    routing, metal1, text = ROUTING[kit.NAME]
    extractor, layers = connect_metals(layout, top, routing, {text: metal1})

    # PROBES
    def net(trans, terminal):
        found = extractor.probe_net(layers[metal1], (trans * db.Box(*device.pin(terminal))).center())
        return found.name if found else None

    rows = {}
    for trans in placed:
        box = trans * db.Box(*device.bbox)
        rows.setdefault(box.bottom, []).append((box.left, trans))
    roles = []
    for bottom in sorted(rows):
        nets = [tuple(net(trans, terminal) for terminal in "gds") for _, trans in sorted(rows[bottom], key=lambda item: item[0])]
        roles.append(tuple(ROLES.get(found, found) for found in nets))
    return tuple(roles)


def test_built_pair_agrees_with_its_arguments(kit):
    unit = cells.units(kit)["pair"]
    cell = kit.device_cell(*unit.device)
    device = abstract.read_mos(kit, built(kit, "devices", f"{cell}.gds"), cell)
    order = [label for row in primitives.PAIR_ROWS for label in row]

    # LAYOUT
    path = built(kit, "gds", "pair_cc.gds")
    roles = placed_roles(kit, path, device)
    flat = [role for row in roles for role in row]
    assert (len(flat), flat.count("a") + flat.count("b"), flat.count("d")) == (12, 8, 4)
    assert roles == primitives.PAIR_ROWS

    # gate width and length of every device
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("pair_cc")
    region = {role: db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[role]))).merged() for role in ("diff", "poly")}
    gates = [gate.bbox() for gate in (region["diff"] & region["poly"]).each()]
    assert [(gate.height() / 1000, gate.width() / 1000) for gate in gates] == [(cells.PAIR_W, cells.PAIR_L)] * 12

    # NETLIST
    lines = [line.split() for line in built(kit, "netlists", "pair_cc.spice").read_text().splitlines() if line.startswith("x")]
    assert [words[0] for words in lines] == [f"x{label}{order[:k].count(label)}" for k, label in enumerate(order)]
    assert [ROLES.get((words[2], words[1], words[3])) for words in lines] == order
    assert {words[4] for words in lines} == {"VDD"}
    size = (kit.DEVICES["phv"].model, f"w={cells.PAIR_W:g}{kit.SIZE_SUFFIX}", f"l={cells.PAIR_L:g}{kit.SIZE_SUFFIX}")
    assert {tuple(words[5:]) for words in lines} == {size}
