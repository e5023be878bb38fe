"""Hand analysis: unit sizes from the kits' mismatch constants and an EKV model of each device."""

import dataclasses
import math

from .primitives import Unit

THERMAL_VOLTAGE = 0.025852   # V at 27 C
WIDTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 5.0)


@dataclasses.dataclass(frozen=True)
class MirrorUnit:
    unit: Unit
    gm_id: float             # 1/V
    sigma: float             # of the ratio, relative
    area: float              # um2 of gate in one unit


def gm_over_id(kit, kind, current, w, l):
    """EKV gm/Id of a device of w/l (um) at current (A)."""
    if current <= 0 or w <= 0 or l <= 0:
        raise ValueError(f"gm/Id needs a positive current and size, not {current} A, {w}/{l}")
    slope = kit.SLOPE_FACTOR[kind]
    inversion = current / (kit.SPECIFIC_CURRENT[kind] * w / l)
    return 2 / (slope * THERMAL_VOLTAGE * (1 + math.sqrt(1 + 4 * inversion)))


def ratio_sigma(kit, kind, current, w, l_total, inputs, outputs=1):
    """Relative sigma of the output/input ratio of a mirror of unit w/l_total, from threshold mismatch."""
    per_unit = kit.AVT[kind] / math.sqrt(w * l_total)
    return gm_over_id(kit, kind, current, w, l_total) * per_unit * math.sqrt(1 / outputs + 1 / inputs)


def lengths(kit):
    """Device lengths that the hand analysis tries: whole microns up to the model's longest."""
    return [float(length) for length in range(1, int(kit.L_MAX) + 1)] + ([kit.L_MAX] if kit.L_MAX % 1 else [])


def mirror_unit(kit, kind, current, inputs, target, stack, name="unit"):
    """The unit of stack devices with the least gate area whose ratio sigma is within target."""
    if target <= 0 or stack < 1:
        raise ValueError(f"target sigma {target} and stack {stack} must be positive")
    best = None
    for w in WIDTHS:
        for l in lengths(kit):
            sigma = ratio_sigma(kit, kind, current, w, stack * l, inputs)
            if sigma <= target and (best is None or (w * l, w) < (best.area / stack, best.unit.w)):
                best = MirrorUnit(Unit(kind, w, l, stack, name), gm_over_id(kit, kind, current, w, stack * l), sigma, w * l * stack)
    if best is None:
        raise ValueError(f"no {kind} unit up to {max(WIDTHS)} um wide with {stack} x {kit.L_MAX} um reaches {target:.2%}")
    return best
