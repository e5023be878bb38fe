"""Test cells of the primitive library, each signed off alone."""

from . import primitives, sizing
from .primitives import Unit

# MIRROR_1TO20: the Ims sink of the channel, 20 input units to one output unit
MIRROR_CURRENT = 50e-9     # A in each unit
MIRROR_INPUTS = 20
# Both kits share one topology, so the stack is set by SG13G2, whose models end at 10 um:
# ten devices need 4 um of width there, twelve 1.5 um, and fourteen reach the target at 1 um.
MIRROR_STACK = 14          # devices in series in each unit
MIRROR_TARGET = 0.004      # ratio sigma sized to, under the 0.5 % budget of each 1:20 mirror
CASCODE_L = 2.0

# PAIR_CC: the comparator's input pair
PAIR_W, PAIR_L = 4.0, 1.0

RING_INNER = (0, 0, 10000, 10000)


def units(kit):
    mirror = sizing.mirror_unit(kit, "nhv", MIRROR_CURRENT, MIRROR_INPUTS, MIRROR_TARGET, MIRROR_STACK, "mirror").unit
    return {
        "mirror": mirror,
        "cascode": Unit("nhv", mirror.w, CASCODE_L, 1, "cascode"),
        "pair": Unit("phv", PAIR_W, PAIR_L, 1, "pair"),
    }


def devices(kit):
    return sorted({unit.device for unit in units(kit).values()})


def build(kit, abstracts):
    unit = units(kit)
    return [
        primitives.current_mirror(kit, abstracts, "mirror_1to20", unit["mirror"], (MIRROR_INPUTS, 1), unit["cascode"], dummies=1),
        primitives.cc_pair(kit, abstracts, "pair_cc", unit["pair"]),
        primitives.ring_cell(kit, "ring_p", RING_INNER, "p"),
    ]


def sizes(kit):
    return {size.symbol: size.value for unit in units(kit).values() for size in unit.sizes.values()}
