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



# CHANNEL: DEVICE MODELS

BOLTZMANN = 8.617333e-5      # V/K, k/q
CELSIUS = 273.15
COLD = -40.0                 # C, of the ss_cold corner


def thermal_voltage(temp):
    return BOLTZMANN * (temp + CELSIUS)


def emitter_voltage(kit, current, temp):
    """Veb (V) of one of the kit's PNPs, base and collector grounded, carrying current (A) into its emitter."""
    if not current > 0:
        raise ValueError(f"an emitter current of {current} A")
    pnp = kit.PNP
    if not all(pnp[key] > 0 for key in ("is", "nf", "bf", "eg")):
        raise ValueError(f"PNP constants {pnp} must be positive")
    area = math.prod(pnp["size"]) if pnp["area"] else 1.0
    ratio = (temp + CELSIUS) / (pnp["tnom"] + CELSIUS)
    vt = thermal_voltage(temp)
    saturation = pnp["is"] * area * ratio ** (pnp["xti"] / pnp["nf"]) * math.exp((ratio - 1) * pnp["eg"] / (pnp["nf"] * vt))
    gain = pnp["bf"] * ratio ** pnp["xtb"]
    return pnp["nf"] * vt * math.log(current / (saturation * (1 + 1 / gain)))


def resistor_drift(kit, temp, card=True):
    """R(temp)/R(27 C) of the kit's rpoly by its card's TC; 1 where card is False (SKY130 as ngspice simulates it)."""
    if not card:
        return 1.0
    tc1, tc2, reference = kit.RPOLY_TC

    def factor(t):
        return 1 + tc1 * (t - reference) + tc2 * (t - reference) ** 2

    return factor(temp) / factor(27.0)


def gate_voltage_cold(kit, kind, current, w, length):
    """|Vgs| (V) of a saturated w/length um device, or stack of that total length, at ss and -40 C, from the EKV
    constants and the kit's cold threshold."""
    level = _forward_inverse(current / (kit.SPECIFIC_CURRENT[kind] * w / length))
    return kit.VT_COLD[kind] + kit.SLOPE_FACTOR[kind] * thermal_voltage(COLD) * level


# CHANNEL: DESIGN POINT
# Tpw = Tch k (Vsen/R1 - Ios)/Ims, with Ims = kms VBG/R2 and Ios = VBG/R3. The core carries VBG/R2 in each branch,
# so R3 = R2 and Ios is a copy of the core current, and R1 and k follow from the offset and the slope.
SW_HIGH = 0.5e-3             # s, Tch
SLOPE = 1.0e-3               # s/V, 1 us/mV
OFFSET = 0.4                 # V, Ios R1
SENSE = (0.5, 1.1)           # V, Vsen
SUPPLY = (2.7, 3.6)          # V
TEMPERATURES = (-40.0, 27.0, 125.0)
R2_UNITS = 12                # of the 100 kOhm unit
SINK_INPUTS = 20             # 1/kms
PNP_RATIO = 8                # emitters of Q2 to the one of Q1
SHIFT_UNITS = 2              # lift of the sink's cascode over V(IN): VBG 2/12

# Mismatch budget at 1 sigma (architecture, Budgets), and the targets that leave room for a 30-sample estimate
SINK_TARGET = 0.0040         # the Ims sink's ratio at 50 nA (design review, L1)
CHARGE_TARGET = 0.0045       # the charge mirror's slope-weighted ratio over the input range (L1)
SOURCE_TARGET = 0.0020       # each 1:1 copy of the core current, within the 0.3 % of the path to the sink
VBG_SHARE = 0.005            # of VBG
AMPLIFIER_SHARE = 0.0045     # of VBG, for the core amplifier's offset times the PTAT gain

# Headroom at ss, -40 C and 2.7 V
FOLLOWER_MARGIN = 0.3        # V of Vds that the follower keeps at Vsen 1.1 V (design review, L2)
SOURCE_VSG_MAX = 1.6         # V of the core's PMOS copies, so the core's gate line stays above 1.1 V


