import math
import subprocess

import pytest

from fieldsense import cells, sizing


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


def test_stack_weights_against_ngspice(kit, tmp_path):
    """The mirror unit's stack at 50 nA: a 1 mV gate offset on its source-end device, its drain-end device and all of them."""
    unit = cells.units(kit)["mirror"]
    model, size = kit.DEVICES["nhv"].model, f"w={unit.w:g}{kit.SIZE_SUFFIX} l={unit.l:g}{kit.SIZE_SUFFIX}"
    copies = {"nominal": [], "source": [0], "drain": [unit.stack - 1], "all": list(range(unit.stack))}
    lines = ["* stack weights", *kit.spice_models("tt"), ".option reltol=1e-7 abstol=1e-16 vntol=1e-9", "vdd vdd 0 3.3",
             "vd d 0 1.5", "iref vdd g 50n"]
    nodes = ["0"] + [f"r{k}" for k in range(1, unit.stack)] + ["g"]
    lines += [f"xr{k} {nodes[k + 1]} g {nodes[k]} 0 {model} {size}" for k in range(unit.stack)]
    for copy, shifted in copies.items():
        nodes = ["0"] + [f"{copy}{k}" for k in range(1, unit.stack)] + [f"{copy}d"]
        lines.append(f"v{copy} d {copy}d 0")
        for k in range(unit.stack):
            gate = f"{copy}g{k}" if k in shifted else "g"
            if k in shifted:
                lines.append(f"voff{copy}{k} g {gate} 1m")
            lines.append(f"x{copy}{k} {nodes[k + 1]} {gate} {nodes[k]} 0 {model} {size}")
    lines += [".control", "op", *(f"print i(v{copy})" for copy in copies), ".endc", ".end"]
    (tmp_path / "stack.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "stack.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    found = {}
    for line in result.stdout.splitlines():
        for copy in copies:
            if line.strip().startswith(f"i(v{copy})"):
                found[copy] = float(line.split("=")[1])
    assert result.returncode == 0 and len(found) == len(copies), result.stdout[-2000:] + result.stderr[-2000:]
    simulated = {copy: (found["nominal"] - found[copy]) / found["nominal"] / 1e-3 for copy in ("source", "drain", "all")}
    weights = sizing.stack_weights(kit, "nhv", 50e-9, unit.w, unit.l, unit.stack)
    assert weights[0] == pytest.approx(simulated["source"], rel=0.3)
    assert weights[-1] == pytest.approx(simulated["drain"], rel=0.3)
    assert sum(weights) == pytest.approx(simulated["all"], rel=0.15)


def test_least_area_that_meets_the_target(kit):
    stack = 14
    chosen = sizing.mirror_unit(kit, "nhv", 50e-9, 20, 0.004, stack)
    assert chosen.sigma <= 0.004
    for w in sizing.WIDTHS:
        for l in sizing.lengths(kit):
            if w * l * stack < chosen.area:
                assert sizing.ratio_sigma(kit, "nhv", 50e-9, w, l, stack, 20) > 0.004, (w, l)


@pytest.mark.parametrize("scale, same", [(1.0001, True), (0.9999, False)])
def test_target_just_either_side_of_a_unit(kit, scale, same):
    chosen = sizing.mirror_unit(kit, "nhv", 50e-9, 20, 0.004, 14)
    again = sizing.mirror_unit(kit, "nhv", 50e-9, 20, chosen.sigma * scale, 14)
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
