import dataclasses
import math
import types

import pytest

from fieldsense import sizing, tech
from fieldsense.channel import hand_analysis


def test_emitter_voltage_by_hand():
    """SPICE's Is(T) and beta(T) written out once for SKY130 at 1 uA and 125 C."""
    kit = tech.load("sky130")
    pnp = kit.PNP
    temp = 125.0
    ratio = (temp + 273.15) / (pnp["tnom"] + 273.15)
    vt = 8.617333e-5 * (temp + 273.15)
    saturation = pnp["is"] * ratio ** (pnp["xti"] / pnp["nf"]) * math.exp((ratio - 1) * pnp["eg"] / (pnp["nf"] * vt))
    collector = 1e-6 / (1 + 1 / (pnp["bf"] * ratio ** pnp["xtb"]))
    assert hand_analysis.emitter_voltage(kit, 1e-6, temp) == pytest.approx(
        pnp["nf"] * vt * math.log(collector / saturation), abs=1e-9)


def test_emitter_voltage_falls_with_temperature_and_rises_with_current(kit):
    cold, warm, hot = (hand_analysis.emitter_voltage(kit, 0.5e-6, t) for t in hand_analysis.TEMPERATURES)
    assert cold > warm > hot
    assert hand_analysis.emitter_voltage(kit, 1e-6, 27.0) - warm == pytest.approx(
        kit.PNP["nf"] * hand_analysis.thermal_voltage(27.0) * math.log(2), rel=1e-6)


@pytest.mark.parametrize("change", [{"is": 0.0}, {"is": -1e-18}, {"nf": float("nan")}])
def test_garbled_pnp_constants_fail(change):
    kit = types.SimpleNamespace(PNP={**tech.load("sky130").PNP, **change})
    with pytest.raises(ValueError):
        hand_analysis.emitter_voltage(kit, 1e-6, 27.0)


def test_missing_kit_constant_fails():
    kit = types.SimpleNamespace(NAME="nokit", PNP={key: value for key, value in tech.load("sky130").PNP.items() if key != "eg"})
    with pytest.raises(KeyError):
        hand_analysis.emitter_voltage(kit, 1e-6, 27.0)


def test_bandgap_gain_zeroes_the_drift_at_27_c(kit):
    core = hand_analysis.bandgap(kit, 1.2e6)
    low, high = (hand_analysis.bandgap(kit, 1.2e6, gain=core.gain * factor) for factor in (0.99, 1.01))
    assert low.vbg[125.0] < core.vbg[125.0] < high.vbg[125.0]

    # the drift at 27 C of the chosen gain, against a step of 1 %
    def drift(gain):
        values = [hand_analysis.emitter_voltage(kit, gain * hand_analysis.thermal_voltage(t) * math.log(8) / 1.2e6, t)
                  + gain * hand_analysis.thermal_voltage(t) * math.log(8) for t in (26.0, 28.0)]
        return (values[1] - values[0]) / 2
    assert abs(drift(core.gain)) < abs(drift(core.gain * 1.01)) / 100


@pytest.mark.parametrize("values", [{-40.0: 1.20, 27.0: 1.21, 125.0: 1.23}, {-40.0: 1.23, 27.0: 1.21, 125.0: 1.20}])
def test_box_takes_the_extremes_in_either_order(values):
    core = hand_analysis.Bandgap(10.0, values, {}, {})
    assert core.box == pytest.approx(0.03 / 1.21)


def test_slope_sigma_needs_rising_currents(kit):
    with pytest.raises(ValueError, match="rising"):
        hand_analysis.slope_sigma(kit, "phv", (70e-9, 10e-9), 5, 10, 2, 25)
    with pytest.raises(ValueError, match="rising"):
        hand_analysis.slope_sigma(kit, "phv", (10e-9, 10e-9), 5, 10, 2, 25)


def test_slope_sigma_of_a_single_device_by_hand(kit):
    """For one device the slope weighs each gm/Id by its current."""
    low, high, w, l = 10e-9, 70e-9, 5.0, 10.0
    weight = (high * sizing.gm_over_id(kit, "phv", high, w, l) - low * sizing.gm_over_id(kit, "phv", low, w, l)) / (high - low)
    expected = weight * kit.AVT["phv"] / math.sqrt(w * l) * math.sqrt(1 + 1 / 25)
    assert hand_analysis.slope_sigma(kit, "phv", (low, high), w, l, 1, 25) == pytest.approx(expected, rel=2e-3)


def bounded(kit, **change):
    arguments = {"kind": "phv", "current": 70e-9, "inputs": 25, "target": 0.0045, "gate_max": 1.3, "name": "charge",
                 "currents": (10e-9, 70e-9)}
    arguments.update(change)
    return hand_analysis.bounded_unit(kit, **arguments)


def test_bounded_unit_keeps_both_bounds(kit):
    found = bounded(kit)
    unit = found.unit
    assert found.sigma <= 0.0045
    assert hand_analysis.gate_voltage_cold(kit, "phv", 70e-9, unit.w, unit.l * unit.stack) <= 1.3