@dataclasses.dataclass(frozen=True)
class Bandgap:
    gain: float              # R2/R1b
    vbg: dict                # V at each of TEMPERATURES
    core: dict               # A, VBG/R2 at each of TEMPERATURES
    emitter: dict            # A in each PNP branch at each of TEMPERATURES

    @property
    def box(self):
        """(largest - least)/VBG(27 C) over TEMPERATURES."""
        values = list(self.vbg.values())
        return (max(values) - min(values)) / self.vbg[27.0]


def bandgap(kit, r2, card=False, gain=None):
    """The Banba core by hand: VBG = Veb(I_Q) + G Vt ln N, with I_Q = G Vt ln N/R2 and G = R2/R1b. Without gain, G is
    the one that zeroes dVBG/dT at 27 C. card carries the resistor's card TC, which SKY130's ngspice leaves out."""
    log_ratio = math.log(PNP_RATIO)

    def emitter(g, temp):
        return g * thermal_voltage(temp) * log_ratio / (r2 * resistor_drift(kit, temp, card))

    def vbg(g, temp):
        return emitter_voltage(kit, emitter(g, temp), temp) + g * thermal_voltage(temp) * log_ratio

    if gain is None:
        gain = 10.0
        for _ in range(30):
            drift = (vbg(gain, 28.0) - vbg(gain, 26.0)) / 2
            gain -= drift / (BOLTZMANN * log_ratio)
    return Bandgap(gain, {t: vbg(gain, t) for t in TEMPERATURES},
                   {t: vbg(gain, t) / (r2 * resistor_drift(kit, t, card)) for t in TEMPERATURES},
                   {t: emitter(gain, t) for t in TEMPERATURES})


# CHANNEL: UNITS

def slope_sigma(kit, kind, currents, w, l, stack, inputs):
    """Relative sigma of the two-point slope of a mirror's output over unit currents (low, high), from threshold
    mismatch: each device weighs (Ih wk(Ih) - Il wk(Il))/(Ih - Il)."""
    low, high = currents
    if not 0 < low < high:
        raise ValueError(f"a slope needs two rising currents, not {low} and {high} A")
    weights = zip(stack_weights(kit, kind, low, w, l, stack), stack_weights(kit, kind, high, w, l, stack))
    spread = math.sqrt(sum(((high * upper - low * lower) / (high - low)) ** 2 for lower, upper in weights))
    return spread * kit.AVT[kind] / math.sqrt(w * l) * math.sqrt(1 + 1 / inputs)


BOUNDED_WIDTHS = WIDTHS + (6.0, 8.0, 10.0, 12.0, 15.0, 20.0)


def bounded_unit(kit, kind, current, inputs, target, gate_max, name, currents=None):
    """The unit of the fewest devices in series, and of those the least gate area, whose sigma is within target and
    whose |Vgs| at ss and -40 C is at most gate_max (V) at current. With currents (low, high), the sigma is that of
    the two-point slope over them, and the gate bound holds at the high one."""
    for stack in range(1, MAX_STACK + 1):
        best = None
        for w in BOUNDED_WIDTHS:
            for l in lengths(kit):
                if gate_voltage_cold(kit, kind, current, w, stack * l) > gate_max:
                    continue
                if currents:
                    sigma = slope_sigma(kit, kind, currents, w, l, stack, inputs)
                else:
                    sigma = ratio_sigma(kit, kind, current, w, l, stack, inputs)
                if sigma > target:
                    continue
                if best is None or (w * l, w) < (best.area / stack, best.unit.w):
                    unit = Unit(kind, w, l, stack, name, stacked=True)
                    best = MirrorUnit(unit, gm_over_id(kit, kind, current, w, stack * l), sigma, w * l * stack)
        if best:
            return best
    raise Unreached(f"no {kind} unit of up to {MAX_STACK} devices reaches {target:.2%} with |Vgs| under {gate_max} V "
                    f"at ss, -40 C")


# CHANNEL: SIZES

