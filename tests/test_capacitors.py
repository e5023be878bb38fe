import json
import math
import types

import klayout.db as db
import pytest

from cases import mim
from conftest import built, run_bench
from fieldsense import abstract, capacitors, cells, sizing, tech, topology
from fieldsense.layout import LayoutError

SKY130 = tech.load("sky130")

# Plate metals of each kit: the metal above the MIM and the MIM's lower metal, by name and GDS layer
PLATES = {"sky130": (("metal4", (71, 20)), ("metal3", (70, 20))),
          "sg13g2": (("TopMetal1", (126, 0)), ("Metal5", (67, 0)))}

# Label layers of the two plate metals, and the cuts that join them outside a MIM
LABELS = {"sky130": ((71, 5), (70, 5)), "sg13g2": ((126, 25), (67, 25))}
TIES = {"sky130": (70, 44), "sg13g2": (125, 0)}

# Hand figures of one 10 x 10 um unit at tt: sky130 2 fF/um2 on 10.15 um sides, sg13g2 1.5 fF/um2 and 40 aF/um
UNIT_FF = {"sky130": 2.0 * 10.15 ** 2, "sg13g2": 1.5 * 100 + 0.04 * 40}
CP_SHAPES = {"sky130": (15, 15), "sg13g2": (17, 17)}


def fake_kit(area=1.0, perimeter=0.0, grow=0.0):
    return types.SimpleNamespace(CMIM_AREA=area, CMIM_PERIMETER=perimeter, CMIM_GROW=grow)


# UNIT CAPACITANCE

def test_unit_capacitance_by_hand(kit):
    assert sizing.unit_capacitance(kit, 10, 10) * 1e15 == pytest.approx(UNIT_FF[kit.NAME], rel=1e-9)


def test_unit_capacitance_against_ngspice(kit, tmp_path):
    """One 10 x 10 um unit of the kit's model at tt, from its current at 1 MHz."""
    dut = topology.Subckt("dut", ("top", "bottom"))
    dut.add("c", ("top", "bottom"), "cmim", w=10, l=10)
    circuit = topology.Circuit("dut")
    circuit.add(dut)
    header = [*kit.cap_models("tt"), *topology.kit_netlist(circuit, kit, "dut").splitlines()]
    simulated = run_bench("cap_value", header, tmp_path, ("c_dut",))["c_dut"]
    assert sizing.unit_capacitance(kit, 10, 10) == pytest.approx(simulated, rel=0.02)


def test_perimeter_and_grown_sides_count():
    assert sizing.unit_capacitance(fake_kit(perimeter=0.5), 2, 3) == pytest.approx(6 + 5)
    assert sizing.unit_capacitance(fake_kit(grow=1.0), 2, 3) == pytest.approx(12)


@pytest.mark.parametrize("w, l", [(0, 10), (10, -1), (math.nan, 10), (10, math.inf)])
def test_bad_unit_sizes_fail(kit, w, l):
    with pytest.raises(ValueError):
        sizing.unit_capacitance(kit, w, l)


def test_kit_without_a_mim_model_fails():
    with pytest.raises(AttributeError):
        sizing.unit_capacitance(types.SimpleNamespace(CMIM_AREA=1.0), 10, 10)


# ARRAY FOR A TARGET

def test_array_for_cp(kit):
    shape = sizing.cap_array(kit, cells.CAP_TARGET, cells.CAP_W, cells.CAP_L)
    assert (shape.rows, shape.columns) == CP_SHAPES[kit.NAME]
    assert shape.total == pytest.approx(cells.CAP_TARGET, rel=0.04)


@pytest.mark.parametrize("target, shape", [(0.4, (1, 1)), (1.4, (1, 1)), (1.6, (1, 2)), (226, (15, 15)), (239, (15, 16)),
                                           (232.5, (15, 15)), (232.5001, (15, 16)), (241, (15, 16))])
def test_nearest_shape_is_taken_and_a_tie_goes_to_the_smaller(target, shape):
    chosen = sizing.cap_array(fake_kit(), target, 1, 1)
    assert (chosen.rows, chosen.columns) == shape


