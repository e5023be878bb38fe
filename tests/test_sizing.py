import math

import pytest

from conftest import run_bench
from fieldsense import cells, sizing, tech, topology


def test_single_device_sigma_by_hand(kit):
    w, l, current = 2.0, 10.0, 50e-9
    gm_id = sizing.gm_over_id(kit, "nhv", current, w, l)
    expected = gm_id * kit.AVT["nhv"] / math.sqrt(w * l) * math.sqrt(1 + 1 / 20)
    assert sizing.ratio_sigma(kit, "nhv", current, w, l, 1, 20) == pytest.approx(expected, rel=1e-3)


def test_stack_weights_add_up_and_grow_to_the_drain(kit):
    weights = sizing.stack_weights(kit, "nhv", 50e-9, 1, 10, 12)
    assert sum(weights) == pytest.approx(sizing.gm_over_id(kit, "nhv", 50e-9, 1, 120), rel=1e-3)
    assert all(lower < upper for lower, upper in zip(weights, weights[1:]))
    assert sum(weights) ** 2 / sum(weight ** 2 for weight in weights) < 12


def test_gm_id_falls_with_length(kit):
    short, long = (sizing.gm_over_id(kit, "nhv", 50e-9, 5, length) for length in (20, 100))
    assert long < short < 1 / (kit.SLOPE_FACTOR["nhv"] * sizing.THERMAL_VOLTAGE)


def kit_cells(kit, *subckts):
    circuit = topology.Circuit(subckts[-1].name)
    for subckt in subckts:
        circuit.add(subckt)
    return topology.kit_netlist(circuit, kit, "cells").splitlines()


def test_gm_id_against_ngspice(kit, tmp_path):
    """One operating point of each kind: a diode-connected 5/20 device at 50 nA."""
    diodes = []
    for kind in ("nhv", "phv"):
        diode = topology.Subckt(f"diode_{kind}", ("d", "rail"))
        diode.add("m", ("d", "d", "rail", "rail"), kind, w=5, l=20)
        diodes.append(diode)
    figures = run_bench("gm_id", [*kit.spice_models("tt"), *kit_cells(kit, *diodes)], tmp_path, ("gmid_nhv", "gmid_phv"))
    for kind in ("nhv", "phv"):
        assert sizing.gm_over_id(kit, kind, 50e-9, 5, 20) == pytest.approx(figures[f"gmid_{kind}"], rel=0.15)


def test_stack_weights_against_ngspice(kit, tmp_path):
    """The mirror unit's stack at 50 nA, its source-end, drain-end and middle gates brought out apart."""
    unit = cells.units(kit)["mirror"]
    probe = topology.Subckt("probe", ("d", "gs", "gm", "gd", "s", "b"))
    nodes = ["s"] + [f"n{k}" for k in range(1, unit.stack)] + ["d"]
    for k in range(unit.stack):
        gate = "gd" if k == unit.stack - 1 else "gs" if k == 0 else "gm"
        probe.add(f"m{k}", (nodes[k + 1], gate, nodes[k], "b"), "nhv", w=unit.w, l=unit.l)
    figures = run_bench("stack_weights", [*kit.spice_models("tt"), *kit_cells(kit, probe)], tmp_path,
                        ("weight_source", "weight_drain", "weight_all"))
    weights = sizing.stack_weights(kit, "nhv", 50e-9, unit.w, unit.l, unit.stack)
    if unit.stack > 1:
        assert weights[0] == pytest.approx(figures["weight_source"], rel=0.3)
    assert weights[-1] == pytest.approx(figures["weight_drain"], rel=0.3)
    assert sum(weights) == pytest.approx(figures["weight_all"], rel=0.15)


def test_least_area_that_meets_the_target(kit):
    stack = 14
    chosen = sizing.least_area_unit(kit, "nhv", 50e-9, 20, 0.004, stack)
    assert chosen.sigma <= 0.004 and chosen.unit.stack == stack
    for w in sizing.WIDTHS:
        for l in sizing.lengths(kit):
            if w * l * stack < chosen.area:
                assert sizing.ratio_sigma(kit, "nhv", 50e-9, w, l, stack, 20) > 0.004, (w, l)


def test_fewest_devices_come_before_area(kit):
    chosen = sizing.mirror_unit(kit, "nhv", 50e-9, 20, 0.004)
    assert chosen.sigma <= 0.004 and chosen.unit.stacked
    assert chosen == sizing.least_area_unit(kit, "nhv", 50e-9, 20, 0.004, chosen.unit.stack)
    with pytest.raises(sizing.Unreached):
        sizing.least_area_unit(kit, "nhv", 50e-9, 20, 0.004, chosen.unit.stack - 1)
    deeper = sizing.least_area_unit(kit, "nhv", 50e-9, 20, 0.004, chosen.unit.stack + 1)
    assert deeper.area < chosen.area


def test_units_of_the_two_kits():
    sky130, sg13g2 = (cells.units(tech.load(name))["mirror"] for name in ("sky130", "sg13g2"))
    assert sky130.stack < sg13g2.stack
    assert sky130.l <= 20 and sg13g2.l <= 10


@pytest.mark.parametrize("scale, same", [(1.0001, True), (0.9999, False)])
def test_target_just_either_side_of_a_unit(kit, scale, same):
    chosen = sizing.least_area_unit(kit, "nhv", 50e-9, 20, 0.004, 14)
    again = sizing.least_area_unit(kit, "nhv", 50e-9, 20, chosen.sigma * scale, 14)
    assert (again.unit == chosen.unit) == same
    assert again.sigma <= chosen.sigma * scale


@pytest.mark.parametrize("scale, same", [(1.0001, True), (0.9999, False)])
def test_target_just_either_side_of_the_fewest(kit, scale, same):
    chosen = sizing.mirror_unit(kit, "nhv", 50e-9, 20, 0.004)
    again = sizing.mirror_unit(kit, "nhv", 50e-9, 20, chosen.sigma * scale)
    assert (again.unit == chosen.unit) == same
    assert again.sigma <= chosen.sigma * scale and again.unit.stack >= chosen.unit.stack


def test_unreachable_and_bad_targets_fail(kit):
    with pytest.raises(sizing.Unreached, match="reaches"):
        sizing.least_area_unit(kit, "nhv", 50e-9, 20, 1e-5, 1)
    with pytest.raises(sizing.Unreached, match="up to 16 devices"):
        sizing.mirror_unit(kit, "nhv", 50e-9, 20, 1e-5)
    for target, stack in ((0, 6), (0.004, 0)):
        with pytest.raises(ValueError):
            sizing.least_area_unit(kit, "nhv", 50e-9, 20, target, stack)
    with pytest.raises(ValueError):
        sizing.mirror_unit(kit, "nhv", 50e-9, 20, -0.004)
    with pytest.raises(ValueError):
        sizing.gm_over_id(kit, "nhv", 0, 1, 1)