CASCODE_L = 2.0              # um, the sink's cascode
SELF_CASCODE_L = 1.0         # um, the charge mirror's cascode, on the stacks' own gate line
SELF_CASCODE_WIDTH = 4        # the cascode's width over the stack's, which sets the stack's Vds
CORE_LOAD = (2.0, 4)         # um and depth of the core amplifier's NMOS and PMOS mirror units, of the longest devices
VI_PAIR = (20.0, 2.0)        # um, wide for a low Vsg, so the tail keeps its Vds at Vsen 1.1 V, ss, -40 C, 2.7 V
VI_LOAD = (2.0, 10.0)
FOLLOWER = (20.0, 1.0)
COMPENSATION = (40.0, 10.0)  # um of nhv gate on the follower's gate, for 0.5 pF or more of wiring on X
BIAS_N = (2.0, 10.0)         # um, the NB line's unit at the core current
BIAS_P = (16.0, 10.0)        # um, the PB line's unit, wide for a low saturation voltage in the V-I amplifier's tail
KICK = (2.0, 1.0)            # um, the start-up device
KILLERS = 4                  # nhv of the NB unit's size, gated by VBG, that hold the start-up off
WEAK_MAX = 0.3e-6            # A that the start-up's pull-up may draw at 3.6 V
TAIL_MAX = 2.0e-6            # A that the core amplifier's tail may draw at 3.6 V; it slews PBIAS at start-up
TAIL_LEAST = TAIL_MAX / 4     # A, the tail at 2.7 V and 125 C, where the pair's offset is sized
VR_TARGET = 0.8              # V

# CHANNEL: CDM, COMPARATOR AND LOGIC
# The comparator's pair is the library's pair_cc, and the steering switches and Cp are the library's tgate and
# cap_array. The second stage runs at the load's current density, so X rests at the load's gate voltage and the
# stage adds no systematic offset.
COMPARATOR_TAIL = 2          # PB units, 1 uA a side of the pair
COMPARATOR_LOAD = (2.0, 4.0)     # um, nhv, of the pair's mirror and the second stage
BUFFER_TAIL = 2              # PB widths, so the dummy node's follower sinks or sources the 1 uA reset currents
# Cp units on the dummy node. Its own few femtofarads put the follower's output pole above its mirror poles, and it
# rang at about 15 MHz; about 1 pF brings its unity gain near 4 MHz, under the mirrors' 12 MHz.
DUMMY_CAP_UNITS = 5
LOGIC_N, LOGIC_P = (1.0, 0.5), (2.0, 0.5)
DRIVE_N, DRIVE_P = (4.0, 0.5), (8.0, 0.5)    # um, GEOUT's last stage, about 10 ns into 1 pF at ss, -40 C


@dataclasses.dataclass(frozen=True)
class Channel:
    kit: str
    bandgap: Bandgap
    r_unit: float            # ohm
    r1_units: int
    k_inputs: int            # 1/k
    kms_inputs: int          # 1/kms
    vr_units: int            # of R2_UNITS below VR
    amplifier_offset: float  # V, sigma of the core amplifier
    units: dict              # name: Unit
    sizes: dict              # name: Size of the string counts

    @property
    def vbg(self):
        return self.bandgap.vbg[27.0]

    @property
    def core(self):
        return self.bandgap.core[27.0]

    @property
    def r1(self):
        return self.r1_units * self.r_unit

    @property
    def r2(self):
        return R2_UNITS * self.r_unit

    @property
    def sense_currents(self):
        return tuple(v / self.r1 for v in SENSE)

    @property
    def charge_currents(self):
        """Icp (A) at the ends of the input range."""
        return tuple((i - self.core) / self.k_inputs for i in self.sense_currents)

    @property
    def ims(self):
        return self.core / self.kms_inputs

    @property
    def slope(self):
        """dTpw/dVsen (s/V) = Tch (k/kms) R2/(R1 VBG)."""
        return SW_HIGH * self.kms_inputs / self.k_inputs * self.r2 / (self.r1 * self.vbg)

    def width(self, vsen):
        return SW_HIGH * (vsen / self.r1 - self.core) / self.k_inputs / self.ims

    @property
    def vr(self):
        return self.vbg * self.vr_units / R2_UNITS

    def swing(self, cp):
        """The largest Vc swing (V) on cp (F)."""
        return self.charge_currents[1] * SW_HIGH / cp


