from .. import capacitors, switches
from ..topology import Circuit, Subckt
from .amplifier import ota

TITLE = "charge/discharge module: Cp, the four steered currents and the follower that holds the dummy node at Vc"
PORTS = ("VDD", "VSS", "VC", "ICP", "IMS", "IPRE", "IDIS", "CHG", "CHGB", "DIS", "DISB", "PRE", "PREB", "FAST",
         "FASTB", "PB")
# Each current with the control that sends it to Cp; otherwise it flows into the dummy node
STEERED = (("ICP", "CHG"), ("IMS", "DIS"), ("IPRE", "PRE"), ("IDIS", "FAST"))
# Cp units on the dummy node. Its own few femtofarads put the follower's output pole above its mirror poles, and it
# rang at about 15 MHz; about 1 pF brings its unity gain near 4 MHz, under the mirrors' 12 MHz.
DUMMY_CAP_UNITS = 5


def circuit(design, shape):
    """The CDM: each current flows all the time, into Cp (VC) while its control is high and into the dummy node
    otherwise, so no mirror output is switched against a rail. shape is (rows, columns) of cap_array."""
    unit = design.units
    result = Circuit("cdm")
    gate = result.add(switches.gate_circuit("tgate", unit["switch_n"], unit["switch_p"]).subckts["tgate"])
    cap = result.add(capacitors.cap_circuit("cap_array", unit["cap"], *shape).subckts["cap_array"])
    follower = result.add(ota("cdm_follower", unit["vi_pair"], unit["vi_load"], unit["vi_top"], unit["buffer_tail"]))
    top = result.add(Subckt("cdm", PORTS))

    top.add("cp", ("VC", "VSS"), cap.name)
    top.add("follower", ("dummy", "VC", "dummy", "PB", "VDD", "VSS"), follower.name)
    for index in range(DUMMY_CAP_UNITS):
        top.add(f"cd{index}", ("dummy", "VSS"), unit["cap"].kind, **unit["cap"].sizes)
    for current, control in STEERED:
        name = current[1:].lower()
        top.add(f"{name}_on", (current, "VC", control, control + "B", "VDD", "VSS"), gate.name)
        top.add(f"{name}_off", (current, "dummy", control + "B", control, "VDD", "VSS"), gate.name)
    return result
