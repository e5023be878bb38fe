from .. import primitives
from ..topology import Circuit, Subckt

TITLE = "comparator: PMOS preamplifier on the common-centroid pair, a second gain stage and two inverters"
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "OUTB", "PB")
COMPARATOR_TAIL = 2           # PB units, 1 uA a side of the pair


def circuit(design):
    """The channel's comparator: OUT is high while INN lies above INP. Vc goes to INN and Vr to INP."""
    unit = design.units
    result = Circuit("comparator")
    pair = result.add(primitives.pair_circuit("pair_cc", unit["pair"]).subckts["pair_cc"])
    top = result.add(Subckt("comparator", PORTS))
    pbias, load = unit["pbias"], unit["comparator_load"]
    n, p = unit["logic_n"], unit["logic_p"]

    # PREAMPLIFIER
    for index in range(COMPARATOR_TAIL):
        top.add(f"tail{index}", ("tail", "PB", "VDD", "VDD"), pbias.kind, **pbias.sizes)
    top.add("pair", ("INP", "INN", "da", "x", "tail", "VDD"), pair.name)
    top.add("na", ("da", "da", "VSS", "VSS"), load.kind, **load.sizes)
    top.add("nb", ("x", "da", "VSS", "VSS"), load.kind, **load.sizes)

    # SECOND STAGE
    top.add("gain", ("y", "x", "VSS", "VSS"), load.kind, **load.sizes)
    top.add("source", ("y", "PB", "VDD", "VDD"), pbias.kind, **pbias.sizes)

    # INVERTERS
    top.add("n1", ("OUTB", "y", "VSS", "VSS"), n.kind, **n.sizes)
    top.add("p1", ("OUTB", "y", "VDD", "VDD"), p.kind, **p.sizes)
    top.add("n2", ("OUT", "OUTB", "VSS", "VSS"), n.kind, **n.sizes)
    top.add("p2", ("OUT", "OUTB", "VDD", "VDD"), p.kind, **p.sizes)
    return result