def _charge_inputs():
    """1/k, the same count in both kits: the nearest whole number to the mean of the kits' exact values."""
    from . import tech
    exact = []
    for name in sorted(tech.KITS):
        kit = tech.load(name)
        vbg = _core(kit).vbg[27.0]
        exact.append(SW_HIGH * SINK_INPUTS * R2_UNITS / (SLOPE * _r1_units(vbg) * vbg))
    return round(sum(exact) / len(exact))


def _r1_units(vbg):
    """R1 in units, so that Vos = Ios R1 = VBG R1/R2 lies nearest OFFSET."""
    return round(R2_UNITS * OFFSET / vbg)


def _library(name):
    from . import cells
    return getattr(cells, name)


@functools.cache
def _core(kit):
    unit = resistor_unit(kit, _library("RES_UNIT"))
    return bandgap(kit, R2_UNITS * unit.resistance, card=kit.RPOLY_TC_SIMULATED)


def amplifier_offset(kit, current, pair, load, top):
    """Input offset sigma (V) of the current-mirror OTA: the pair, and its two NMOS and one PMOS mirrors referred
    through their gm over the pair's, each device at half the tail current."""
    half = current / 2
    gm_pair = gm_over_id(kit, pair.kind, half, pair.w, pair.l)
    total = 2 * kit.AVT[pair.kind] ** 2 / (pair.w * pair.l)
    for mirror, count in ((load, 2), (top, 1)):
        # A stack is taken as one device of its whole length, which overstates its matching a little.
        length = mirror.l * mirror.stack
        ratio = gm_over_id(kit, mirror.kind, half, mirror.w, length) / gm_pair
        total += count * ratio ** 2 * 2 * kit.AVT[mirror.kind] ** 2 / (mirror.w * length)
    return math.sqrt(total)


def _core_amplifier(kit, current, target):
    """Pair of the kit's longest phv, widened in 1 um steps until the offset is within target (V)."""
    load_w, depth = CORE_LOAD
    load = Unit("nhv", load_w, kit.L_MAX, depth, "core_load", stacked=True)
    top = Unit("phv", load_w, kit.L_MAX, depth, "core_top", stacked=True)
    for w in range(1, 201):
        pair = Unit("phv", float(w), kit.L_MAX, name="core_pair")
        offset = amplifier_offset(kit, current, pair, load, top)
        if offset <= target:
            return pair, load, top, offset
    raise Unreached(f"no core pair up to 200 um wide reaches an offset of {target * 1e3:.2f} mV")


def pull_up(kit, maximum, name):
    """A pull-up of the kit's narrowest, longest phv with its gate at VSS, stacked until it draws at most maximum (A)
    at 3.6 V with a threshold 0.3 V under the cold one."""
    level = (SUPPLY[1] - kit.VT_COLD["phv"] + 0.3) / (kit.SLOPE_FACTOR["phv"] * THERMAL_VOLTAGE)
    for stack in range(1, MAX_STACK + 1):
        current = kit.SPECIFIC_CURRENT["phv"] * kit.W_MIN / (stack * kit.L_MAX) * _forward(level)
        if current <= maximum:
            return Unit("phv", kit.W_MIN, kit.L_MAX, stack, name, stacked=True)
    raise Unreached(f"no pull-up of up to {MAX_STACK} devices draws under {maximum} A")


