import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from . import cells, sizing, tech
from .channel import hand_analysis

FACTOR = 2.0      # a hand figure and its simulation must agree within this, either way, and in sign
BENCHES = ("ref_dc", "vi_dc")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class HandError(ValueError):
    pass


def printed(log, names):
    """The figures names printed in an ngspice log as 'name = number'; each must appear, once or always alike."""
    path = Path(log)
    if not path.is_file():
        raise HandError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise HandError(f"{path}: {name} reads '{text}'") from None
        if not math.isfinite(value) or found.get(name, value) != value:
            raise HandError(f"{path}: {name} reads {text}" + (f" and {found[name]}" if name in found else ""))
        found[name] = value
    missing = sorted(set(names) - set(found))
    if missing:
        raise HandError(f"{path} prints no {', '.join(missing)}")
    return found


def simulated(figures, cp, inputs):
    """The hand analysis's quantities from the benches' figures at tt; inputs is 1/k."""
    ims = figures["ims_na"] * 1e-9
    ios = figures["ios_ua"] * 1e-6
    low, high = figures["icp_low_na"] * 1e-9, figures["icp_high_na"] * 1e-9
    return {
        "vbg": figures["vbg_v"], "ims": ims, "ios": ios, "icp_low": low, "icp_high": high,
        "isen_low": low * inputs + ios, "isen_high": high * inputs + ios,
        "slope": hand_analysis.SW_HIGH * figures["icp_slope_na_per_v"] * 1e-9 / ims,
        "swing": high * hand_analysis.SW_HIGH / cp,
    }


def hand(design, cp):
    low, high = design.charge_currents
    isen_low, isen_high = design.sense_currents
    return {"vbg": design.vbg, "ims": design.ims, "ios": design.core, "icp_low": low, "icp_high": high,
            "isen_low": isen_low, "isen_high": isen_high, "slope": design.slope, "swing": design.swing(cp)}


def agrees(measured, expected, factor=FACTOR):
    """Whether measured lies within factor of expected, either way, with the same sign."""
    for value in (measured, expected):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0:
            raise HandError(f"cannot compare {measured!r} with {expected!r}")
    if (measured > 0) != (expected > 0):
        return False
    return abs(expected) / factor <= abs(measured) <= abs(expected) * factor


