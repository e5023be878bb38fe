import json

import klayout.db as db
import pytest

from cases import drawn
from conftest import ROOT, ROUTING, built, connect_metals
from fieldsense import abstract, cells, resistors, tech, topology
from fieldsense.layout import LayoutError

SKY130 = tech.load("sky130")


# ORDER AND JOINS

def test_order_holds_every_unit_between_the_dummies():
    order = resistors.string_order(cells.RES_STRINGS, 2)
    assert order[:2] == order[-2:] == [resistors.DUMMY] * 2
    assert {label: order.count(label) for label in cells.RES_STRINGS} == cells.RES_STRINGS
    for dummies, strings in ((0, cells.RES_STRINGS), (1, {"R1": 2, resistors.DUMMY: 1})):
        with pytest.raises(LayoutError):
            resistors.string_order(strings, dummies)


def test_centroids_are_as_near_as_the_counts_allow():
    """In a row of even length a string of n units can come no nearer than 0.5/n pitch if n is odd, and exactly if even."""
    offsets = resistors.centroid_offsets(resistors.string_order(cells.RES_STRINGS, cells.RES_DUMMIES))
    for label, count in cells.RES_STRINGS.items():
        assert abs(offsets[label]) <= (0.5 / count if count % 2 else 0) + 1e-9, label


@pytest.mark.parametrize("order, expected", [
    (["R1", "R1", "R2"], {"R1": -0.5, "R2": 1.0}),
    (["R2", "R1", "R1"], {"R1": 0.5, "R2": -1.0}),
    (["dummy", "R1", "R2", "R2", "R1", "dummy"], {"R1": 0.0, "R2": 0.0}),
])
def test_centroid_offsets_by_hand(order, expected):
    assert resistors.centroid_offsets(order) == pytest.approx(expected)


def test_heads_alternate_and_end_at_the_ports():
    order = ["dummy", "R1", "R2", "R1", "R1", "dummy"]
    assert resistors.string_heads(order) == [
        ("VSS", "VSS"), ("R1A", "r1_j1"), ("R2A", "R2B"), ("r1_j2", "r1_j1"), ("r1_j2", "R1B"), ("VSS", "VSS")]


@pytest.mark.parametrize("intervals, tracks", [
    ([(0, 2), (3, 5), (1, 4)], [0, 0, 1]),
    ([(1, 4), (3, 5), (0, 2)], [1, 0, 0]),
    ([(0, 2), (2, 4)], [0, 1]),
    ([(0, 2), (3, 4)], [0, 0]),
    ([], []),
])
def test_left_edge_by_hand(intervals, tracks):
    assert resistors.left_edge(intervals) == tracks


def test_left_edge_takes_the_density_and_refuses_a_reversed_interval():
    order = resistors.string_order(cells.RES_STRINGS, cells.RES_DUMMIES)
    heads = resistors.string_heads(order)
    for side, position in zip(resistors.SIDES, (0, 1)):
        columns = {}
        for column, pair in enumerate(heads):
            columns.setdefault(pair[position], []).append(column)
        intervals = [tuple(found) for net, found in columns.items() if len(found) == 2 and net != "VSS"]
        density = max(sum(1 for left, right in intervals if left <= column <= right) for column in range(len(order)))
        assert max(resistors.left_edge(intervals)) + 1 == density
    with pytest.raises(ValueError, match="ends before it starts"):
        resistors.left_edge([(0, 2), (5, 4)])


# ABSTRACT

def drawn_resistor(path, bodies=1, heads=2):
    """A 1 um wide body from 2 to 12 um, with contacted heads on metal 1 below and above it."""
    drawing = drawn.Drawing("res", moved={"resistor": (66, 13)})
    drawing.box("poly", 0, 0, 1000, 14000)
    for bottom, top in ((2000, 12000),) if bodies == 1 else ((2000, 6000), (8000, 12000)):
        drawing.box("resistor", 0, bottom, 1000, top)
    for y in (0, 12000)[:heads]:
        drawn.contact_column(drawing, 400, y, y + 2000)
    return drawing.write(path)


def test_resistor_terminals_of_a_drawn_device(tmp_path):
    device = abstract.read(SKY130, "rpoly", drawn_resistor(tmp_path / "res.gds"), "res")
    assert set(device.pins) == {"plus", "minus"}
    assert device.pin("plus")[3] <= 2000 and device.pin("minus")[1] >= 12000


@pytest.mark.parametrize("bodies, heads, message", [(2, 2, "2 resistor bodies"), (1, 1, "1 head metal")])
def test_resistor_with_a_wrong_body_or_head_fails(tmp_path, bodies, heads, message):
    with pytest.raises(abstract.AbstractError, match=message):
        abstract.read(SKY130, "rpoly", drawn_resistor(tmp_path / "res.gds", bodies, heads), "res")


def test_generated_resistor_reads_back(kit):
    unit = cells.units(kit)["res"]
    name = kit.device_cell(*unit.device)
    device = abstract.read(kit, "rpoly", built(kit, "devices", f"{name}.gds"), name)
    plus, minus = device.pin("plus"), device.pin("minus")
    assert minus[1] - plus[3] > unit.l * 1000 - 1000
    assert plus[0] + plus[2] == minus[0] + minus[2]


# LAYOUT