@functools.cache
def channel(kit):
    """The channel of kit by hand analysis: strings, ratios and every device size of the reference module and the
    V-I converter."""
    from .topology import Size
    core = _core(kit)
    res = resistor_unit(kit, _library("RES_UNIT"), "res")
    vbg = core.vbg[27.0]
    r2 = R2_UNITS * res.resistance
    r1_units = _r1_units(vbg)
    k_inputs = _charge_inputs()
    current = core.core[27.0]
    low, high = ((v / (r1_units * res.resistance) - current) / k_inputs for v in SENSE)
    if not 0 < low < high:
        raise Unreached(f"{kit.NAME}: the charge current runs from {low:.3g} to {high:.3g} A")

    source = bounded_unit(kit, "phv", current, 1, SOURCE_TARGET, SOURCE_VSG_MAX, "source").unit
    sink = mirror_unit(kit, "nhv", current / SINK_INPUTS, SINK_INPUTS, SINK_TARGET, "ims").unit
    gate_max = SUPPLY[0] - SENSE[1] - FOLLOWER_MARGIN
    charge = bounded_unit(kit, "phv", high, k_inputs, CHARGE_TARGET, gate_max, "charge", currents=(low, high)).unit
    pair, load, top, offset = _core_amplifier(kit, TAIL_LEAST, AMPLIFIER_SHARE * vbg / (core.gain + 1))
    ptat = resistor_unit(kit, r2 / core.gain, "ptat").unit
    vr_units = round(R2_UNITS * VR_TARGET / vbg)

    units = {
        "res": res.unit, "ptat": ptat, "pnp": Unit("pnp", *kit.PNP["size"], name="pnp"),
        "source": source, "core_pair": pair, "core_load": load, "core_top": top,
        "ims": sink, "ims_cascode": Unit("nhv", sink.w, CASCODE_L, name="ims_cascode"),
        "charge": charge, "charge_cascode": Unit("phv", charge.w * SELF_CASCODE_WIDTH, SELF_CASCODE_L, name="charge_cascode"),
        "vi_pair": Unit("phv", *VI_PAIR, name="vi_pair"), "vi_load": Unit("nhv", *VI_LOAD, name="vi_load"),
        "vi_top": Unit("phv", *VI_LOAD, name="vi_top"), "follower": Unit("nhv", *FOLLOWER, name="follower"),
        "compensation": Unit("nhv", *COMPENSATION, name="compensation"),
        "nbias": Unit("nhv", *BIAS_N, name="nbias"), "pbias": Unit("phv", *BIAS_P, name="pbias"),
        "kick": Unit("nhv", *KICK, name="kick"), "weak": pull_up(kit, WEAK_MAX, "weak"),
        "core_tail": pull_up(kit, TAIL_MAX, "core_tail"),
        "comparator_load": Unit("nhv", *COMPARATOR_LOAD, name="comparator_load"),
        "buffer_tail": Unit("phv", BIAS_P[0] * BUFFER_TAIL, BIAS_P[1], name="buffer_tail"),
        "logic_n": Unit("nhv", *LOGIC_N, name="logic_n"), "logic_p": Unit("phv", *LOGIC_P, name="logic_p"),
        "drive_n": Unit("nhv", *DRIVE_N, name="drive_n"), "drive_p": Unit("phv", *DRIVE_P, name="drive_p"),
    }
    library = _library("units")(kit)
    units.update({name: library[name] for name in ("pair", "switch_n", "switch_p", "cap")})
    sizes = {"r1": Size("r1_stack", r1_units), "r2": Size("r2_stack", R2_UNITS), "shift": Size("shift_stack", SHIFT_UNITS),
             "vr_top": Size("vr_top_stack", R2_UNITS - vr_units), "vr_bottom": Size("vr_bottom_stack", vr_units)}
    return Channel(kit.NAME, core, res.resistance, r1_units, k_inputs, SINK_INPUTS, vr_units, offset, units, sizes)


# CHANNEL: TABLES
# Cp of cap_array at tt as signoff extract gives it (design review, L5), against the 45 pF of the model.
EXTRACTED_CP = {"sky130": 47.56e-12, "sg13g2": 45.58e-12}

# Areas (um2) of the library's test cells from signoff's LVS at commit 94df0a6, and of one PNP as the kit's generator
# draws it (sky130_fd_pr__pnp_05v5_W3p40L3p40 in Magic, pnpMPA 2/2 um in KLayout).
LIBRARY_AREA = {
    "sky130": {"mirror_1to20": 32339, "res_ratio": 17348, "cap_array": 42329, "tgate": 72, "pair_cc": 408, "pnp": 180},
    "sg13g2": {"mirror_1to20": 30379, "res_ratio": 5454, "cap_array": 52658, "tgate": 90, "pair_cc": 588, "pnp": 51},
}
# Cost of one simulated conversion per device, s, at the slowest corner with KLU and the 2 us cap: the extracted
# mirror_1to20 in the cost study (0.58 and 2.07 s/ms for 230 and 368 devices, 4 ms a conversion).
CONVERSION_COST = {"sky130": 0.58 * 4 / 230, "sg13g2": 2.07 * 4 / 368}
CONVERSIONS = 205            # of one kit's CI run (architecture, Budgets)