def run_benches(config, out):
    """Run the block benches on the schematic at tt; their logs land under out/BENCH/spec/BENCH/tt, a folder a
    bench because signoff sim empties its --out folder first."""
    for bench in BENCHES:
        command = ["signoff", "sim", config, bench, "--schematic", "--corner", "tt", "--out", str(Path(out) / bench)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise HandError(f"{' '.join(command)} exited {result.returncode}: {result.stdout[-400:]}{result.stderr[-400:]}")


NAMES = {"ref_dc": ("vbg_v", "ims_na", "ios_ua"), "vi_dc": ("icp_low_na", "icp_high_na", "icp_slope_na_per_v")}


def compare(kit, folder):
    """Lines of the comparison and the names that differ."""
    figures = {}
    for bench, names in NAMES.items():
        figures.update(printed(Path(folder) / bench / "spec" / bench / "tt" / "run.log", names))
    cp = cells.CAP_TARGET
    design = hand_analysis.channel(kit)
    expected = hand(design, cp)
    measured = simulated(figures, cp, design.k_inputs)
    lines, misses = [], []
    for name, value in expected.items():
        ok = agrees(measured[name], value)
        lines.append(f"{name}: {measured[name]:.4g} simulated, {value:.4g} by hand, {'agree' if ok else 'DIFFER'}")
        if not ok:
            misses.append(name)
    return lines, misses


def compare_transfer(kit, log):
    """The line of the slope by hand against the transfer bench's least-squares slope, and whether it differs."""
    measured = printed(log, ("slope_us_per_mv",))["slope_us_per_mv"] * 1e-3
    expected = hand_analysis.channel(kit).slope
    ok = agrees(measured, expected)
    verdict = "agree" if ok else "DIFFER"
    line = f"transfer slope: {measured * 1e3:.4g} us/mV simulated, {expected * 1e3:.4g} by hand, {verdict}"
    return line, ok


# TEMPERATURE AND SUPPLY
# Tpw = Tch (k/kms)(3 Vsen/VBG - 1) and FS = slope x 600 mV, so a relative change x of VBG moves Tpw at Vsen by
# -(Vsen/600 mV) x of FS; R2/R1 cancels. The slope goes as 1/VBG.
SHIFT_VSEN = 0.8             # V, where the temperature bench reads Tpw
FULL_SCALE = hand_analysis.SENSE[1] - hand_analysis.SENSE[0]   # V of Vsen over the input range
TEMPERATURE_POINTS = (27.0, -40.0, 125.0)   # C, in the bench's order
SUPPLY_POINTS = (3.3, 2.7, 3.6)             # V, in the bench's order

# LISTED MISSES
# Comparisons whose hand model is known to be too coarse. They are printed with their verdict and do not fail the
# run. The slope's change with the supply is not set by VBG alone, because the mirrors' outputs and the V-I
# converter follow VDD too: on SKY130 at tt the supply bench gave +0.009 % at 2.7 V against +0.057 % from VBG.
LISTED = {"supply_slope": "the slope's change with VDD is not VBG's alone"}
TEMPERATURE_NAMES = ("slope_27c_us_per_mv", "width_0_us", "width_1_us", "width_2_us", "vbg_0_v", "vbg_1_v", "vbg_2_v")
SUPPLY_NAMES = ("slope_0_us_per_mv", "slope_1_us_per_mv", "slope_2_us_per_mv", "vbg_0_v", "vbg_1_v", "vbg_2_v")


def vbg_changes(figures, path):
    """vbg_i/vbg_0 - 1 at the points 1 and 2 of a bench."""
    for index in range(3):
        if not figures[f"vbg_{index}_v"] > 0:
            raise HandError(f"{path}: vbg_{index}_v reads {figures[f'vbg_{index}_v']}")
    return {index: figures[f"vbg_{index}_v"] / figures["vbg_0_v"] - 1 for index in (1, 2)}


def larger_change(changes):
    """The point, 1 or 2, where VBG moves further from the first; 1 at an exact tie."""
    return 2 if abs(changes[2]) > abs(changes[1]) else 1


def compare_temperature(log):
    """The line of Tpw's shift at 0.8 V by hand from VBG against the temperature bench, at the temperature where VBG
    moves more, and whether it differs."""
    figures = printed(log, TEMPERATURE_NAMES)
    changes = vbg_changes(figures, log)
    point = larger_change(changes)
    full_scale = abs(figures["slope_27c_us_per_mv"]) * FULL_SCALE * 1e3
    if full_scale == 0:
        raise HandError(f"{log}: slope_27c_us_per_mv reads 0")
    measured = 100 * (figures[f"width_{point}_us"] - figures["width_0_us"]) / full_scale
    expected = -100 * SHIFT_VSEN / FULL_SCALE * changes[point]
    ok = agrees(measured, expected)
    verdict = "agree" if ok else "DIFFER"
    line = (f"temperature shift at {TEMPERATURE_POINTS[point]:g} C: {measured:.4g} % FS simulated, {expected:.4g} by "
            f"hand, {verdict}")
    return line, ok


def compare_supply(log):
    """The line of the slope's change by hand from VBG against the supply bench, at the supply where VBG moves more,
    and whether it differs."""
    figures = printed(log, SUPPLY_NAMES)
    changes = vbg_changes(figures, log)
    point = larger_change(changes)
    if figures["slope_0_us_per_mv"] == 0:
        raise HandError(f"{log}: slope_0_us_per_mv reads 0")
    measured = 100 * (figures[f"slope_{point}_us_per_mv"] / figures["slope_0_us_per_mv"] - 1)
    expected = 100 * (figures["vbg_0_v"] / figures[f"vbg_{point}_v"] - 1)
    ok = agrees(measured, expected)
    verdict = "agree" if ok else "DIFFER"
    line = (f"supply slope change at {SUPPLY_POINTS[point]:g} V: {measured:.4g} % simulated, {expected:.4g} by hand, "
            f"{verdict}")
    return line, ok


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compares the hand analysis of the channel with its block benches "
                                                 "at tt.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--config", help="run the benches with signoff sim on this configuration first")
    parser.add_argument("--transfer", required=True, help="run.log of the transfer bench at tt")
    parser.add_argument("--temperature", required=True, help="run.log of the temperature bench at tt")
    parser.add_argument("--supply", required=True, help="run.log of the supply bench at tt")
    parser.add_argument("folder", help="the folder that holds signoff sim's --out folder of each bench")
    args = parser.parse_args(argv)
    try:
        kit = tech.load(args.kit)
        if args.config:
            run_benches(args.config, args.folder)
        lines, misses = compare(kit, args.folder)
        checks = (("transfer_slope", compare_transfer(kit, args.transfer)),
                  ("temp_shift", compare_temperature(args.temperature)),
                  ("supply_slope", compare_supply(args.supply)))
        for name, (line, ok) in checks:
            if not ok and name in LISTED:
                line += f" (a listed miss: {LISTED[name]})"
            lines.append(line)
            if not ok and name not in LISTED:
                misses.append(name)
    except (tech.UnknownKit, HandError, sizing.Unreached) as error:
        print(f"HAND ERROR {args.kit}: {error}")
        return 1
    print("\n".join(lines))
    print(f"HAND {'FAIL ' + ' '.join(misses) if misses else 'PASS'} {kit.NAME}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
