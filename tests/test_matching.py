import json
import math
from pathlib import Path

import pytest

from fieldsense import matching, sizing, tech
from fieldsense.channel import hand_analysis

CASES = Path(__file__).parent / "cases" / "matching"
FIXTURES = Path(__file__).parent / "fixtures"


def report(tmp_path, figures):
    """A report whose channel row is named as signoff names a row of a cell measured on its schematic netlist."""
    path = tmp_path / "report.json"
    names = {row: f"spec.{row}.schematic" if row == matching.SLOPE_ROW else f"spec.{row}" for row in figures}
    path.write_text(json.dumps({"figures": {names[row]: value for row, value in figures.items()}}))
    return path


# AGREEMENT

@pytest.mark.parametrize("measured, hand, expected", [
    (0.5, 0.25, True), (0.5001, 0.25, False), (0.25, 0.5, True), (0.2499, 0.5, False), (0.3, 0.3, True),
    (-0.3, 0.3, False)])
def test_agreement_within_a_factor_of_two(measured, hand, expected):
    assert matching.agrees(measured, hand) is expected


@pytest.mark.parametrize("measured, hand", [(0.0, 0.3), (0.3, 0.0), (0.3, -0.3), (float("nan"), 0.3), ("0.3", 0.3),
                                            (None, 0.3)])
def test_agreement_refuses_a_missing_figure(measured, hand):
    with pytest.raises(matching.MatchingError):
        matching.agrees(measured, hand)


# REPORT

def test_report_within_a_factor_passes(kit, tmp_path, capsys):
    hand = matching.hand_figures(kit)
    figures = {row: value * (1.9 if index % 2 else 1 / 1.9) for index, (row, value) in enumerate(hand.items())}
    assert matching.main(["--kit", kit.NAME, str(report(tmp_path, figures))]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"MATCHING PASS {kit.NAME}"


@pytest.mark.parametrize("scale", [2.01, 1 / 2.01])
def test_report_past_a_factor_fails_on_that_row(kit, tmp_path, capsys, scale):
    hand = matching.hand_figures(kit)
    rows = list(hand)
    figures = {**hand, rows[-1]: hand[rows[-1]] * scale}
    assert matching.main(["--kit", kit.NAME, str(report(tmp_path, figures))]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == f"MATCHING FAIL {rows[-1]} {kit.NAME}"


def test_report_without_a_row_fails(kit, tmp_path, capsys):
    hand = matching.hand_figures(kit)
    figures = dict(list(hand.items())[1:])
    assert matching.main(["--kit", kit.NAME, str(report(tmp_path, figures))]) == 1
    assert "has no figure spec." in capsys.readouterr().out


def test_report_without_the_channel_row_fails(kit, tmp_path, capsys):
    figures = {row: value for row, value in matching.hand_figures(kit).items() if row != matching.SLOPE_ROW}
    assert matching.main(["--kit", kit.NAME, str(report(tmp_path, figures))]) == 1
    assert f"has no figure spec.{matching.SLOPE_ROW} or spec.{matching.SLOPE_ROW}.schematic" in capsys.readouterr().out


def test_signoff_report_is_read(kit, capsys):
    """The figures of a report that signoff wrote, where the channel's row carries the schematic's name."""
    path = FIXTURES / f"signoff_report_figures_{kit.NAME}.json"
    assert f"spec.{matching.SLOPE_ROW}.schematic" in json.loads(path.read_text())["figures"]
    assert matching.main(["--kit", kit.NAME, str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"MATCHING PASS {kit.NAME}"


@pytest.mark.parametrize("path", [CASES / "truncated_report.json", CASES / "absent.json"])
def test_unreadable_report_fails(path, capsys):
    assert matching.main(["--kit", "sky130", str(path)]) == 1
    assert capsys.readouterr().out.startswith("MATCHING ERROR sky130:")


def test_unknown_kit_fails(tmp_path, capsys):
    assert matching.main(["--kit", "nokit", str(report(tmp_path, {}))]) == 1
    assert capsys.readouterr().out.startswith("MATCHING ERROR nokit:")


# HAND FIGURES

def test_mirror_figures_grow_as_the_current_falls(kit):
    hand = matching.hand_figures(kit)
    assert hand["mirror_mc_10n"] > hand["mirror_mc_50n"] > hand["mirror_mc_70n"] > 0


def test_resistor_figures_fall_with_the_longer_string(kit):
    hand = matching.hand_figures(kit)
    assert hand["res_mc_r2_r1"] > hand["res_mc_r3_r1"] > 0


def test_resistor_sigma_by_hand(kit):
    constants = kit.RESISTOR_MISMATCH
    expected = math.sqrt((constants["sheet"] / 10) ** 2 + (constants["width"] / math.sqrt(50) / 2) ** 2
                         + (constants["length"] / math.sqrt(2) / 50) ** 2)
    assert sizing.resistor_sigma(kit, 2.0, 50.0) == pytest.approx(expected)
    assert sizing.resistor_ratio_sigma(kit, 2.0, 50.0, 12, 5) == pytest.approx(expected * math.sqrt(1 / 12 + 1 / 5))
    assert sizing.resistor_ratio_sigma(kit, 2.0, 50.0, 5, 12) == sizing.resistor_ratio_sigma(kit, 2.0, 50.0, 12, 5)


@pytest.mark.parametrize("w, l, units, reference", [(0, 10, 5, 12), (1, -10, 5, 12), (1, 10, 0, 12), (1, 10, 5, 0)])
def test_resistor_sigma_refuses_a_bad_size(kit, w, l, units, reference):
    with pytest.raises(ValueError):
        sizing.resistor_ratio_sigma(kit, w, l, units, reference)


# SLOPE
# The hand sigma of the slope is the root sum of squares of the budget's rows, a relative figure like sigma/mean:
# on SKY130 0.434, 0.391, 0.195, 0.465 and 0.134 % give 0.783 %, which a measured 0.70 % meets.

def test_slope_figure_is_the_budget_total(kit):
    rows, total = hand_analysis.budget(kit)
    assert matching.hand_figures(kit)["mc_slope"] == pytest.approx(math.sqrt(sum(sigma ** 2 for _, sigma in rows)))
    assert 0.005 < total < 0.01


def test_slope_by_hand_at_one_point(tmp_path, capsys):
    kit = tech.load("sky130")
    figures = {**matching.hand_figures(kit), "mc_slope": 0.0070}
    assert matching.main(["--kit", "sky130", str(report(tmp_path, figures))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "mc_slope: 0.7000% measured, 0.7826% by hand, agree" in lines
    assert lines[-1] == "MATCHING PASS sky130"


@pytest.mark.parametrize("scale", [2.02, 1 / 2.02, -1.0])
def test_slope_past_a_factor_of_two_or_of_the_wrong_sign_differs(kit, tmp_path, capsys, scale):
    hand = matching.hand_figures(kit)
    figures = {**hand, "mc_slope": hand["mc_slope"] * scale}
    assert matching.main(["--kit", kit.NAME, str(report(tmp_path, figures))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2].startswith("mc_slope:") and lines[-2].endswith("DIFFER")
    assert lines[-1] == f"MATCHING FAIL mc_slope {kit.NAME}"


@pytest.mark.parametrize("path", [CASES / "garbled_slope_report.json", CASES / "report_without_slope.json"])
def test_report_with_a_garbled_or_missing_slope_fails(path, capsys):
    assert matching.main(["--kit", "sky130", str(path)]) == 1
    out = capsys.readouterr().out
    assert out.splitlines()[-1].startswith("MATCHING ERROR sky130:") and "PASS" not in out
