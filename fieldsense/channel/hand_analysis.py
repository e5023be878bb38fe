import argparse
import dataclasses
import functools
import math

from .. import cells, sizing, tech
from ..topology import Size, Unit
from . import TOP, circuits, sizes

# The channel's hand analysis, above the library's cells, whose units it takes, and the blocks' schematics, whose
# devices it counts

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
    level = sizing._forward_inverse(current / (kit.SPECIFIC_CURRENT[kind] * w / length))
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
    weights = zip(sizing.stack_weights(kit, kind, low, w, l, stack), sizing.stack_weights(kit, kind, high, w, l, stack))
    spread = math.sqrt(sum(((high * upper - low * lower) / (high - low)) ** 2 for lower, upper in weights))
    return spread * kit.AVT[kind] / math.sqrt(w * l) * math.sqrt(1 + 1 / inputs)


BOUNDED_WIDTHS = sizing.WIDTHS + (6.0, 8.0, 10.0, 12.0, 15.0, 20.0)


def bounded_unit(kit, kind, current, inputs, target, gate_max, name, currents=None):
    """The unit of the fewest devices in series, and of those the least gate area, whose sigma is within target and
    whose |Vgs| at ss and -40 C is at most gate_max (V) at current. With currents (low, high), the sigma is that of
    the two-point slope over them, and the gate bound holds at the high one."""
    for stack in range(1, sizing.MAX_STACK + 1):
        best = None
        for w in BOUNDED_WIDTHS:
            for l in sizing.lengths(kit):
                if gate_voltage_cold(kit, kind, current, w, stack * l) > gate_max:
                    continue
                if currents:
                    sigma = slope_sigma(kit, kind, currents, w, l, stack, inputs)
                else:
                    sigma = sizing.ratio_sigma(kit, kind, current, w, l, stack, inputs)
                if sigma > target:
                    continue
                if best is None or (w * l, w) < (best.area / stack, best.unit.w):
                    unit = Unit(kind, w, l, stack, name, stacked=True)
                    best = sizing.MirrorUnit(unit, sizing.gm_over_id(kit, kind, current, w, stack * l), sigma,
                                             w * l * stack)
        if best:
            return best
    raise sizing.Unreached(f"no {kind} unit of up to {sizing.MAX_STACK} devices reaches {target:.2%} with |Vgs| under "
                           f"{gate_max} V at ss, -40 C")


# CHANNEL: SIZES
# The counts that only a block's schematic takes (the start-up's killers, the comparator's tail units and the Cp
# units on the dummy node) sit in that block's module.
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
WEAK_MAX = 0.3e-6            # A that the start-up's pull-up may draw at 3.6 V
TAIL_MAX = 2.0e-6            # A that the core amplifier's tail may draw at 3.6 V; it slews PBIAS at start-up
TAIL_LEAST = TAIL_MAX / 4     # A, the tail at 2.7 V and 125 C, where the pair's offset is sized
VR_TARGET = 0.8              # V

# CHANNEL: CDM, COMPARATOR AND LOGIC
# The comparator's pair is the library's pair_cc, and the steering switches and Cp are the library's tgate and
# cap_array. The second stage runs at the load's current density, so X rests at the load's gate voltage and the
# stage adds no systematic offset.
COMPARATOR_LOAD = (2.0, 4.0)     # um, nhv, of the pair's mirror and the second stage
BUFFER_TAIL = 2              # PB widths, so the dummy node's follower sinks or sources the 1 uA reset currents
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
    exact = []
    for name in sorted(tech.KITS):
        kit = tech.load(name)
        vbg = _core(kit).vbg[27.0]
        exact.append(SW_HIGH * SINK_INPUTS * R2_UNITS / (SLOPE * _r1_units(vbg) * vbg))
    return round(sum(exact) / len(exact))


def _r1_units(vbg):
    """R1 in units, so that Vos = Ios R1 = VBG R1/R2 lies nearest OFFSET."""
    return round(R2_UNITS * OFFSET / vbg)


@functools.cache
def _core(kit):
    unit = sizing.resistor_unit(kit, cells.RES_UNIT)
    return bandgap(kit, R2_UNITS * unit.resistance, card=kit.RPOLY_TC_SIMULATED)


def amplifier_offset(kit, current, pair, load, top):
    """Input offset sigma (V) of the current-mirror OTA: the pair, and its two NMOS and one PMOS mirrors referred
    through their gm over the pair's, each device at half the tail current."""
    half = current / 2
    gm_pair = sizing.gm_over_id(kit, pair.kind, half, pair.w, pair.l)
    total = 2 * kit.AVT[pair.kind] ** 2 / (pair.w * pair.l)
    for mirror, count in ((load, 2), (top, 1)):
        # A stack is taken as one device of its whole length, which overstates its matching a little.
        length = mirror.l * mirror.stack
        ratio = sizing.gm_over_id(kit, mirror.kind, half, mirror.w, length) / gm_pair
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
    raise sizing.Unreached(f"no core pair up to 200 um wide reaches an offset of {target * 1e3:.2f} mV")


def pull_up(kit, maximum, name):
    """A pull-up of the kit's narrowest, longest phv with its gate at VSS, stacked until it draws at most maximum (A)
    at 3.6 V with a threshold 0.3 V under the cold one."""
    level = (SUPPLY[1] - kit.VT_COLD["phv"] + 0.3) / (kit.SLOPE_FACTOR["phv"] * sizing.THERMAL_VOLTAGE)
    for stack in range(1, sizing.MAX_STACK + 1):
        current = kit.SPECIFIC_CURRENT["phv"] * kit.W_MIN / (stack * kit.L_MAX) * sizing._forward(level)
        if current <= maximum:
            return Unit("phv", kit.W_MIN, kit.L_MAX, stack, name, stacked=True)
    raise sizing.Unreached(f"no pull-up of up to {sizing.MAX_STACK} devices draws under {maximum} A")


