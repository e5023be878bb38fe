from .. import switches
from ..topology import Circuit, Subckt

TITLE = "sequencer and output: the two flip-flops, the reset-sequence latches, the steering controls and GEOUT's buffer"
PORTS = ("VDD", "VSS", "RESET", "SW", "COMP", "COMPB", "VBG", "GEOUT", "CHG", "CHGB", "DIS", "DISB", "PRE", "PREB",
         "FAST", "FASTB")


def gates(unit):
    """Static CMOS inverter, NAND2 and NOR2 of the logic units."""
    n, p = unit["logic_n"], unit["logic_p"]
    inverter = Subckt("logic_inv", ("A", "Y", "VDD", "VSS"))
    inverter.add("n", ("Y", "A", "VSS", "VSS"), n.kind, **n.sizes)
    inverter.add("p", ("Y", "A", "VDD", "VDD"), p.kind, **p.sizes)

    nand = Subckt("logic_nand2", ("A", "B", "Y", "VDD", "VSS"))
    nand.add("na", ("Y", "A", "mid", "VSS"), n.kind, **n.sizes)
    nand.add("nb", ("mid", "B", "VSS", "VSS"), n.kind, **n.sizes)
    nand.add("pa", ("Y", "A", "VDD", "VDD"), p.kind, **p.sizes)
    nand.add("pb", ("Y", "B", "VDD", "VDD"), p.kind, **p.sizes)

    nor = Subckt("logic_nor2", ("A", "B", "Y", "VDD", "VSS"))
    nor.add("na", ("Y", "A", "VSS", "VSS"), n.kind, **n.sizes)
    nor.add("nb", ("Y", "B", "VSS", "VSS"), n.kind, **n.sizes)
    nor.add("pa", ("mid", "A", "VDD", "VDD"), p.kind, **p.sizes)
    nor.add("pb", ("Y", "B", "mid", "VDD"), p.kind, **p.sizes)
    return inverter, nand, nor


def flip_flop(gate):
    """Master-slave D flip-flop on transmission gates, on two non-overlapping phases: the master follows D while A is
    high, Q takes it when B rises, and CLRB low clears Q at once."""
    ff = Subckt("seq_dff", ("D", "A", "AB", "B", "BB", "CLRB", "Q", "QB", "VDD", "VSS"))
    ff.add("tm", ("D", "m1", "A", "AB", "VDD", "VSS"), gate)
    ff.add("gm", ("m1", "CLRB", "m2", "VDD", "VSS"), "logic_nand2")
    ff.add("im", ("m2", "m3", "VDD", "VSS"), "logic_inv")
    ff.add("fm", ("m3", "m1", "B", "BB", "VDD", "VSS"), gate)
    ff.add("ts", ("m2", "QB", "B", "BB", "VDD", "VSS"), gate)
    ff.add("is", ("QB", "Q", "VDD", "VSS"), "logic_inv")
    ff.add("gs", ("Q", "CLRB", "s2", "VDD", "VSS"), "logic_nand2")
    ff.add("fs", ("s2", "QB", "A", "AB", "VDD", "VSS"), gate)
    return ff