def test_columns_equal_rows_or_one_more():
    for target in range(1, 400):
        chosen = sizing.cap_array(fake_kit(), target, 1, 1)
        assert chosen.columns - chosen.rows in (0, 1)
        assert abs(chosen.total - target) <= (chosen.rows + 1) / 2


@pytest.mark.parametrize("target", [0, -45e-12, math.nan, math.inf])
def test_bad_targets_fail(kit, target):
    with pytest.raises(ValueError):
        sizing.cap_array(kit, target, 10, 10)


def test_missing_target_fails(kit):
    with pytest.raises(TypeError):
        sizing.cap_array(kit, None, 10, 10)


def test_unit_brings_the_test_cell_to_cp(kit):
    unit = cells.units(kit)["cap"]
    assert unit.w == unit.l
    total = sizing.unit_capacitance(kit, unit.w, unit.l) * math.prod(cells.cap_shape())
    assert total == pytest.approx(cells.CAP_TARGET, rel=0.005)


@pytest.mark.parametrize("target, side", [(9.0, 3.0), (9.3, 3.05), (9.151, 3.0), (9.152, 3.05), (0.0025, 0.05)])
def test_unit_side_is_the_nearest_on_the_grid(target, side):
    # A square of side s holds s * s on the fake kit, so 9.15125 lies midway between 3.0 um (9.0) and 3.05 um (9.3025).
    assert sizing.cap_unit(fake_kit(), target) == pytest.approx(side)


@pytest.mark.parametrize("target", [0, -1e-15, math.nan, math.inf])
def test_unit_side_refuses_a_bad_target(kit, target):
    with pytest.raises(ValueError):
        sizing.cap_unit(kit, target)


def test_test_cell_is_the_smaller_array():
    assert cells.cap_shape() == tuple(min(shape) for shape in zip(*CP_SHAPES.values()))


# GENERATOR ARGUMENTS

@pytest.mark.parametrize("w, l, good", [(2.0, 30.0, True), (1.99, 10.0, False), (10.0, 30.01, False)])
def test_sky130_unit_range(w, l, good):
    if good:
        assert SKY130.ARGUMENTS["cmim"]("cmim", w, l).startswith(f"w {w:g} l {l:g} ")
    else:
        with pytest.raises(ValueError, match="outside"):
            SKY130.ARGUMENTS["cmim"]("cmim", w, l)


@pytest.mark.parametrize("w, l, good", [(1.14, 75.0, True), (1.13, 10.0, False), (10.0, 75.01, False)])
def test_sg13g2_unit_range(w, l, good):
    parameters = tech.load("sg13g2").DRAWN["cmim"][0]
    if good:
        assert parameters("cmim", w, l) == {"w": f"{w:g}u", "l": f"{l:g}u"}
    else:
        with pytest.raises(ValueError, match="outside"):
            parameters("cmim", w, l)


def test_unknown_capacitor_corner_fails():
    with pytest.raises(ValueError, match="corner"):
        tech.load("sg13g2").cap_models("ss")


# UNIT ABSTRACT

def test_terminals_of_a_drawn_unit(tmp_path):
    unit = abstract.read_cmim(SKY130, mim.unit(tmp_path / "cap.gds"), "cap")
    assert unit.pins == {"top": ("metal4", (400, 400, 4000, 4000)), "bottom": ("metal3", (0, 0, 6000, 4400)),
                         "riser": ("metal4", (5400, 100, 5900, 4300))}
    assert abstract.read(SKY130, "cmim", tmp_path / "cap.gds", "cap") == unit


def test_unit_without_a_riser_has_none(tmp_path):
    assert "riser" not in abstract.read_cmim(SKY130, mim.unit(tmp_path / "cap.gds", riser=False), "cap").pins


@pytest.mark.parametrize("flaw, message", [({"contacts": False}, "top plate has 0"), ({"top_pieces": 2}, "top plate has 2"),
                                           ({"second_cap": True}, "2 MIM regions")])
def test_flawed_units_fail(tmp_path, flaw, message):
    with pytest.raises(abstract.AbstractError, match=message):
        abstract.read_cmim(SKY130, mim.unit(tmp_path / "cap.gds", **flaw), "cap")


