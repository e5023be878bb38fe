from ..topology import Circuit, Subckt
from . import cdm, comparator, reference, sequencer, vi_converter

TITLE = "pwm_channel: the pulse-width readout channel, from Vsen to GEOUT"
PORTS = ("VDD", "VSS", "VSEN", "RESET", "SW", "GEOUT")


def circuit(design, shape):
    """The channel from its blocks. VC, VR and VBG are nets of the top cell, so benches can probe them."""
    result = Circuit("pwm_channel")
    for block in (reference.circuit(design), vi_converter.circuit(design), cdm.circuit(design, shape),
                  comparator.circuit(design), sequencer.circuit(design)):
        for subckt in block.subckts.values():
            if subckt.name in result.subckts and result.subckts[subckt.name] != subckt:
                raise ValueError(f"pwm_channel: two blocks define {subckt.name} differently")
            result.add(subckt)
    top = result.add(Subckt("pwm_channel", PORTS))
    top.add("ref", ("VDD", "VSS", "VBG", "VR", "ims", "ios", "ipre", "idis", "pb", "nb"), "reference")
    top.add("vi", ("VDD", "VSS", "VSEN", "ios", "icp", "pb"), "vi_converter")
    top.add("cdm", ("VDD", "VSS", "VC", "icp", "ims", "ipre", "idis", "chg", "chgb", "dis", "disb", "pre", "preb",
                    "fast", "fastb", "pb"), "cdm")
    top.add("comp", ("VDD", "VSS", "VR", "VC", "comp", "compb", "pb"), "comparator")
    top.add("seq", ("VDD", "VSS", "RESET", "SW", "comp", "compb", "VBG", "GEOUT", "chg", "chgb", "dis", "disb", "pre",
                    "preb", "fast", "fastb"), "sequencer")
    return result
