import pytest

from fieldsense import cells, topology

HIERARCHY = """* two units of two devices beside one PMOS device
.subckt unit d g s
xm1 x g s s nhv w=1 l=2
xm2 d g x s nhv w=1 l=2
.ends
.subckt top A B VSS
xu0 A A VSS unit
xu1 B A VSS unit
xp B A VSS VSS phv w=2 l=1
.ends
"""


def test_gate_count_flattens_the_hierarchy(tmp_path):
    (tmp_path / "top.sp").write_text(HIERARCHY)
    assert cells.gate_count("top", tmp_path) == 5


def test_gate_count_of_a_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cells.gate_count("none", tmp_path)
    (tmp_path / "bad.sp").write_text(".subckt bad A\nxm A A A A nhv w=one l=1\n.ends\n")
    with pytest.raises(topology.TopologyError):
        cells.gate_count("bad", tmp_path)


def test_every_ring_row_names_a_cell_with_gates():
    rows = cells.rings()
    assert [row[0] for row in rows] == list(cells.CELLS)
    assert all(net in ("VSS", "VDD") and kind in ("p", "n") and gates > 0 for _, net, kind, gates in rows)
    assert dict((row[0], row[3]) for row in rows)["ring_p"] == 1
