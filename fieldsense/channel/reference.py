from .. import primitives
from ..topology import Circuit, Subckt
from .amplifier import ota

TITLE = "reference module: bandgap core, VBG and VR, the Ims sink, Ios, the reset currents and the bias lines"
PORTS = ("VDD", "VSS", "VBG", "VR", "IMS", "IOS", "IPRE", "IDIS", "PB", "NB")
# The core's loop closes through the amplifier alone, so a loop-gain bench can break it at the amplifier's inputs.
CORE_PORTS = ("A", "B", "PBIAS") + PORTS
PNP_RATIO = 8                 # emitters of Q2 to the one of Q1
KILLERS = 4                   # nhv of the NB unit's size, gated by VBG, that hold the start-up off
PBIAS_UNITS = 4               # Cp units from PBIAS to VDD, the core loop's dominant pole


def circuit(design):
    """The reference module of the channel, sized by design (hand_analysis.Channel)."""
    unit = design.units
    result = Circuit("reference")
    amplifier = result.add(ota("reference_ota", unit["core_pair"], unit["core_load"], unit["core_top"], unit["core_tail"]))
    sink = primitives.mirror_circuit("ims_sink", unit["ims"], (design.kms_inputs, 1), unit["ims_cascode"], dummies=1)
    for subckt in sink.subckts.values():
        result.add(subckt)
    top = result.add(Subckt("reference_core", CORE_PORTS))
    source, q = unit["source"], unit["pnp"]

    # CORE
    # Each branch carries VBG/R2: the Veb of its emitters over R2 and, in B, the PTAT drop over R1b.
    top.add("pa", ("A", "PBIAS", "VDD", "VDD"), source.kind, **source.sizes)
    top.add("pb", ("B", "PBIAS", "VDD", "VDD"), source.kind, **source.sizes)
    top.add("q1", ("VSS", "VSS", "A"), q.kind, **q.sizes)
    for index in range(PNP_RATIO):
        top.add(f"q2_{index}", ("VSS", "VSS", "e2"), q.kind, **q.sizes)
    top.add("ptat", ("B", "e2", "VSS"), "rpoly", **unit["ptat"].sizes)
    top.add("ra", ("A", "VSS", "VSS"), "rpoly", **unit["res"].sizes, stack=design.sizes["r2"])
    top.add("rb", ("B", "VSS", "VSS"), "rpoly", **unit["res"].sizes, stack=design.sizes["r2"])

    # The core loop rang up from its operating point at SG13G2 ff_cold, growing to VBG swings of 0.4 V at about
    # 385 kHz, with PBIAS loaded by the copies' gates alone. About 0.8 pF from PBIAS to VDD sets the dominant pole
    # there, and a 1 nA kick then dies away at every corner of both kits.
    for index in range(PBIAS_UNITS):
        top.add(f"pc{index}", ("PBIAS", "VDD"), unit["cap"].kind, **unit["cap"].sizes)

    # START-UP
    # While VBG is low, K is pulled up and the start-up device pulls the core's gates down. A core held at a few
    # nanoamperes, where both branches look like R2 alone and the amplifier's offset decides, keeps VBG near 50 mV,
    # so the start-up holds on through it. Below about 0.9 V the weak pull-up carries picoamperes, and K lagged a
    # 100 us supply ramp at a tenth of VDD, so the start-up fired late and all at once. A Cp unit to VDD carries K
    # up with the supply.
    weak, kick = unit["weak"], unit["kick"]
    top.add("su", ("PBIAS", "k", "VSS", "VSS"), kick.kind, **kick.sizes)
    top.add("kp", ("k", "VSS", "VDD", "VDD"), weak.kind, **weak.sizes)
    top.add("kc", ("k", "VDD"), unit["cap"].kind, **unit["cap"].sizes)
    for index in range(KILLERS):
        top.add(f"kn{index}", ("k", "VBG", "VSS", "VSS"), unit["nbias"].kind, **unit["nbias"].sizes)

    # VBG AND VR
    top.add("pv", ("VBG", "PBIAS", "VDD", "VDD"), source.kind, **source.sizes)
    top.add("rv1", ("VBG", "VR", "VSS"), "rpoly", **unit["res"].sizes, stack=design.sizes["vr_top"])
    top.add("rv2", ("VR", "VSS", "VSS"), "rpoly", **unit["res"].sizes, stack=design.sizes["vr_bottom"])

    # IMS SINK
    # VBG/R2 enters the 1:20 sink through a two-unit string, whose top is the sink's cascode bias V(IN) + VBG/6.
    top.add("pm", ("casc", "PBIAS", "VDD", "VDD"), source.kind, **source.sizes)
    top.add("rs", ("casc", "in", "VSS"), "rpoly", **unit["res"].sizes, stack=design.sizes["shift"])
    top.add("ims", ("in", "IMS", "casc", "VSS"), sink.top)

    # IOS
    top.add("po", ("IOS", "PBIAS", "VDD", "VDD"), source.kind, **source.sizes)

    # BIAS LINES AND RESET CURRENTS
    nbias, pbias = unit["nbias"], unit["pbias"]
    top.add("pn", ("NB", "PBIAS", "VDD", "VDD"), source.kind, **source.sizes)
    top.add("nn", ("NB", "NB", "VSS", "VSS"), nbias.kind, **nbias.sizes)
    top.add("np", ("PB", "NB", "VSS", "VSS"), nbias.kind, **nbias.sizes)
    top.add("pp", ("PB", "PB", "VDD", "VDD"), pbias.kind, **pbias.sizes)
    top.add("pre", ("IPRE", "PB", "VDD", "VDD"), pbias.kind, **pbias.sizes)
    top.add("dis", ("IDIS", "NB", "VSS", "VSS"), nbias.kind, **nbias.sizes)

    # The amplifier's tail is a fixed pull-up, not a copy of the core: a tail on the core's own gate line lets a
    # core that starts too high starve the amplifier's mirrors and hold there.
    whole = result.add(Subckt("reference", PORTS))
    whole.add("core", ("a", "b", "pbias") + PORTS, top.name)
    whole.add("amp", ("a", "b", "pbias", "VSS", "VDD", "VSS"), amplifier.name)
    return result
