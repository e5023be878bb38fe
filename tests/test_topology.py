import pytest

from fieldsense import tech, topology

NEUTRAL = """* two devices of unequal size
.subckt pair a b VSS
xwide a a VSS VSS nhv w=20 l=1
xlong b b VSS VSS nhv w=1 l=20
xnamed b a VSS VSS nhv w={unit_w} l={unit_l}
.ends
"""

EXPECTED = {
    "sky130": ["xwide a a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1",
               "xlong b b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20",
               "xnamed b a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=7"],
    "sg13g2": ["xwide a a VSS VSS sg13_hv_nmos w=20u l=1u",
               "xlong b b VSS VSS sg13_hv_nmos w=1u l=20u",
               "xnamed b a VSS VSS sg13_hv_nmos w=3u l=7u"],
}


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_device_names_and_units(name):
    text = topology.kit_netlist(topology.parse(NEUTRAL), tech.load(name), "pair", {"unit_w": 3, "unit_l": 7})
    for line in EXPECTED[name]:
        assert line in text.splitlines()


@pytest.mark.parametrize("order", [(20, 1), (1, 20)])
def test_unequal_sizes_stay_with_their_device(order):
    w, l = order
    text = f".subckt one a VSS\nxm a a VSS VSS phv w={w} l={l}\n.ends\n"
    line = topology.kit_netlist(topology.parse(text), tech.load("sky130"), "one").splitlines()[2]
    assert line.endswith(f"sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}")


def test_neutral_text_reads_back():
    circuit = topology.parse(NEUTRAL)
    again = topology.parse(topology.neutral(circuit, "again"))
    assert topology.neutral(again, "again") == topology.neutral(circuit, "again")
    assert [device[0] for device in circuit.flat()] == ["wide", "long", "named"]


def test_hierarchy_flattens_with_top_nets():
    text = ".subckt unit d s\nxm d d x s nhv w=1 l=2\n.ends\n.subckt top IN VSS\nxu0 IN VSS unit\n.ends\n"
    devices = topology.parse(text).flat()
    assert devices == [("u0/m", "nhv", {"d": "IN", "g": "IN", "s": "u0/x", "b": "VSS"}, {"w": 1.0, "l": 2.0})]


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (".subckt a x\nxm x x x x nhv w=1 l=1\n", "no .ends"),
    (".subckt a x\nxm x x x x nhv w=one l=1\n.ends\n", "neither a number"),
    (".subckt a x\nresistor x 0 1k\n.ends\n", "cannot read"),
    ("xm x x x x nhv w=1 l=1\n", "outside a subcircuit"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(topology.TopologyError, match=message):
        topology.parse(text)


def test_missing_size_fails():
    with pytest.raises(topology.TopologyError, match="unit_w"):
        topology.kit_netlist(topology.parse(NEUTRAL), tech.load("sky130"), "pair", {"unit_l": 7})


def test_unknown_kind_and_terminal_count_fail():
    with pytest.raises(topology.TopologyError, match="unknown"):
        topology.parse(".subckt a x\nxm x x x x nfet w=1 l=1\n.ends\n").flat()
    with pytest.raises(topology.TopologyError, match="terminals"):
        topology.kit_netlist(topology.parse(".subckt a x\nxm x x x nhv w=1 l=1\n.ends\n"), tech.load("sky130"), "a")
