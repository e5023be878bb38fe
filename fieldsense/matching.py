import argparse
import json
import math
import sys
from pathlib import Path

from . import cells, sizing, tech
from .channel import hand_analysis

FACTOR = 2.0     # a hand figure and its Monte Carlo must agree within this, either way
MIRROR_ROWS = {"mirror_mc_10n": 10e-9, "mirror_mc_50n": 50e-9, "mirror_mc_70n": 70e-9}   # A in each unit
RESISTOR_ROWS = {"res_mc_r2_r1": ("R2", "R1"), "res_mc_r3_r1": ("R3", "R1")}              # strings of each ratio
SLOPE_ROW = "mc_slope"   # the channel's slope, against the root sum of squares of the mismatch budget


class MatchingError(ValueError):
    pass


def hand_figures(kit):
    """Hand sigma of each Monte Carlo row of our own, by row name."""
    unit = cells.units(kit)["mirror"]
    figures = {}
    for row, current in MIRROR_ROWS.items():
        figures[row] = sizing.ratio_sigma(kit, unit.kind, current, unit.w, unit.l, unit.stack, cells.MIRROR_INPUTS)
    resistor = cells.units(kit)["res"]
    for row, (string, reference) in RESISTOR_ROWS.items():
        figures[row] = sizing.resistor_ratio_sigma(kit, resistor.w, resistor.l, cells.RES_STRINGS[string],
                                                   cells.RES_STRINGS[reference])
    figures[SLOPE_ROW] = hand_analysis.budget(kit)[1]
    return figures


def agrees(measured, hand, factor=FACTOR):
    """Whether a measured sigma lies within factor of the hand figure, either way, with the same sign."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value != 0 for value in (measured, hand)):
        raise MatchingError(f"cannot compare {measured!r} with {hand!r}")
    if hand < 0:
        raise MatchingError(f"a hand sigma of {hand!r}")
    return hand / factor <= measured <= hand * factor


def measured_figures(path, rows):
    """The value that signoff's report gives each row, as figure spec.ROW, or as spec.ROW.schematic where the row's
    cell is measured on its schematic netlist too, as pwm_channel's rows are."""
    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"{path} is missing")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MatchingError(f"{path} holds no figures: {error}") from None
    values = {}
    for row in rows:
        entry = figures.get(f"spec.{row}", figures.get(f"spec.{row}.schematic"))
        if entry is None:
            raise MatchingError(f"{path} has no figure spec.{row} or spec.{row}.schematic")
        values[row] = entry
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compares the Monte Carlo rows of a signoff report with the hand "
                                                 "figures of the sizing.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("report", help="report.json of a signoff run that measured the rows")
    args = parser.parse_args(argv)
    try:
        kit = tech.load(args.kit)
        hand = hand_figures(kit)
        measured = measured_figures(args.report, hand)
        misses = []
        for row, figure in hand.items():
            ok = agrees(measured[row], figure)
            print(f"{row}: {measured[row]:.4%} measured, {figure:.4%} by hand, {'agree' if ok else 'DIFFER'}")
            if not ok:
                misses.append(row)
    except (tech.UnknownKit, MatchingError, sizing.Unreached) as error:
        print(f"MATCHING ERROR {args.kit}: {error}")
        return 1
    print(f"MATCHING {'FAIL ' + ' '.join(misses) if misses else 'PASS'} {kit.NAME}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
