from pathlib import Path

import pytest

from fieldsense import hand, tech
from fieldsense.channel import hand_analysis

CASES = Path(__file__).parent / "cases" / "hand"
TEMPERATURE = CASES / "temperature_tt.txt"
SUPPLY = CASES / "supply_tt.txt"


def write_logs(folder, figures):
    """run.log of each block bench at tt, printing figures as the benches do, among ngspice's own lines."""
    for bench, names in hand.NAMES.items():
        log = folder / bench / "spec" / bench / "tt" / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        lines = ["Circuit: * run at tt, 3.3 v, 27 c", "v(vbg) = 1.2e+00"]
        lines += [f"{name} = {figures[name]!r}" for name in names if name in figures]
        log.write_text("\n".join(lines) + "\n")


def write_transfer(folder, slope):
    """run.log of the transfer bench at tt, with its slope in us/mV."""
    log = folder / "transfer.log"
    log.write_text(f"Circuit: * run at tt, 3.3 v, 27 c\nslope_us_per_mv = {slope!r}\ninl_pct_fs = 0.01\n")
    return str(log)


def run(kit_name, transfer, folder, temperature=TEMPERATURE, supply=SUPPLY):
    return hand.main(["--kit", kit_name, "--transfer", str(transfer), "--temperature", str(temperature),
                      "--supply", str(supply), str(folder)])


def figures_by_hand(kit):
    """The figures that the benches would print if the circuit were exactly its hand analysis."""
    design = hand_analysis.channel(kit)
    low, high = design.charge_currents
    return {"vbg_v": design.vbg, "ims_na": design.ims * 1e9, "ios_ua": design.core * 1e6, "icp_low_na": low * 1e9,
            "icp_high_na": high * 1e9, "icp_slope_na_per_v": (high - low) / 0.6 * 1e9}


def test_hand_figures_compare_equal(kit, tmp_path):
    write_logs(tmp_path, figures_by_hand(kit))
    lines, misses = hand.compare(kit, tmp_path)
    assert misses == []
    assert len(lines) == 9


def test_slope_by_hand_at_one_point():
    """The slope from the simulated pieces, worked once with round numbers: Tch 0.5 ms, 100 nA/V over 50 nA."""
    figures = {"vbg_v": 1.2, "ims_na": 50.0, "ios_ua": 1.0, "icp_low_na": 10.0, "icp_high_na": 70.0,
               "icp_slope_na_per_v": 100.0}
    measured = hand.simulated(figures, 45e-12, 25)
    assert measured["slope"] == pytest.approx(1.0e-3)
    assert measured["swing"] == pytest.approx(70e-9 * 0.5e-3 / 45e-12)
    assert measured["isen_high"] == pytest.approx(70e-9 * 25 + 1e-6)


@pytest.mark.parametrize("name, scale, differs", [
    ("icp_slope_na_per_v", 2.001, "slope"), ("icp_slope_na_per_v", 1 / 2.001, "slope"),
    ("icp_slope_na_per_v", -1, "slope"), ("ims_na", 2.001, "ims"), ("vbg_v", 0.499, "vbg"),
])
def test_past_a_factor_of_two_or_of_the_wrong_sign_fails(kit, tmp_path, name, scale, differs):
    figures = figures_by_hand(kit)
    figures[name] *= scale
    write_logs(tmp_path, figures)
    _, misses = hand.compare(kit, tmp_path)
    assert differs in misses


@pytest.mark.parametrize("scale", [1.999, 1 / 1.999])
def test_just_within_a_factor_of_two_passes(kit, tmp_path, scale):
    figures = figures_by_hand(kit)
    figures["vbg_v"] *= scale
    write_logs(tmp_path, figures)
    assert hand.compare(kit, tmp_path)[1] == []


@pytest.mark.parametrize("measured, expected, result", [(2.0, 1.0, True), (1.0, 2.0, True), (2.01, 1.0, False),
                                                         (1.0, 2.01, False), (-1.0, 1.0, False), (-1.5, -1.0, True)])
def test_agreement_in_both_orders(measured, expected, result):
    assert hand.agrees(measured, expected) is result


@pytest.mark.parametrize("value", [0.0, float("nan"), None, "1.0"])
def test_agreement_refuses_what_it_cannot_compare(value):
    with pytest.raises(hand.HandError):
        hand.agrees(value, 1.0)


def test_missing_figure_fails(kit, tmp_path, capsys):
    figures = figures_by_hand(kit)
    del figures["ios_ua"]
    write_logs(tmp_path, figures)
    transfer = write_transfer(tmp_path, 1.0)
    assert run(kit.NAME, transfer, tmp_path) == 1
    assert "HAND ERROR" in capsys.readouterr().out


@pytest.mark.parametrize("line", ["ims_na = 5.1e-0x", "ims_na = nan", "ims_na = 60.0"])
def test_garbled_or_contradicting_figure_fails(kit, tmp_path, line):
    write_logs(tmp_path, figures_by_hand(kit))
    log = tmp_path / "ref_dc" / "spec" / "ref_dc" / "tt" / "run.log"
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(hand.HandError):
        hand.compare(kit, tmp_path)


