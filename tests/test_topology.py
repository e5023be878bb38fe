import types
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
    kit = types.SimpleNamespace(NAME="nokit", DEVICES={"nhv": tech.load("sky130").DEVICES["nhv"]}, SIZE_SUFFIX="")
    with pytest.raises(topology.TopologyError, match="no device kind pnp"):
        topology.kit_netlist(topology.parse(".subckt a x\nxq x 0 0 pnp w=1 l=2\n.ends\n"), kit, "a")


def test_resistor_string_is_written_out_from_its_plus_end():
    circuit = topology.parse(".subckt a top bottom vss\nxr top bottom vss rpoly w=0.5 l={res_l} stack={count}\n.ends\n")
    lines = topology.kit_netlist(circuit, tech.load("sg13g2"), "a", {"res_l": 196.645, "count": 3}).splitlines()
    assert lines[2:5] == ["xr_1 top r_1 vss rppd w=0.5u l=196.645u", "xr_2 r_1 r_2 vss rppd w=0.5u l=196.645u",
                          "xr_3 r_2 bottom vss rppd w=0.5u l=196.645u"]


def test_bipolar_sizes_per_kit():
    circuit = topology.parse(".subckt a e vss\nxq vss vss e pnp w={q_w} l={q_l}\n.ends\n")
    assert "xq vss vss e pnpMPA a=2p p=6u" in topology.kit_netlist(circuit, tech.load("sg13g2"), "a", {"q_w": 1, "q_l": 2})
    assert "xq vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40\n" in topology.kit_netlist(
        circuit, tech.load("sky130"), "a", {"q_w": 3.4, "q_l": 3.4})
    with pytest.raises(topology.TopologyError, match="3.4 only"):
        topology.kit_netlist(circuit, tech.load("sky130"), "a", {"q_w": 1, "q_l": 2})


STACKED = """* a stacked unit, a shorted stack and a resistor
.subckt cell IN OUT VSS
xm OUT IN VSS VSS nhv w=2 l=5 stack={unit_stack}
xdummy VSS VSS VSS VSS nhv w=2 l=5 stack={unit_stack}
xr IN OUT VSS rpoly w=2.85 l=10
.ends
"""


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_stack_is_written_out_in_series(name):
    lines = topology.kit_netlist(topology.parse(STACKED), tech.load(name), "cell", {"unit_stack": 3}).splitlines()
    devices = [line.split()[:5] for line in lines if line.startswith("xm_")]
    assert devices == [["xm_1", "m_1", "IN", "VSS", "VSS"], ["xm_2", "m_2", "IN", "m_1", "VSS"], ["xm_3", "OUT", "IN", "m_2", "VSS"]]
    dummies = [line.split()[1:5] for line in lines if line.startswith("xdummy_")]
    assert dummies == [["VSS"] * 4] * 3
    assert not any("stack" in line for line in lines)


def test_stack_of_one_and_flat_devices():
    circuit = topology.parse(STACKED)
    single = [device for device in circuit.flat({"unit_stack": 1}) if device[0].startswith("m")]
    assert single == [("m_1", "nhv", {"d": "OUT", "g": "IN", "s": "VSS", "b": "VSS"}, {"w": 2.0, "l": 5.0})]
    assert len(circuit.flat({"unit_stack": 4})) == 4 + 4 + 1


@pytest.mark.parametrize("stack, message", [(2.5, "stack of 2.5"), (0, "not a positive"), (None, "no size given")])
def test_bad_stacks_fail(stack, message):
    sizes = {} if stack is None else {"unit_stack": stack}
    with pytest.raises(topology.TopologyError, match=message):
        topology.kit_netlist(topology.parse(STACKED), tech.load("sky130"), "cell", sizes)


@pytest.mark.parametrize("name, line", [("sky130", "xr IN OUT VSS sky130_fd_pr__res_xhigh_po_2p85 l=10"),
                                        ("sg13g2", "xr IN OUT VSS rppd w=2.85u l=10u")])
def test_resistor_has_two_ends_and_a_body(name, line):
    circuit = topology.parse(STACKED)
    assert line in topology.kit_netlist(circuit, tech.load(name), "cell", {"unit_stack": 2}).splitlines()
    resistor = next(device for device in circuit.flat({"unit_stack": 2}) if device[1] == "rpoly")
    assert resistor[2] == {"plus": "IN", "minus": "OUT", "body": "VSS"}


@pytest.mark.parametrize("w", [2.851, 2.849, 1.41])
def test_resistor_of_another_width_than_its_model_fails(w):
    circuit = topology.parse(STACKED.replace("w=2.85", f"w={w}"))
    with pytest.raises(topology.TopologyError, match="whose w is 2.85 only"):
        topology.kit_netlist(circuit, tech.load("sky130"), "cell", {"unit_stack": 2})
    assert f"rppd w={w:g}u l=10u" in topology.kit_netlist(circuit, tech.load("sg13g2"), "cell", {"unit_stack": 2})


@pytest.mark.parametrize("text, message", [
    (".subckt a x m_1\nxm x x m_1 m_1 nhv w=1 l=1 stack=3\n.ends\n", "inner node m_1 is a net of a"),
    (".subckt a x y\nxm x x y y nhv w=1 l=1 stack=2\nxn m_1 x y y nhv w=1 l=1\n.ends\n", "inner node m_1 is a net of a"),
    (".subckt a x y\nxr x y rpoly w=1 l=1\n.ends\n", "has 2 terminals, a rpoly has 3"),
    (".subckt a x y\nxc x y cmim w=1 l=1 stack=2\n.ends\n", "cannot be stacked"),
    (".subckt a x y\nxm x x y nhv w=1 l=1\n.ends\n", "has 3 terminals, a nhv has 4"),
])
def test_wrong_terminals_and_stacked_resistors_fail(text, message):
    with pytest.raises(topology.TopologyError, match=message):
        topology.kit_netlist(topology.parse(text), tech.load("sg13g2"), "a")


def test_unit_sizes_and_refusals():
    unit = topology.Unit("nhv", 1.0, 10.0, 6, "mirror", stacked=True)
    assert {key: (size.symbol, size.value) for key, size in unit.sizes.items()} == {
        "w": ("mirror_w", 1.0), "l": ("mirror_l", 10.0), "stack": ("mirror_stack", 6)}
    assert "stack" not in topology.Unit("phv", 4.0, 1.0, name="pair").sizes
    for arguments in (("nhv", 1.0, 1.0, 3), ("cmim", 1.0, 1.0, 1, "c", True), ("nfet", 1.0, 1.0), ("nhv", 1.0, 1.0, 0, "u", True)):
        with pytest.raises(topology.TopologyError):
            topology.Unit(*arguments)


@pytest.mark.parametrize("nets", [("sw", "x"), ("x", "Sw")])
def test_nets_that_differ_only_in_case_fail(nets):
    subckt = topology.Subckt("block", ("SW", "VSS"))
    with pytest.raises(topology.TopologyError, match="beside SW"):
        subckt.add("inv", (*nets, "VSS", "VSS"), "nhv")


def test_one_net_in_the_same_case_twice_is_kept():
    subckt = topology.Subckt("block", ("SW", "VSS"))
    subckt.add("a", ("SW", "x", "VSS", "VSS"), "nhv")
    subckt.add("b", ("x", "SW", "VSS", "VSS"), "nhv")
    assert [element.nets[1] for element in subckt.elements] == ["x", "SW"]