def mos_footprint(kit):
    """(factor on gate area, least area) of a MOS device in um2, from mirror_1to20 and tgate as laid out."""
    area = LIBRARY_AREA[kit.NAME]
    mirror = _library("units")(kit)
    unit, cascode = mirror["mirror"], mirror["cascode"]
    units = _library("MIRROR_INPUTS") + 1 + 2
    gate = units * (unit.w * unit.l * unit.stack + cascode.w * cascode.l)
    return area["mirror_1to20"] / gate, area["tgate"] / 2


def device_area(kit, kind, params):
    """Estimated layout area (um2) of one device of a flat netlist, with its share of rings and wiring."""
    area = LIBRARY_AREA[kit.NAME]
    if kind in ("nhv", "phv"):
        factor, least = mos_footprint(kit)
        return max(factor * params["w"] * params["l"], least)
    if kind == "rpoly":
        unit = resistor_unit(kit, _library("RES_UNIT"))
        strings = sum(_library("RES_STRINGS").values()) + 2 * _library("RES_DUMMIES")
        return area["res_ratio"] / strings * params["l"] / unit.unit.l
    if kind == "pnp":
        return area["pnp"]
    if kind == "cmim":
        return area["cap_array"] / math.prod(_library("cap_shape")())
    raise ValueError(f"no area model for a {kind}")


def _flat(kit, circuit):
    from . import channel
    named = channel.sizes(kit)
    devices = []
    for path, kind, _, params in circuit.flat(named):
        values = {key: (named[value.symbol] if hasattr(value, "symbol") else value) for key, value in params.items()}
        devices.append((path, kind, values))
    return devices


def area_table(kit):
    """Rows (block, devices, um2) of the channel's blocks in kit."""
    from . import channel
    rows = []
    for name, circuit in channel.circuits(kit).items():
        if name == channel.TOP:
            continue
        devices = _flat(kit, circuit)
        rows.append((name, len(devices), sum(device_area(kit, kind, params) for _, kind, params in devices)))
    return rows


def cost_estimate(kit):
    """(devices of the channel, s a conversion, core-s of one kit's CI) at the slowest corner."""
    devices = sum(row[1] for row in area_table(kit))
    each = devices * CONVERSION_COST[kit.NAME]
    return devices, each, each * CONVERSIONS


def current_table(kit, card=True):
    """Rows (temperature, core current, Ims, Icp at 0.5 and 1.1 V, swing on the model's Cp and on the extracted Cp)
    over TEMPERATURES, the resistors following the card's TC where card is True (design review, L6)."""
    design = channel(kit)
    core = bandgap(kit, design.r2, card=card, gain=design.bandgap.gain)
    rows = []
    for temp in TEMPERATURES:
        drift = resistor_drift(kit, temp, card)
        current = core.core[temp]
        low, high = ((v / (design.r1 * drift) - current) / design.k_inputs for v in SENSE)
        rows.append((temp, current, current / design.kms_inputs, low, high, high * SW_HIGH / _library("CAP_TARGET"),
                     high * SW_HIGH / EXTRACTED_CP[kit.NAME]))
    return rows


def budget(kit):
    """Rows (entry, relative sigma of the slope) of the mismatch budget by hand, and their root sum of squares.

    The slope Tch (k/kms) R2/(R1 VBG) moves with each mirror ratio, the copy of the core current into the sink, R2/R1
    and VBG. VBG moves with the amplifier's offset and the copies' mismatch times G + 1, and with R2/R1b on its PTAT
    part."""
    design = channel(kit)
    units = design.units
    res, ptat, source = units["res"], units["ptat"], units["source"]
    low, high = design.charge_currents
    charge, sink = units["charge"], units["ims"]
    copy = ratio_sigma(kit, source.kind, design.core, source.w, source.l, source.stack, 1)
    gain = design.bandgap.gain
    ptat_part = gain * thermal_voltage(27.0) * math.log(PNP_RATIO) / design.vbg
    string = resistor_sigma(kit, res.w, res.l) / math.sqrt(R2_UNITS)
    vbg_terms = [design.amplifier_offset * (gain + 1) / design.vbg,
                 copy * thermal_voltage(27.0) * (gain + 1) / design.vbg,
                 ptat_part * math.hypot(string, resistor_sigma(kit, ptat.w, ptat.l))]
    rows = [
        ("charge mirror, slope-weighted", slope_sigma(kit, charge.kind, (low, high), charge.w, charge.l, charge.stack,
                                                      design.k_inputs)),
        ("Ims sink at its current", ratio_sigma(kit, sink.kind, design.ims, sink.w, sink.l, sink.stack, design.kms_inputs)),
        ("core current into the sink", copy),
        ("VBG", math.sqrt(sum(term ** 2 for term in vbg_terms))),
        ("R2/R1", resistor_ratio_sigma(kit, res.w, res.l, R2_UNITS, design.r1_units)),
    ]
    return rows, math.sqrt(sum(sigma ** 2 for _, sigma in rows))