def test_gate_bound_just_past_the_unit_moves_it(kit):
    unit = bounded(kit).unit
    gate = hand_analysis.gate_voltage_cold(kit, "phv", 70e-9, unit.w, unit.l * unit.stack)
    assert bounded(kit, gate_max=gate + 1e-9).unit == unit
    other = bounded(kit, gate_max=gate - 1e-9).unit
    assert other != unit
    assert hand_analysis.gate_voltage_cold(kit, "phv", 70e-9, other.w, other.l * other.stack) < gate


def test_sigma_target_just_past_the_unit_moves_it(kit):
    found = bounded(kit)
    assert bounded(kit, target=found.sigma * (1 + 1e-9)).unit == found.unit
    assert bounded(kit, target=found.sigma * (1 - 1e-9)).unit != found.unit


def test_unreachable_bounds_fail(kit, monkeypatch):
    with pytest.raises(sizing.Unreached):
        bounded(kit, gate_max=kit.VT_COLD["phv"])
    monkeypatch.setattr(sizing, "MAX_STACK", 2)
    with pytest.raises(sizing.Unreached):
        bounded(kit, target=1e-5)


def test_amplifier_offset_by_hand(kit):
    pair = sizing.Unit("phv", 10.0, 10.0, name="pair")
    load = sizing.Unit("nhv", 2.0, 5.0, 2, "load", stacked=True)
    gm = {unit: sizing.gm_over_id(kit, unit.kind, 0.5e-6, unit.w, unit.l * unit.stack) for unit in (pair, load)}
    mirror = (gm[load] / gm[pair]) ** 2 * 2 * kit.AVT["nhv"] ** 2 / 20
    expected = math.sqrt(2 * kit.AVT["phv"] ** 2 / 100 + 3 * mirror)
    top = sizing.Unit("nhv", 2.0, 5.0, 2, "top", stacked=True)
    assert hand_analysis.amplifier_offset(kit, 1e-6, pair, load, top) == pytest.approx(expected, rel=1e-9)


def test_core_amplifier_just_either_side_of_its_target(kit):
    design = hand_analysis.channel(kit)
    pair, load, top, offset = hand_analysis._core_amplifier(kit, hand_analysis.TAIL_LEAST, design.amplifier_offset)
    assert pair == design.units["core_pair"]
    narrower = dataclasses.replace(pair, w=pair.w - 1)
    assert hand_analysis.amplifier_offset(kit, hand_analysis.TAIL_LEAST, narrower, load, top) > design.amplifier_offset
    with pytest.raises(sizing.Unreached):
        hand_analysis._core_amplifier(kit, hand_analysis.TAIL_LEAST, 1e-6)


def test_pull_up_just_either_side_of_its_current(kit):
    unit = hand_analysis.pull_up(kit, 1e-6, "weak")
    level = (hand_analysis.SUPPLY[1] - kit.VT_COLD["phv"] + 0.3) / (kit.SLOPE_FACTOR["phv"] * sizing.THERMAL_VOLTAGE)

    def current(stack):
        return kit.SPECIFIC_CURRENT["phv"] * kit.W_MIN / (stack * kit.L_MAX) * sizing._forward(level)
    assert hand_analysis.pull_up(kit, current(unit.stack), "weak") == unit
    assert hand_analysis.pull_up(kit, current(unit.stack) * (1 - 1e-9), "weak").stack == unit.stack + 1
    with pytest.raises(sizing.Unreached):
        hand_analysis.pull_up(kit, 1e-15, "weak")


def test_channel_meets_the_design_point(kit):
    design = hand_analysis.channel(kit)
    assert design.r1_units == 4 and design.k_inputs == 25 and design.kms_inputs == 20
    assert 0.9e-3 < design.slope < 1.1e-3
    assert design.width(1.1) - design.width(0.5) == pytest.approx(design.slope * 0.6, rel=1e-9)
    low, high = design.charge_currents
    assert 0 < low < high
    assert design.ims == pytest.approx(design.core / 20)


def test_charge_currents_that_cross_zero_fail(kit, monkeypatch):
    hand_analysis.channel.cache_clear()
    monkeypatch.setattr(hand_analysis, "OFFSET", 0.6)
    try:
        with pytest.raises(sizing.Unreached, match="charge current"):
            hand_analysis.channel(kit)
    finally:
        hand_analysis.channel.cache_clear()


def test_tables(kit):
    rows = hand_analysis.current_table(kit, card=True)
    assert [row[0] for row in rows] == list(hand_analysis.TEMPERATURES)
    assert all(row[3] < row[4] for row in rows)
    names = [row[0] for row in hand_analysis.area_table(kit)]
    assert names[:2] == ["reference", "vi_converter"]
    devices, each, total = hand_analysis.cost_estimate(kit)
    assert each == pytest.approx(devices * hand_analysis.CONVERSION_COST[kit.NAME])
    assert total == pytest.approx(each * hand_analysis.CONVERSIONS)


def test_budget_adds_in_quadrature_within_one_percent(kit):
    rows, total = hand_analysis.budget(kit)
    assert all(sigma > 0 for _, sigma in rows)
    assert total == pytest.approx(math.sqrt(sum(sigma ** 2 for _, sigma in rows)))
    assert total <= 0.010


def test_report_names_every_unit(kit):
    text = hand_analysis.report(kit)
    assert all(f"  {name}: " in text for name in hand_analysis.channel(kit).units)
    assert text.splitlines()[-1].startswith("cost at the slowest corner")
