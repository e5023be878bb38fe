import math

import pytest

from conftest import run_bench
from fieldsense import cells, sizing, tech, topology

# length (um) and hand resistance (ohm) of the 100 kOhm unit, worked out from each kit's model file
HAND = {
    "sky130": (139.63, 2000 * (139.63 - 0.0592) / (2.85 - 0.056) + 2 * 188.2 / (2.85 - 0.056 + 1.41)),
    "sg13g2": (196.645, 260 * 196.645 / (0.5 + 0.012) + 2 * 35 / 0.5),
}


def test_unit_by_hand(kit):
    chosen = sizing.resistor_unit(kit, 100e3, "res")
    length, resistance = HAND[kit.NAME]
    assert chosen.unit == topology.Unit("rpoly", kit.RPOLY_W, length, name="res")
    assert chosen.resistance == pytest.approx(resistance, rel=1e-9)
    assert sizing.resistance(kit, kit.RPOLY_W, length) == pytest.approx(resistance, rel=1e-9)
    assert abs(chosen.resistance - 100e3) <= kit.RPOLY_SHEET * kit.RPOLY_GRID / 2 / (kit.RPOLY_W + kit.RPOLY_DW)
    assert cells.units(kit)["res"] == chosen.unit


@pytest.mark.parametrize("part, steps", [(0.49, 0), (0.51, 1)])
def test_length_rounds_to_the_nearest_grid_step(kit, part, steps):
    base = 50.0
    target = sizing.resistance(kit, kit.RPOLY_W, base + part * kit.RPOLY_GRID)
    assert sizing.resistor_unit(kit, target).unit.l == pytest.approx(base + steps * kit.RPOLY_GRID, abs=1e-9)


@pytest.mark.parametrize("excess, fails", [(0.001, False), (-0.001, True)])
def test_length_just_either_side_of_the_least(kit, excess, fails):
    w = kit.RPOLY_W
    target = sizing.resistance(kit, w, kit.RPOLY_L_MIN) + excess * kit.RPOLY_SHEET / (w + kit.RPOLY_DW)
    if fails:
        with pytest.raises(ValueError, match="under the least length"):
            sizing.resistor_unit(kit, target)
    else:
        assert sizing.resistor_unit(kit, target).unit.l >= kit.RPOLY_L_MIN


def test_sizes_under_the_least_and_garbled_targets_fail(kit):
    with pytest.raises(ValueError, match="least size"):
        sizing.resistance(kit, kit.RPOLY_W_MIN - 0.001, 10.0)
    with pytest.raises(ValueError, match="least size"):
        sizing.resistance(kit, kit.RPOLY_W, kit.RPOLY_L_MIN - 0.001)
    for target in (0.0, -100e3, math.nan):
        with pytest.raises(ValueError):
            sizing.resistor_unit(kit, target)
    for target in (None, "100k"):
        with pytest.raises(TypeError):
            sizing.resistor_unit(kit, target)


def test_resistor_corners_are_named(kit):
    assert isinstance(kit.resistor_models("typ"), list)
    with pytest.raises(ValueError, match="no resistor corner 'nocorner'"):
        kit.resistor_models("nocorner")


def test_unit_against_ngspice(kit, tmp_path):
    """The 100 kOhm unit at tt, 27 C, through the kit netlist writer."""
    chosen = sizing.resistor_unit(kit, 100e3, "res")
    unit = topology.Subckt("unit", ("plus", "minus", "body"))
    unit.add("r", ("plus", "minus", "body"), "rpoly", w=chosen.unit.w, l=chosen.unit.l)
    circuit = topology.Circuit("unit")
    circuit.add(unit)
    header = [*kit.spice_models("tt"), *kit.resistor_models("typ"), *topology.kit_netlist(circuit, kit, "unit").splitlines()]
    figures = run_bench("res_unit", header, tmp_path, ("res_unit",))
    assert chosen.resistance == pytest.approx(figures["res_unit"], rel=0.02)
    assert figures["res_unit"] == pytest.approx(100e3, rel=0.02)
