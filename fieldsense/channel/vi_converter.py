from .. import primitives
from ..topology import Circuit, Subckt
from .amplifier import ota

TITLE = "V-I converter: Vsen over R1 through an NMOS follower, and the 1:25 PMOS mirror of Isen - Ios"
PORTS = ("VDD", "VSS", "VSEN", "IOS", "ICP", "PB")


def circuit(design):
    """The V-I converter of the channel, sized by design (hand_analysis.Channel)."""
    unit = design.units
    result = Circuit("vi_converter")
    amplifier = result.add(ota("vi_ota", unit["vi_pair"], unit["vi_load"], unit["vi_top"], unit["pbias"]))
    mirror = primitives.mirror_circuit("charge_mirror", unit["charge"], (design.k_inputs, 1), unit["charge_cascode"], dummies=1)
    for subckt in mirror.subckts.values():
        result.add(subckt)

    # The loop closes through the amplifier alone, so a loop-gain bench can break it at the amplifier's input X.
    top = result.add(Subckt("vi_stage", ("G", "X", "ICP", "VDD", "VSS")))

    # FOLLOWER
    follower, compensation = unit["follower"], unit["compensation"]
    top.add("fol", ("d", "G", "X", "VSS"), follower.kind, **follower.sizes)
    top.add("r1", ("X", "VSS", "VSS"), "rpoly", **unit["res"].sizes, stack=design.sizes["r1"])
    top.add("cc", ("VSS", "G", "VSS", "VSS"), compensation.kind, **compensation.sizes)

    # MIRROR
    # The cascodes share the stacks' gate line, so each stack keeps the difference of the two Vsg's.
    top.add("mirror", ("d", "ICP", "d", "VDD"), mirror.top)

    whole = result.add(Subckt("vi_converter", PORTS))
    # Ios enters at the top of R1, where the loop holds Vsen, so the follower and the mirror carry Isen - Ios and
    # the Ios source keeps a volt or more across it at 2.7 V.
    whole.add("amp", ("IOS", "VSEN", "g", "PB", "VDD", "VSS"), amplifier.name)
    whole.add("stage", ("g", "IOS", "ICP", "VDD", "VSS"), top.name)
    return result