def read_back(kit):
    """(x, bottom net, top net) of each unit from the left, and the (w, l, bottom) of each body, from the built GDS."""
    unit = cells.units(kit)["res"]
    cell = kit.device_cell(*unit.device)
    device = abstract.read(kit, "rpoly", built(kit, "devices", f"{cell}.gds"), cell)
    layout = db.Layout()
    layout.read(str(built(kit, "gds", "res_ratio.gds")))
    top = layout.cell("res_ratio")
    placed = sorted((instance.trans for instance in top.each_inst() if instance.cell.name == cell), key=lambda trans: trans.disp.x)
    top.flatten(True)
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["resistor"]))).merged()
    sizes = sorted(((box.width(), box.height(), box.bottom, box.left) for box in (body.bbox() for body in bodies.each())),
                   key=lambda size: size[3])

    # CONNECTIVITY
    routing, labels = ROUTING[kit.NAME]
    extractor, layers = connect_metals(layout, top, routing, labels)
    metal1 = layers[routing[2] if kit.NAME == "sky130" else routing[0]]

    def net(trans, terminal):
        found = extractor.probe_net(metal1, (trans * db.Box(*device.pin(terminal))).center())
        return found.expanded_name() if found else None

    return [(trans.disp.x, net(trans, "plus"), net(trans, "minus")) for trans in placed], sizes


def test_layout_reaches_the_schematic_heads(kit):
    """Each port reaches only the head that ends its string, dummies reach VSS only, and joins pair the same heads."""
    units, _ = read_back(kit)
    elements = topology.parse((ROOT / "netlists" / "res_ratio.sp").read_text()).subckts["res_ratio"].elements
    assert len(units) == len(elements) == sum(cells.RES_STRINGS.values()) + 2 * cells.RES_DUMMIES
    ports = set(topology.parse((ROOT / "netlists" / "res_ratio.sp").read_text()).subckts["res_ratio"].ports)
    drawn_heads, schematic_heads = {}, {}
    for column, ((_, bottom, top), element) in enumerate(zip(units, elements)):
        for side, found, wanted in ((0, bottom, element.nets[0]), (1, top, element.nets[1])):
            assert found is not None, f"head {side} of x{element.name} is bare"
            drawn_heads.setdefault(found, set()).add((column, side))
            schematic_heads.setdefault(wanted, set()).add((column, side))
    for net in ports:
        assert drawn_heads.get(net) == schematic_heads[net], net
    assert sorted(map(sorted, drawn_heads.values())) == sorted(map(sorted, schematic_heads.values()))
    dummies = [column for column, element in enumerate(elements) if element.name.startswith("d")]
    assert dummies == [*range(cells.RES_DUMMIES), *range(len(elements) - cells.RES_DUMMIES, len(elements))]
    assert {units[column][1:] for column in dummies} == {("VSS", "VSS")}
    assert all(element.nets[2] == "VSS" for element in elements)


def test_units_stand_in_one_row_on_one_pitch(kit):
    units, sizes = read_back(kit)
    unit = cells.units(kit)["res"]
    facts = json.loads(built(kit, "facts", "res_ratio.json").read_text())
    pitch = round(unit.w * 1000) + kit.RPOLY_SPACE
    assert facts["pitch"] == pitch
    assert [size[:2] for size in sizes] == [(round(unit.w * 1000), round(unit.l * 1000))] * len(units)
    assert len({size[2] for size in sizes}) == 1
    assert [right[3] - left[3] for left, right in zip(sizes, sizes[1:])] == [pitch] * (len(units) - 1)
    assert [right[0] - left[0] for left, right in zip(units, units[1:])] == [pitch] * (len(units) - 1)


def test_strings_of_the_layout_share_one_centroid(kit):
    """Strings by the port that each unit's string reaches, centroids from the body positions."""
    units, sizes = read_back(kit)
    order = json.loads(built(kit, "facts", "res_ratio.json").read_text())["order"]
    elements = topology.parse((ROOT / "netlists" / "res_ratio.sp").read_text()).subckts["res_ratio"].elements
    labels = [resistors.DUMMY if element.name.startswith("d") else element.name.split("_")[0].upper() for element in elements]
    assert labels == order
    assert {label: labels.count(label) for label in cells.RES_STRINGS} == cells.RES_STRINGS
    pitch = sizes[1][3] - sizes[0][3]
    middle = (sizes[0][3] + sizes[-1][3]) / 2
    for label, count in cells.RES_STRINGS.items():
        centre = sum(size[3] for size, found in zip(sizes, labels) if found == label) / count
        assert abs(centre - middle) / pitch <= (0.5 / count if count % 2 else 0) + 1e-9, label


def test_kit_netlist_names_the_extracted_device(kit):
    unit = cells.units(kit)["res"]
    lines = [line.split() for line in built(kit, "netlists", "res_ratio.spice").read_text().splitlines() if line.startswith("x")]
    expected = {"sky130": ["sky130_fd_pr__res_xhigh_po_2p85", f"l={unit.l:g}"],
                "sg13g2": ["rppd", f"w={unit.w:g}u", f"l={unit.l:g}u"]}[kit.NAME]
    assert len(lines) == sum(cells.RES_STRINGS.values()) + 2 * cells.RES_DUMMIES
    assert all(words[4:] == expected and words[3] == "VSS" for words in lines)