def circuit(design):
    """Q1 rises with the first SW rise after RESET rises and Q2 with the following SW fall, so the charge runs for one
    SW high time and GEOUT = Q2 and COMP gives one pulse a RESET period. While RESET is low, the latches L1 (Vc seen
    below the trip) and L2 (Vc then seen above it) run the reset sequence of Cp."""
    unit = design.units
    result = Circuit("sequencer")
    gate = result.add(switches.gate_circuit("tgate", unit["switch_n"], unit["switch_p"]).subckts["tgate"])
    for subckt in gates(unit):
        result.add(subckt)
    result.add(flip_flop(gate.name))
    top = result.add(Subckt("sequencer", PORTS))

    def inv(name, a, y):
        top.add(name, (a, y, "VDD", "VSS"), "logic_inv")

    def nand(name, a, b, y):
        top.add(name, (a, b, y, "VDD", "VSS"), "logic_nand2")

    def nor(name, a, b, y):
        top.add(name, (a, b, y, "VDD", "VSS"), "logic_nor2")

    # INPUTS
    inv("ir1", "RESET", "rb")
    inv("ir2", "rb", "r")

    # CLOCK PHASES
    # Q2 follows Q1, which changes at the SW rise, so the phases must never overlap: with plain complements both
    # flip-flops are transparent for the skew of the clock inverter, and Q1's rise ran through to Q2.
    inv("is1", "SW", "swb")
    nor("gl", "SW", "highd", "low")
    nor("gh", "swb", "lowd", "high")
    inv("dl1", "low", "lowx")
    inv("dl2", "lowx", "lowd")
    inv("dh1", "high", "highx")
    inv("dh2", "highx", "highd")
    inv("il", "low", "lowb")
    inv("ih", "high", "highb")

    # FLIP-FLOPS
    top.add("q1", ("VDD", "low", "lowb", "high", "highb", "r", "q1", "q1b", "VDD", "VSS"), "seq_dff")
    top.add("q2", ("q1", "high", "highb", "low", "lowb", "r", "q2", "q2b", "VDD", "VSS"), "seq_dff")

    # POWER-GOOD
    # The latches are held clear until VBG is up, so that after power-up the reset sequence starts from its first
    # step. The pull-up is weak because the NMOS on VBG stays on for good, so a Cp unit to VDD carries STARTING up
    # with a fast supply ramp, as K in the reference module.
    weak, sense = unit["weak"], unit["nbias"]
    top.add("pgp", ("starting", "VSS", "VDD", "VDD"), weak.kind, **weak.sizes)
    top.add("pgc", ("starting", "VDD"), unit["cap"].kind, **unit["cap"].sizes)
    top.add("pgn", ("starting", "VBG", "VSS", "VSS"), sense.kind, **sense.sizes)
    inv("ip1", "starting", "pgood")
    inv("ip2", "pgood", "startb")

    # RERUN ON SW
    # While RESET is low, each SW high phase holds the latches clear with every reset current steered away, and the
    # sequence runs again from the SW fall, so the last run before the release sets the start of the conversion.
    # After power-up the first run can take a glitch of COMP, while the comparator's bias settles, for the end of
    # the precharge, and then Vc stays at 0 V until the next run.
    nor("grh", "r", "high", "rhb")
    inv("irh", "rhb", "rh")

    # RESET-SEQUENCE LATCHES
    # NAND latches with active-low set and clear. L2 is cleared while L1 is, so it cannot hold without it.
    nor("gc", "rh", "startb", "armed")
    nand("s1", "armed", "COMPB", "set1b")
    nand("l1", "set1b", "l1b", "l1")
    nand("l1c", "armed", "l1", "l1b")
    nand("s2", "l1", "COMP", "set2b")
    nand("l2", "set2b", "l2b", "l2")
    nand("l2c", "l1", "l2", "l2b")

    # STEERING CONTROLS
    nand("gchg", "q1", "q2b", "CHGB")
    inv("ichg", "CHGB", "CHG")
    nor("gend", "q2", "l2", "idle")
    inv("iend", "idle", "ending")
    nand("gdis", "COMP", "ending", "DISB")
    inv("idis", "DISB", "DIS")
    # RESET's rise clears L1 and then L2, and PRE = L1 and not L2 would pulse between the two, so r holds it off.
    nand("gpre", "l1", "l2b", "preset")
    nor("npre", "preset", "r", "PRE")
    inv("ipre", "PRE", "PREB")
    nor("gfast", "rh", "l1", "FAST")
    inv("ifast", "FAST", "FASTB")

    # OUTPUT
    nand("gout", "q2", "COMP", "geb")
    inv("io1", "geb", "ge")
    inv("io2", "ge", "gebuf")
    drive_n, drive_p = unit["drive_n"], unit["drive_p"]
    top.add("on", ("GEOUT", "gebuf", "VSS", "VSS"), drive_n.kind, **drive_n.sizes)
    top.add("op", ("GEOUT", "gebuf", "VDD", "VDD"), drive_p.kind, **drive_p.sizes)
    return result
