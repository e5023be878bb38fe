import json
import math
from pathlib import Path

import pytest

from fieldsense import matching, sizing

CASES = Path(__file__).parent / "cases" / "matching"


def report(tmp_path, figures):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {f"spec.{row}": value for row, value in figures.items()}}))
    return path


# AGREEMENT

@pytest.mark.parametrize("measured, hand, expected", [
    (0.5, 0.25, True), (0.5001, 0.25, False), (0.25, 0.5, True), (0.2499, 0.5, False), (0.3, 0.3, True)])
def test_agreement_within_a_factor_of_two(measured, hand, expected):
    assert matching.agrees(measured, hand) is expected


@pytest.mark.parametrize("measured, hand", [(0.0, 0.3), (0.3, 0.0), (-0.3, 0.3), (float("nan"), 0.3), ("0.3", 0.3), (None, 0.3)])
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
