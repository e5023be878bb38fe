import math
import subprocess

import pytest

from fieldsense import sizing


def test_ratio_sigma_by_hand(kit):
    w, l, current = 2.0, 100.0, 50e-9
    gm_id = sizing.gm_over_id(kit, "nhv", current, w, l)
    expected = gm_id * kit.AVT["nhv"] / math.sqrt(w * l) * math.sqrt(1 + 1 / 20)
    assert sizing.ratio_sigma(kit, "nhv", current, w, l, 20) == pytest.approx(expected, rel=1e-12)


def test_gm_id_falls_with_length(kit):
    short, long = (sizing.gm_over_id(kit, "nhv", 50e-9, 5, length) for length in (20, 100))
    assert long < short < 1 / (kit.SLOPE_FACTOR["nhv"] * sizing.THERMAL_VOLTAGE)


@pytest.mark.parametrize("kind", ["nhv", "phv"])
def test_gm_id_against_ngspice(kit, kind, tmp_path):
    """One operating point: a diode-connected 5/20 device at 50 nA, gm/Id from a 2 % step of the current."""
    model = kit.DEVICES[kind].model
    size = {key: f"{value}{kit.SIZE_SUFFIX}" for key, value in (("w", 5), ("l", 20))}
    rail = "0" if kind == "nhv" else "vdd"
    source = ("0 d" if kind == "nhv" else "d 0")
    deck = "\n".join(["* gm/Id point", *kit.spice_models("tt"), "vdd vdd 0 3.3",
                      f"xm d d {rail} {rail} {model} w={size['w']} l={size['l']}",
                      f"ibias {source} {{ibias}}", ".param ibias=50n", ".control", "op",
                      "alterparam ibias=51n", "reset", "op", "let gmid = 0.02 / abs(op2.v(d) - op1.v(d))", "print gmid", ".endc", ".end"])
    (tmp_path / "point.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = [line for line in result.stdout.splitlines() if line.strip().startswith("gmid")]
    assert result.returncode == 0 and found, result.stdout[-2000:] + result.stderr[-2000:]
    simulated = float(found[-1].split("=")[1])
    assert sizing.gm_over_id(kit, kind, 50e-9, 5, 20) == pytest.approx(simulated, rel=0.15)


def test_least_area_that_meets_the_target(kit):
    stack = 10
    chosen = sizing.mirror_unit(kit, "nhv", 50e-9, 20, 0.004, stack)
    assert chosen.sigma <= 0.004
    for w in sizing.WIDTHS:
        for l in sizing.lengths(kit):
            if w * l * stack < chosen.area:
                assert sizing.ratio_sigma(kit, "nhv", 50e-9, w, stack * l, 20) > 0.004, (w, l)


@pytest.mark.parametrize("scale, same", [(1.0001, True), (0.9999, False)])
def test_target_just_either_side_of_a_unit(kit, scale, same):
    chosen = sizing.mirror_unit(kit, "nhv", 50e-9, 20, 0.004, 10)
    again = sizing.mirror_unit(kit, "nhv", 50e-9, 20, chosen.sigma * scale, 10)
    assert (again.unit == chosen.unit) == same
    assert again.sigma <= chosen.sigma * scale


def test_unreachable_and_bad_targets_fail(kit):
    with pytest.raises(ValueError, match="reaches"):
        sizing.mirror_unit(kit, "nhv", 50e-9, 20, 1e-5, 1)
    for target, stack in ((0, 6), (0.004, 0)):
        with pytest.raises(ValueError):
            sizing.mirror_unit(kit, "nhv", 50e-9, 20, target, stack)
    with pytest.raises(ValueError):
        sizing.gm_over_id(kit, "nhv", 0, 1, 1)