@functools.cache
def channel(kit):
    """The channel of kit by hand analysis: strings, ratios and every device size of the reference module and the
    V-I converter."""
    core = _core(kit)
    res = sizing.resistor_unit(kit, cells.RES_UNIT, "res")
    vbg = core.vbg[27.0]
    r2 = R2_UNITS * res.resistance
    r1_units = _r1_units(vbg)
    k_inputs = _charge_inputs()
    current = core.core[27.0]
    low, high = ((v / (r1_units * res.resistance) - current) / k_inputs for v in SENSE)
    if not 0 < low < high:
        raise sizing.Unreached(f"{kit.NAME}: the charge current runs from {low:.3g} to {high:.3g} A")

    source = bounded_unit(kit, "phv", current, 1, SOURCE_TARGET, SOURCE_VSG_MAX, "source").unit
    sink = sizing.mirror_unit(kit, "nhv", current / SINK_INPUTS, SINK_INPUTS, SINK_TARGET, "ims").unit
    gate_max = SUPPLY[0] - SENSE[1] - FOLLOWER_MARGIN
    charge = bounded_unit(kit, "phv", high, k_inputs, CHARGE_TARGET, gate_max, "charge", currents=(low, high)).unit
    pair, load, top, offset = _core_amplifier(kit, TAIL_LEAST, AMPLIFIER_SHARE * vbg / (core.gain + 1))
    ptat = sizing.resistor_unit(kit, r2 / core.gain, "ptat").unit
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
    library = cells.units(kit)
    units.update({name: library[name] for name in ("pair", "switch_n", "switch_p", "cap")})
    strings = {"r1": Size("r1_stack", r1_units), "r2": Size("r2_stack", R2_UNITS), "shift": Size("shift_stack", SHIFT_UNITS),
               "vr_top": Size("vr_top_stack", R2_UNITS - vr_units), "vr_bottom": Size("vr_bottom_stack", vr_units)}
    return Channel(kit.NAME, core, res.resistance, r1_units, k_inputs, SINK_INPUTS, vr_units, offset, units, strings)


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
    mirror = cells.units(kit)
    unit, cascode = mirror["mirror"], mirror["cascode"]
    units = cells.MIRROR_INPUTS + 1 + 2
    gate = units * (unit.w * unit.l * unit.stack + cascode.w * cascode.l)
    return area["mirror_1to20"] / gate, area["tgate"] / 2


def device_area(kit, kind, params):
    """Estimated layout area (um2) of one device of a flat netlist, with its share of rings and wiring."""
    area = LIBRARY_AREA[kit.NAME]
    if kind in ("nhv", "phv"):
        factor, least = mos_footprint(kit)
        return max(factor * params["w"] * params["l"], least)
    if kind == "rpoly":
        unit = sizing.resistor_unit(kit, cells.RES_UNIT)
        strings = sum(cells.RES_STRINGS.values()) + 2 * cells.RES_DUMMIES
        return area["res_ratio"] / strings * params["l"] / unit.unit.l
    if kind == "pnp":
        return area["pnp"]
    if kind == "cmim":
        return area["cap_array"] / math.prod(cells.cap_shape())
    raise ValueError(f"no area model for a {kind}")


def _flat(kit, circuit):
    named = sizes(channel(kit))
    devices = []
    for path, kind, _, params in circuit.flat(named):
        values = {key: (named[value.symbol] if hasattr(value, "symbol") else value) for key, value in params.items()}
        devices.append((path, kind, values))
    return devices


def area_table(kit):
    """Rows (block, devices, um2) of the channel's blocks in kit."""
    rows = []
    for name, circuit in circuits(channel(kit)).items():
        if name == TOP:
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
        rows.append((temp, current, current / design.kms_inputs, low, high, high * SW_HIGH / cells.CAP_TARGET,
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
    copy = sizing.ratio_sigma(kit, source.kind, design.core, source.w, source.l, source.stack, 1)
    gain = design.bandgap.gain
    ptat_part = gain * thermal_voltage(27.0) * math.log(PNP_RATIO) / design.vbg
    string = sizing.resistor_sigma(kit, res.w, res.l) / math.sqrt(R2_UNITS)
    vbg_terms = [design.amplifier_offset * (gain + 1) / design.vbg,
                 copy * thermal_voltage(27.0) * (gain + 1) / design.vbg,
                 ptat_part * math.hypot(string, sizing.resistor_sigma(kit, ptat.w, ptat.l))]
    rows = [
        ("charge mirror, slope-weighted", slope_sigma(kit, charge.kind, (low, high), charge.w, charge.l, charge.stack,
                                                      design.k_inputs)),
        ("Ims sink at its current", sizing.ratio_sigma(kit, sink.kind, design.ims, sink.w, sink.l, sink.stack,
                                                       design.kms_inputs)),
        ("core current into the sink", copy),
        ("VBG", math.sqrt(sum(term ** 2 for term in vbg_terms))),
        ("R2/R1", sizing.resistor_ratio_sigma(kit, res.w, res.l, R2_UNITS, design.r1_units)),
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
    parser = argparse.ArgumentParser(description="Prints the hand analysis of the channel.")
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    print(report(tech.load(args.kit)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