def test_missing_or_garbled_unit_fails(tmp_path):
    with pytest.raises(abstract.AbstractError, match="missing"):
        abstract.read_cmim(SKY130, tmp_path / "none.gds", "cap")
    (tmp_path / "bad.gds").write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    with pytest.raises(abstract.AbstractError, match="cannot be read"):
        abstract.read_cmim(SKY130, tmp_path / "bad.gds", "cap")


def built_unit(kit):
    unit = cells.units(kit)["cap"]
    name = kit.device_cell(*unit.device)
    return abstract.read(kit, "cmim", built(kit, "devices", f"{name}.gds"), name)


def test_generated_units_read_back(kit):
    device = built_unit(kit)
    top, bottom = device.pin("top"), device.pin("bottom")
    assert bottom[0] <= top[0] and bottom[1] <= top[1] and top[2] <= bottom[2] and top[3] <= bottom[3]
    unit = cells.units(kit)["cap"]
    assert abs((top[2] - top[0]) - unit.w * 1000) <= 500 and abs((top[3] - top[1]) - unit.l * 1000) <= 500
    assert ("riser" in device.pins) == (kit.CAP_TIE is None)
    assert (device.pins["top"][0], device.pins["bottom"][0]) == tuple(name for name, _ in PLATES[kit.NAME])
    assert (kit.CMIM_LAYERS["top"], kit.CMIM_LAYERS["bottom"]) == tuple(layer for _, layer in PLATES[kit.NAME])


# LAYOUT ARGUMENTS

def test_labels_ring_the_active_units():
    labels = capacitors.array_labels(2, 3)
    assert ["".join(line) for line in labels] == ["ddddd", "daaad", "daaad", "ddddd"]
    with pytest.raises(LayoutError):
        capacitors.array_labels(0, 3)


def test_circuit_ties_dummies_to_bot():
    unit = topology.Unit("cmim", 10, 10, name="cap")
    circuit = capacitors.cap_circuit("c", unit, 2, 2)
    elements = circuit.subckts["c"].elements
    assert circuit.subckts["c"].ports == ("TOP", "BOT")
    assert sum(1 for element in elements if element.nets == ("TOP", "BOT")) == 4
    assert sum(1 for element in elements if element.nets == ("BOT", "BOT")) == 12
    assert {element.master for element in elements} == {"cmim"}


def test_one_active_row_is_refused():
    with pytest.raises(LayoutError, match="too few"):
        capacitors.cap_array(SKY130, {}, "c", topology.Unit("cmim", 10, 10), 1, 4)


def test_unit_without_riser_in_a_kit_without_tie_is_refused():
    unit = topology.Unit("cmim", 10, 10)
    device = abstract.Abstract("fs_cmim", (0, 0, 11000, 11000), {"top": ("metal4", (500, 500, 10500, 10500)),
                                                                  "bottom": ("metal3", (0, 0, 11000, 11000))})
    with pytest.raises(LayoutError, match="draws no tie"):
        capacitors.cap_array(SKY130, {unit.device: device}, "c", unit, 2, 2)


# BUILT CELL

