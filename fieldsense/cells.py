import argparse
import dataclasses
import math
import sys
from pathlib import Path

from . import capacitors, primitives, resistors, sizing, switches, tech, topology
from .topology import Unit

ROOT = Path(__file__).resolve().parent.parent

# MIRROR_1TO20: the library's 1:20 mirror, 20 input units to one output unit, as the channel's Ims sink
# The unit is sized where gm/Id is highest, at the least current that a 1:20 mirror of the channel carries (10 nA a
# unit in the charge mirror at Vsen 0.5 V). The target leaves about 10 % of the 0.5 % budget for the scatter of a
# 30-sample estimate.
MIRROR_SIZED_AT = 10e-9    # A in each unit
MIRROR_INPUTS = 20
MIRROR_TARGET = 0.0045     # ratio sigma
CASCODE_L = 2.0

# PAIR_CC: the comparator's input pair
PAIR_W, PAIR_L = 4.0, 1.0

# RING_P: one device in a substrate ring, so that LVS has something to match
RING_INNER = (0, 0, 10000, 10000)
RING_DEVICE_W, RING_DEVICE_L = 2.0, 1.0

# TGATE: the switch that steers the charge and Ims currents between Cp and the dummy node
SWITCH_N_W, SWITCH_N_L = 1.0, 0.5
SWITCH_P_W, SWITCH_P_L = 1.0, 0.5

# RES_RATIO: R1, R2 and R3 of the channel, strings of one 100 kOhm unit
RES_UNIT = 100e3              # ohm at tt
RES_STRINGS = {"R1": 5, "R2": 12, "R3": 15}
RES_DUMMIES = 1               # at each end of the row

# CAP_ARRAY: Cp of the channel, a unit array in a ring of dummy units
# One kit-neutral netlist holds one unit count, so the count comes from a 10 um trial unit (the smaller of the
# kits' arrays), and each kit then sizes its square unit to bring that count to the target.
CAP_TARGET = 45e-12        # F
CAP_W, CAP_L = 10.0, 10.0  # um, the trial unit


@dataclasses.dataclass(frozen=True)
class Entry:
    title: str
    ring: tuple          # (net, tap type) of the guard ring around every gate, or None where no one ring holds them all
    signed: bool         # listed in both signoff configurations


CELLS = {
    "mirror_1to20": Entry("1:20 NMOS cascode mirror, the topology of the channel's Ims sink", ("VSS", "p"), True),
    "pair_cc": Entry("common-centroid PMOS pair of the comparator, in its n-tap ring", ("VDD", "n"), True),
    "ring_p": Entry("substrate tap ring around one NMOS device", ("VSS", "p"), True),
    "tgate": Entry("transmission gate of one nhv and one phv device, each in a tap ring of its own", None, True),
    "res_ratio": Entry("resistor array matching test, strings R1, R2 and R3 of 5, 12 and 15 interleaved units of 100 kOhm", None, True),
    "cap_array": Entry("MIM unit array of Cp in a ring of dummy units", None, True),
}


def units(kit):
    mirror = sizing.mirror_unit(kit, "nhv", MIRROR_SIZED_AT, MIRROR_INPUTS, MIRROR_TARGET, "mirror").unit
    return {
        "mirror": mirror,
        "cascode": Unit("nhv", mirror.w, CASCODE_L, name="cascode"),
        "pair": Unit("phv", PAIR_W, PAIR_L, name="pair"),
        "ring": Unit("nhv", RING_DEVICE_W, RING_DEVICE_L, name="ring"),
        "switch_n": Unit("nhv", SWITCH_N_W, SWITCH_N_L, name="switch_n"),
        "switch_p": Unit("phv", SWITCH_P_W, SWITCH_P_L, name="switch_p"),
        "res": sizing.resistor_unit(kit, RES_UNIT, "res").unit,
        "cap": Unit("cmim", *[sizing.cap_unit(kit, CAP_TARGET / math.prod(cap_shape()))] * 2, name="cap"),
    }


def devices(kit):
    return sorted({unit.device for unit in units(kit).values()})


def build(kit, abstracts):
    unit = units(kit)
    return [
        primitives.current_mirror(kit, abstracts, "mirror_1to20", unit["mirror"], (MIRROR_INPUTS, 1), unit["cascode"], dummies=1),
        primitives.cc_pair(kit, abstracts, "pair_cc", unit["pair"]),
        primitives.ring_cell(kit, abstracts, "ring_p", RING_INNER, unit["ring"]),
        switches.transmission_gate(kit, abstracts, "tgate", unit["switch_n"], unit["switch_p"]),
        resistors.resistor_array(kit, abstracts, "res_ratio", unit["res"], RES_STRINGS, RES_DUMMIES),
        capacitors.cap_array(kit, abstracts, "cap_array", unit["cap"], *cap_shape()),
    ]


def cap_shape():
    """Active rows and columns of cap_array: the smaller of the kits' arrays of the trial unit for Cp."""
    shapes = [sizing.cap_array(tech.load(name), CAP_TARGET, CAP_W, CAP_L) for name in sorted(tech.KITS)]
    return min(shape.rows for shape in shapes), min(shape.columns for shape in shapes)


def sizes(kit):
    return {size.symbol: size.value for unit in units(kit).values() for size in unit.sizes.values()}


def gate_count(name, kit, folder=ROOT / "netlists"):
    """MOS devices of a cell in a kit, from its committed kit-neutral netlist and the kit's sizes."""
    circuit = topology.parse((Path(folder) / f"{name}.sp").read_text())
    return sum(1 for device in circuit.flat(sizes(kit)) if device[1] in topology.MOS)


def rings(kit):
    """(cell, net, tap type, gates) of every cell that has a guard ring."""
    return [(name, *entry.ring, gate_count(name, kit)) for name, entry in CELLS.items() if entry.ring]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lists the test cells.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--rings", action="store_true", help="print cell, ring net, tap type and gate count a line")
    args = parser.parse_args(argv)
    try:
        kit = tech.load(args.kit)
    except tech.UnknownKit as error:
        parser.error(str(error))
    for row in rings(kit) if args.rings else [(name,) for name in CELLS]:
        print(" ".join(str(word) for word in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