def test_missing_log_and_unknown_kit_fail(tmp_path, capsys):
    transfer = write_transfer(tmp_path, 1.0)
    assert run("sky130", transfer, tmp_path) == 1
    assert run("nokit", transfer, tmp_path) == 1
    out = capsys.readouterr().out
    assert out.count("HAND ERROR") == 2


def test_pass_line(kit, tmp_path, capsys):
    write_logs(tmp_path, figures_by_hand(kit))
    transfer = write_transfer(tmp_path, hand_analysis.channel(kit).slope * 1e3)
    assert run(kit.NAME, transfer, tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"HAND PASS {kit.NAME}"
    assert lines[-3].startswith("temperature shift at -40 C:") and lines[-2].startswith("supply slope change at 2.7 V:")


# TRANSFER SLOPE
# By hand at one point: Tch (k/kms) R2/(R1 VBG) with Tch 0.5 ms, k/kms = 20/25, R2/R1 = 3 and VBG 1.2 V gives
# 0.5e-3 * 0.8 * 3 / 1.2 = 1.0e-3 s/V, 1.0 us/mV.

def test_transfer_slope_formula_at_one_point():
    assert hand_analysis.SW_HIGH * (20 / 25) * 3 / 1.2 == pytest.approx(1.0e-3)


@pytest.mark.parametrize("scale, ok", [(1.0, True), (1.999, True), (1 / 1.999, True), (2.001, False),
                                       (1 / 2.001, False), (-1.0, False)])
def test_transfer_slope_against_hand(kit, tmp_path, scale, ok):
    transfer = write_transfer(tmp_path, hand_analysis.channel(kit).slope * 1e3 * scale)
    line, agrees = hand.compare_transfer(kit, transfer)
    assert agrees is ok
    assert line.endswith("agree" if ok else "DIFFER")


def test_transfer_slope_fails_the_run(kit, tmp_path, capsys):
    write_logs(tmp_path, figures_by_hand(kit))
    transfer = write_transfer(tmp_path, -hand_analysis.channel(kit).slope * 1e3)
    assert run(kit.NAME, transfer, tmp_path) == 1
    assert capsys.readouterr().out.splitlines()[-1] == f"HAND FAIL transfer_slope {kit.NAME}"


@pytest.mark.parametrize("text", ["", "slope_us_per_mv = 0.9x\n", "slope_us_per_mv = 0.97\nslope_us_per_mv = 0.98\n",
                                  "Circuit: * run at tt\ninl_pct_fs = 0.01\n"])
def test_truncated_or_garbled_transfer_log_fails(kit, tmp_path, text):
    log = tmp_path / "transfer.log"
    log.write_text(text)
    with pytest.raises(hand.HandError):
        hand.compare_transfer(kit, log)
    with pytest.raises(hand.HandError):
        hand.compare_transfer(kit, tmp_path / "absent.log")


# TEMPERATURE SHIFT AND SUPPLY SLOPE
# By hand at -40 C: VBG falls from 1.2 to 1.194 V, -0.5 %, so Tpw at 0.8 V moves by +0.5 x 0.8/0.6 = +0.667 % FS.
# The bench's widths of 400 and 404 us on 1 us/mV, a full scale of 600 us, give the same +0.667 % FS.
# By hand at 2.7 V: VBG falls from 1.203 to 1.2 V and the slope goes as 1/VBG, so it rises by 1.203/1.2 - 1 = +0.25 %.
# The bench's slopes of 1.0 and 1.0025 us/mV give the same +0.25 %.

def edited(case, folder, **figures):
    """A copy of case in folder with each named figure's line reading the text given, or dropped for None."""
    lines = []
    for line in case.read_text().splitlines():
        name = line.split(" = ")[0]
        if name in figures and figures[name] is None:
            continue
        lines.append(f"{name} = {figures[name]}" if name in figures else line)
    path = folder / case.name
    path.write_text("\n".join(lines) + "\n")
    return path


READERS = {"temperature": (hand.compare_temperature, TEMPERATURE), "supply": (hand.compare_supply, SUPPLY)}


def test_temperature_shift_by_hand_at_one_point():
    line, ok = hand.compare_temperature(TEMPERATURE)
    assert ok
    assert line == "temperature shift at -40 C: 0.6667 % FS simulated, 0.6667 by hand, agree"


def test_supply_slope_change_by_hand_at_one_point():
    line, ok = hand.compare_supply(SUPPLY)
    assert ok
    assert line == "supply slope change at 2.7 V: 0.25 % simulated, 0.25 by hand, agree"


# Widths of 408.08 and 401.98 us are 1.347 and 0.330 % FS, 2.02 times and 1/2.02 of the hand figure; slopes of
# 1.00505 and 1.001237 us/mV are +0.505 and +0.1237 %, the same against +0.25 %.
@pytest.mark.parametrize("bench, figure, value, ok", [
    ("temperature", "width_1_us", 408.08, False), ("temperature", "width_1_us", 401.98, False),
    ("temperature", "width_1_us", 396.0, False), ("temperature", "width_1_us", 407.9, True),
    ("temperature", "width_1_us", 402.1, True),
    ("supply", "slope_1_us_per_mv", 1.00505, False), ("supply", "slope_1_us_per_mv", 1.001237, False),
    ("supply", "slope_1_us_per_mv", 0.9975, False), ("supply", "slope_1_us_per_mv", 1.0049, True),
    ("supply", "slope_1_us_per_mv", 1.0013, True),
])
def test_past_a_factor_of_two_or_of_the_wrong_sign_differs(tmp_path, bench, figure, value, ok):
    compare, case = READERS[bench]
    line, agrees = compare(edited(case, tmp_path, **{figure: value}))
    assert agrees is ok
    assert line.endswith("agree" if ok else "DIFFER")


# In each case the point where VBG moves less gives the opposite verdict.
@pytest.mark.parametrize("case, point, ok", [
    ("temperature_cold_larger_agrees.txt", "temperature shift at -40 C:", True),
    ("temperature_cold_larger_differs.txt", "temperature shift at -40 C:", False),
    ("temperature_hot_larger_agrees.txt", "temperature shift at 125 C:", True),
    ("temperature_hot_larger_differs.txt", "temperature shift at 125 C:", False),
    ("supply_low_larger_agrees.txt", "supply slope change at 2.7 V:", True),
    ("supply_low_larger_differs.txt", "supply slope change at 2.7 V:", False),
    ("supply_high_larger_agrees.txt", "supply slope change at 3.6 V:", True),
    ("supply_high_larger_differs.txt", "supply slope change at 3.6 V:", False),
])
def test_compared_where_vbg_moves_more(case, point, ok):
    compare = hand.compare_temperature if case.startswith("temperature") else hand.compare_supply
    line, agrees = compare(CASES / case)
    assert agrees is ok
    assert line.startswith(point)


@pytest.mark.parametrize("bench, figures", [
    ("temperature", {"width_1_us": "4.04e+0x2"}), ("temperature", {"vbg_2_v": None}),
    ("temperature", {"slope_27c_us_per_mv": "0.0"}), ("temperature", {"vbg_1_v": "1.2", "vbg_2_v": "1.2"}),
    ("supply", {"slope_1_us_per_mv": "1.0O25"}), ("supply", {"slope_0_us_per_mv": None}),
    ("supply", {"vbg_0_v": "0.0"}), ("supply", {"vbg_1_v": "1.203", "vbg_2_v": "1.203"}),
])
def test_garbled_missing_or_unmoved_figure_fails(tmp_path, bench, figures):
    compare, case = READERS[bench]
    with pytest.raises(hand.HandError):
        compare(edited(case, tmp_path, **figures))


@pytest.mark.parametrize("bench, line", [("temperature", "width_1_us = 405.0"), ("supply", "vbg_1_v = 1.21")])
def test_missing_log_or_figure_printed_twice_fails(tmp_path, bench, line):
    compare, case = READERS[bench]
    twice = tmp_path / case.name
    twice.write_text(case.read_text() + line + "\n")
    with pytest.raises(hand.HandError):
        compare(twice)
    with pytest.raises(hand.HandError):
        compare(tmp_path / "absent.log")


def test_temperature_fails_the_run(kit, tmp_path, capsys):
    write_logs(tmp_path, figures_by_hand(kit))
    transfer = write_transfer(tmp_path, hand_analysis.channel(kit).slope * 1e3)
    assert run(kit.NAME, transfer, tmp_path, temperature=CASES / "temperature_cold_larger_differs.txt") == 1
    assert capsys.readouterr().out.splitlines()[-1] == f"HAND FAIL temp_shift {kit.NAME}"


def test_supply_is_a_listed_miss(kit, tmp_path, capsys):
    write_logs(tmp_path, figures_by_hand(kit))
    transfer = write_transfer(tmp_path, hand_analysis.channel(kit).slope * 1e3)
    assert run(kit.NAME, transfer, tmp_path, supply=CASES / "supply_high_larger_differs.txt") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"HAND PASS {kit.NAME}"
    assert lines[-2].startswith("supply slope change at 3.6 V:") and "DIFFER (a listed miss:" in lines[-2]


@pytest.mark.parametrize("option", ["temperature", "supply"])
def test_missing_temperature_or_supply_log_fails_the_run(kit, tmp_path, capsys, option):
    write_logs(tmp_path, figures_by_hand(kit))
    transfer = write_transfer(tmp_path, hand_analysis.channel(kit).slope * 1e3)
    assert run(kit.NAME, transfer, tmp_path, **{option: tmp_path / "absent.log"}) == 1
    out = capsys.readouterr().out
    assert out.startswith(f"HAND ERROR {kit.NAME}:") and "PASS" not in out
