import tomllib

import pytest

from conftest import ROOT
from fieldsense import cells, tech, topology

HIERARCHY = """* two units of a three-device stack beside one PMOS device
.subckt unit d g s
xm d g s s nhv w=1 l=2 stack={unit_stack}
.ends
.subckt top A B VSS
xu0 A A VSS unit
xu1 B A VSS unit
xp B A VSS VSS phv w=2 l=1
.ends
"""


def test_gate_count_flattens_the_hierarchy_and_the_stacks(tmp_path, monkeypatch):
    (tmp_path / "top.sp").write_text(HIERARCHY)
    monkeypatch.setattr(cells, "sizes", lambda kit: {"unit_stack": 3})
    assert cells.gate_count("top", tech.load("sky130"), tmp_path) == 7


def test_gate_count_of_a_missing_or_garbled_netlist_fails(tmp_path, kit):
    with pytest.raises(FileNotFoundError):
        cells.gate_count("none", kit, tmp_path)
    (tmp_path / "bad.sp").write_text(".subckt bad A\nxm A A A A nhv w=one l=1\n.ends\n")
    with pytest.raises(topology.TopologyError):
        cells.gate_count("bad", kit, tmp_path)
    (tmp_path / "top.sp").write_text(HIERARCHY)
    with pytest.raises(topology.TopologyError, match="unit_stack"):
        cells.gate_count("top", kit, tmp_path)


def test_every_ring_row_names_a_cell_with_gates(kit):
    rows = cells.rings(kit)
    assert [row[0] for row in rows] == [name for name, entry in cells.CELLS.items() if entry.ring]
    assert all(net in ("VSS", "VDD") and kind in ("p", "n") and gates > 0 for _, net, kind, gates in rows)
    gates = dict((row[0], row[3]) for row in rows)
    assert gates["ring_p"] == 1
    assert gates["mirror_1to20"] == (cells.MIRROR_INPUTS + 1 + 2) * (cells.units(kit)["mirror"].stack + 1)


def test_configurations_list_the_signed_cells(kit):
    configuration = tomllib.loads((ROOT / "signoff" / f"channel_{kit.NAME}.toml").read_text())
    assert configuration["library"]["cells"] == [name for name, entry in cells.CELLS.items() if entry.signed]


def test_command_line_needs_a_known_kit(capsys):
    assert cells.main(["--kit", "sky130", "--rings"]) == 0
    assert len(capsys.readouterr().out.splitlines()) == sum(1 for entry in cells.CELLS.values() if entry.ring)
    with pytest.raises(SystemExit):
        cells.main(["--kit", "nokit", "--rings"])
