import dataclasses
import functools
import math

from .topology import Unit

THERMAL_VOLTAGE = 0.025852   # V at 27 C
WIDTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 5.0)
MAX_STACK = 16


class Unreached(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class MirrorUnit:
    unit: Unit
    gm_id: float             # 1/V
    sigma: float             # of the ratio, relative
    area: float              # um2 of gate in one unit


def _forward(v):
    """EKV forward current, normalised to the specific current, at a normalised pinch-off to source voltage v."""
    return math.log1p(math.exp(v / 2)) ** 2 if v < 80 else (v / 2) ** 2


def _forward_inverse(value):
    return 2 * math.log(math.expm1(math.sqrt(value)))


def gm_over_id(kit, kind, current, w, l):
    """EKV gm/Id in saturation of a device of w/l (um) at current (A)."""
    if current <= 0 or w <= 0 or l <= 0:
        raise ValueError(f"gm/Id needs a positive current and size, not {current} A, {w}/{l}")
    v = _forward_inverse(current / (kit.SPECIFIC_CURRENT[kind] * w / l))
    share = math.exp(v / 2) / (1 + math.exp(v / 2))
    return share / (math.log1p(math.exp(v / 2)) * kit.SLOPE_FACTOR[kind] * THERMAL_VOLTAGE)


def _stack_current(pinch, segment):
    """Saturation current of a series stack whose devices have the normalised pinch-off voltages pinch."""
    low, high = 0.0, segment * _forward(pinch[0])
    for _ in range(100):
        current = (low + high) / 2
        source, carried = 0.0, True
        for index, level in enumerate(pinch):
            left = _forward(level - source) - current / segment
            if index < len(pinch) - 1:
                if left <= 0:
                    carried = False
                    break
                source = level - _forward_inverse(left)
        if carried and left >= 0:
            low = current
        else:
            high = current
    return low


def stack_weights(kit, kind, current, w, l, stack):
    """Relative current change (1/V) for a threshold shift of each device of a saturated stack, source end first.

    The drain end, with the least inversion charge, weighs most, so a stack matches like fewer devices than it holds."""
    if current <= 0 or w <= 0 or l <= 0 or stack < 1:
        raise ValueError(f"stack weights need a positive current, size and count, not {current} A, {w}/{l} x {stack}")
    slope = kit.SLOPE_FACTOR[kind]
    segment = kit.SPECIFIC_CURRENT[kind] * w / l
    level = _forward_inverse(current * stack / segment)
    nominal = _stack_current([level] * stack, segment)
    step = 1e-4   # V of threshold
    weights = []
    for index in range(stack):
        pinch = [level] * stack
        pinch[index] -= step / (slope * THERMAL_VOLTAGE)
        weights.append((nominal - _stack_current(pinch, segment)) / (nominal * step))
    return weights


def ratio_sigma(kit, kind, current, w, l, stack, inputs, outputs=1):
    """Relative sigma of the output/input ratio of a mirror whose unit is a stack of w/l devices, from threshold mismatch."""
    spread = math.sqrt(sum(weight ** 2 for weight in stack_weights(kit, kind, current, w, l, stack)))
    return spread * kit.AVT[kind] / math.sqrt(w * l) * math.sqrt(1 / outputs + 1 / inputs)


def lengths(kit):
    """Device lengths that the hand analysis tries: whole microns up to the model's longest."""
    return [float(length) for length in range(1, int(kit.L_MAX) + 1)] + ([kit.L_MAX] if kit.L_MAX % 1 else [])


def least_area_unit(kit, kind, current, inputs, target, stack, name="unit"):
    """The unit of stack devices with the least gate area whose ratio sigma is within target."""
    if target <= 0 or stack < 1:
        raise ValueError(f"target sigma {target} and stack {stack} must be positive")
    best = None
    for w in WIDTHS:
        for l in lengths(kit):
            sigma = ratio_sigma(kit, kind, current, w, l, stack, inputs)
            if sigma <= target and (best is None or (w * l, w) < (best.area / stack, best.unit.w)):
                unit = Unit(kind, w, l, stack, name, stacked=True)
                best = MirrorUnit(unit, gm_over_id(kit, kind, current, w, stack * l), sigma, w * l * stack)
    if best is None:
        raise Unreached(f"no {kind} unit up to {max(WIDTHS)} um wide with {stack} x {kit.L_MAX} um reaches {target:.2%}")
    return best


@functools.cache
def mirror_unit(kit, kind, current, inputs, target, name="unit"):
    """The unit of the fewest devices in series whose ratio sigma is within target, and of those the least gate area.

    Simulation time grows with the device count, so depth comes before area."""
    for stack in range(1, MAX_STACK + 1):
        try:
            return least_area_unit(kit, kind, current, inputs, target, stack, name)
        except Unreached:
            continue
    raise Unreached(f"no {kind} unit of up to {MAX_STACK} devices in series reaches {target:.2%}")


# RESISTOR UNIT

@dataclasses.dataclass(frozen=True)
class ResistorUnit:
    unit: Unit
    resistance: float        # ohm at tt, of the unit as rounded


def resistance(kit, w, l):
    """Hand model of the kit's rpoly, w by l um, at tt: the body over its effective size and both heads, in ohm."""
    if w < kit.RPOLY_W_MIN or l < kit.RPOLY_L_MIN:
        raise ValueError(f"rpoly {w}/{l} is under the least size {kit.RPOLY_W_MIN}/{kit.RPOLY_L_MIN} um")
    numerator, offset = kit.RPOLY_HEAD
    return kit.RPOLY_SHEET * (l + kit.RPOLY_DL) / (w + kit.RPOLY_DW) + 2 * numerator / (w + offset)


def resistor_unit(kit, target, name="unit"):
    """The rpoly unit of the kit's width nearest to target ohm at tt, its length on the generator's grid."""
    w = kit.RPOLY_W
    numerator, offset = kit.RPOLY_HEAD
    body = target - 2 * numerator / (w + offset)
    exact = body * (w + kit.RPOLY_DW) / kit.RPOLY_SHEET - kit.RPOLY_DL
    if not exact >= kit.RPOLY_L_MIN:
        raise ValueError(f"{target} ohm needs an rpoly {exact:.3f} um long, under the least length {kit.RPOLY_L_MIN} um")
    steps = round(exact / kit.RPOLY_GRID)
    l = round(steps * kit.RPOLY_GRID, 6)
    return ResistorUnit(Unit("rpoly", w, l, name=name), resistance(kit, w, l))


# RESISTOR RATIOS

def resistor_sigma(kit, w, l):
    """Relative sigma of one w x l um unit resistor of the kind rpoly, from the kit's local variation."""
    if w <= 0 or l <= 0:
        raise ValueError(f"a resistor needs a positive size, not {w} x {l} um")
    constants = kit.RESISTOR_MISMATCH
    sheet = constants["sheet"] / math.sqrt(w * l)
    width = constants["width"] / math.sqrt(l) / w
    length = constants["length"] / math.sqrt(w) / l
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


def resistor_ratio_sigma(kit, w, l, units, reference):
    """Relative sigma of the ratio of a string of units unit resistors in series to a string of reference units."""
    if units < 1 or reference < 1:
        raise ValueError(f"strings of {units} and {reference} units")
    return resistor_sigma(kit, w, l) * math.sqrt(1 / units + 1 / reference)


# MIM ARRAY

@dataclasses.dataclass(frozen=True)
class CapArray:
    rows: int
    columns: int
    unit: float              # F of one unit

    @property
    def count(self):
        return self.rows * self.columns

    @property
    def total(self):
        return self.count * self.unit


def unit_capacitance(kit, w, l):
    """Capacitance (F) of one w x l um MIM unit by the kit's model: area on the grown sides, and perimeter."""
    if not (0 < w < math.inf and 0 < l < math.inf):
        raise ValueError(f"a MIM unit needs a positive size, not {w} x {l} um")
    grow = kit.CMIM_GROW
    return kit.CMIM_AREA * (w + grow) * (l + grow) + kit.CMIM_PERIMETER * 2 * (w + l)


def cap_array(kit, target, w, l):
    """The near-square array of w x l units, with as many columns as rows or one more, whose capacitance lies nearest
    target. Of two equally near, the smaller is taken."""
    if not 0 < target < math.inf:
        raise ValueError(f"a capacitance target of {target} F")
    unit = unit_capacitance(kit, w, l)
    best, rows = None, 1
    while True:
        for columns in (rows, rows + 1):
            shape = CapArray(rows, columns, unit)
            if best is None or abs(shape.total - target) < abs(best.total - target):
                best = shape
            if shape.total >= target:
                return best
        rows += 1


def cap_unit(kit, target, grid=0.05):
    """The side (um) on grid of the square MIM unit whose capacitance at tt lies nearest target (F)."""
    if not 0 < target < math.inf:
        raise ValueError(f"a unit capacitance target of {target} F")
    area, perimeter, grow = kit.CMIM_AREA, kit.CMIM_PERIMETER, kit.CMIM_GROW
    # area (s + grow)^2 + 4 perimeter s = target
    b = 2 * area * grow + 4 * perimeter
    c = area * grow ** 2 - target
    exact = (-b + math.sqrt(b * b - 4 * area * c)) / (2 * area)
    low = math.floor(exact / grid) * grid
    sides = [round(side, 6) for side in (low, low + grid) if side > 0]
    if not sides:
        raise ValueError(f"{target} F needs a MIM unit smaller than the {grid} um grid")
    return min(sides, key=lambda side: (abs(unit_capacitance(kit, side, side) - target), side))