def report(kit):
    """The hand analysis of the channel in kit, as text."""
    design = channel(kit)
    low, high = design.charge_currents
    lines = [f"hand analysis of the channel, {kit.NAME}",
             f"R unit {design.r_unit / 1e3:.3f} kOhm, R1 {design.r1_units} units, R2 = R3 {R2_UNITS} units, "
             f"R1b {design.units['ptat'].l:g} um long (G = R2/R1b = {design.bandgap.gain:.3f})",
             f"1/k {design.k_inputs}, 1/kms {design.kms_inputs}, VR tap {design.vr_units} of {R2_UNITS} units",
             f"VBG {design.vbg:.4f} V, box {design.bandgap.box:.3%} over -40 to 125 C, VR {design.vr:.3f} V",
             f"core current = Ios {design.core * 1e6:.4f} uA, Ims {design.ims * 1e9:.2f} nA",
             f"Isen {design.sense_currents[0] * 1e6:.3f} to {design.sense_currents[1] * 1e6:.3f} uA, "
             f"Icp {low * 1e9:.2f} to {high * 1e9:.2f} nA",
             f"slope {design.slope * 1e3:.4f} us/mV, Tpw {design.width(SENSE[0]) * 1e6:.1f} to "
             f"{design.width(SENSE[1]) * 1e6:.1f} us",
             f"core amplifier offset {design.amplifier_offset * 1e3:.3f} mV, "
             f"{design.amplifier_offset * (design.bandgap.gain + 1) / design.vbg:.3%} of VBG",
             "units:"]
    for name, unit in design.units.items():
        depth = f" x {unit.stack}" if unit.stacked else ""
        lines.append(f"  {name}: {unit.kind}{depth} {unit.w:g}/{unit.l:g} um")
    lines.append("temperature, core uA, Ims nA, Icp at 0.5 and 1.1 V nA, swing on 45 pF and on the extracted Cp V:")
    for card in sorted({kit.RPOLY_TC_SIMULATED, True}):
        lines.append("  resistors with the card's TC" if card else "  resistors as ngspice simulates them (no TC)")
        for temp, current, ims, low, high, swing, extracted in current_table(kit, card):
            lines.append(f"  {temp:5.0f} C  {current * 1e6:.3f}  {ims * 1e9:.2f}  {low * 1e9:.2f}  {high * 1e9:.2f}  "
                         f"{swing:.3f}  {extracted:.3f}")
    rows, total = budget(kit)
    lines.append("mismatch budget of the slope, sigma:")
    lines += [f"  {name}: {sigma:.3%}" for name, sigma in rows]
    lines.append(f"  total: {total:.3%}")
    lines.append("block, devices, estimated area um2:")
    rows = area_table(kit)
    for name, devices, area in rows:
        lines.append(f"  {name}: {devices}, {area:,.0f}")
    lines.append(f"  channel: {sum(row[1] for row in rows)}, {sum(row[2] for row in rows):,.0f} against 100,000")
    devices, each, total = cost_estimate(kit)
    lines.append(f"cost at the slowest corner: {each:.1f} s a conversion, {total:,.0f} core-s for {CONVERSIONS} conversions")
    return "\n".join(lines)


def main(argv=None):
    import argparse
    from . import tech
    parser = argparse.ArgumentParser(description="Prints the hand analysis of the channel.")
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    print(report(tech.load(args.kit)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