def read_back(kit):
    """Nets of each placed unit's top metal, MIM and bottom metal, by the unit's place in the array."""
    device = built_unit(kit)
    path = built(kit, "gds", "cap_array.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("cap_array")
    placed = [instance.trans for instance in top.each_inst() if instance.cell.name == device.cell]
    assert len(placed) == sum(1 for _ in top.each_inst()), f"{path} places other cells than {device.cell}"
    top.flatten(True)

    # CONNECTIVITY
    # A cut over a MIM joins the top metal to the MIM; a cut outside one joins the two plate metals.
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    roles = {role: extractor.make_layer(layout.layer(*kit.CMIM_LAYERS[role]), role) for role in ("cap", "top", "bottom", "cut")}
    contacts = roles["cut"] & roles["cap"]
    ties = extractor.make_layer(layout.layer(*TIES[kit.NAME]), "ties") - roles["cap"]
    extractor.register(contacts, "contacts")
    extractor.register(ties, "tie_cuts")
    for layer in (roles["cap"], roles["top"], roles["bottom"], contacts, ties):
        extractor.connect(layer)
    extractor.connect(roles["top"], contacts)
    extractor.connect(contacts, roles["cap"])
    extractor.connect(roles["top"], ties)
    extractor.connect(ties, roles["bottom"])
    for metal, label in zip(("top", "bottom"), LABELS[kit.NAME]):
        text = extractor.make_text_layer(layout.layer(*label), f"{metal}_labels")
        extractor.connect(roles[metal], text)
    extractor.extract_netlist()

    # PROBES
    def net(layer, trans, box):
        found = extractor.probe_net(roles[layer], (trans * db.Box(*box)).center())
        return found.name if found else None

    xs = sorted({trans.disp.x for trans in placed})
    ys = sorted({trans.disp.y for trans in placed})
    cap = db.Box(*device.pin("top"))
    nets = {}
    for trans in placed:
        place = (ys.index(trans.disp.y), xs.index(trans.disp.x))
        assert place not in nets, f"two units at {place}"
        nets[place] = (net("top", trans, device.pin("top")), net("cap", trans, (cap.left, cap.bottom, cap.right, cap.top)),
                       net("bottom", trans, device.pin("bottom")))
    return nets, (len(ys), len(xs)), extractor, roles


@pytest.fixture(scope="module", params=sorted(tech.KITS))
def readback(request):
    kit = tech.load(request.param)
    return kit, read_back(kit)


def test_every_plate_reaches_its_port(readback):
    kit, (nets, size, _, _) = readback
    rows, columns = cells.cap_shape()
    assert size == (rows + 2, columns + 2) and len(nets) == size[0] * size[1]
    for (row, column), found in nets.items():
        active = 0 < row <= rows and 0 < column <= columns
        assert found == (("TOP", "TOP", "BOT") if active else ("BOT", "BOT", "BOT")), (kit.NAME, row, column)


def test_counts_and_a_closed_dummy_ring(readback):
    kit, (nets, (height, width), _, _) = readback
    rows, columns = cells.cap_shape()
    dummies = {place for place, found in nets.items() if found[0] == "BOT"}
    border = {(row, column) for row in range(height) for column in range(width)
              if row in (0, height - 1) or column in (0, width - 1)}
    assert dummies == border
    assert (len(nets) - len(dummies), len(dummies)) == (rows * columns, 2 * (rows + columns) + 4)


def test_plates_stay_on_their_metals(readback):
    kit, (_, _, extractor, roles) = readback
    netlist = extractor.netlist()
    circuit = netlist.circuit_by_name("cap_array") or next(netlist.each_circuit_top_down())
    named = {net.name: net for net in circuit.each_net() if net.name}
    assert set(named) == {"TOP", "BOT"}
    assert extractor.shapes_of_net(named["TOP"], roles["bottom"], True).is_empty()
    assert not extractor.shapes_of_net(named["TOP"], roles["top"], True).is_empty()
    assert (roles["cap"] - extractor.shapes_of_net(named["BOT"], roles["bottom"], True)).is_empty()


def test_netlist_and_facts_agree_with_the_shape(kit):
    rows, columns = cells.cap_shape()
    dummies = 2 * (rows + columns) + 4
    lines = [line.split() for line in built(kit, "netlists", "cap_array.spice").read_text().splitlines() if line.startswith("x")]
    unit = cells.units(kit)["cap"]
    size = (kit.DEVICES["cmim"].model, f"w={unit.w:g}{kit.SIZE_SUFFIX}", f"l={unit.l:g}{kit.SIZE_SUFFIX}")
    assert {tuple(words[3:]) for words in lines} == {size}
    assert sum(1 for words in lines if words[1:3] == ["TOP", "BOT"]) == rows * columns
    assert sum(1 for words in lines if words[1:3] == ["BOT", "BOT"]) == dummies
    facts = json.loads(built(kit, "facts", "cap_array.json").read_text())
    assert (facts["active"], facts["dummies"]) == (rows * columns, dummies)
