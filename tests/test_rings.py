import pytest

from cases import drawn
from conftest import built
from fieldsense import tech
from fieldsense.checks import rings

SKY130 = tech.load("sky130")


def check(path, net="VSS"):
    return rings.findings(SKY130, path, "ring", net)


def test_clean_ring_passes(tmp_path):
    assert check(drawn.ring(tmp_path / "r.gds", gate_at=(6000, 6000))) == []


def test_open_ring_fails(tmp_path):
    assert check(drawn.ring(tmp_path / "r.gds", gap=400)) == ["no closed tap ring"]


def test_gate_outside_fails(tmp_path):
    problems = check(drawn.ring(tmp_path / "r.gds", size=6000, gate_at=(9000, 3000)))
    assert any("outside" in problem for problem in problems)


@pytest.mark.parametrize("bare, fails", [(2990, False), (3010, True)])
def test_contact_reach_limit(tmp_path, bare, fails):
    problems = check(drawn.ring(tmp_path / "r.gds", bare=bare))
    assert any("cut" in problem for problem in problems) == fails


@pytest.mark.parametrize("pullback, fails", [(90, False), (110, True)])
def test_strap_margin_limit(tmp_path, pullback, fails):
    problems = check(drawn.ring(tmp_path / "r.gds", strap_pullback=pullback))
    assert any("strap" in problem for problem in problems) == fails


def test_label_of_another_net_fails(tmp_path):
    assert check(drawn.ring(tmp_path / "r.gds", label="VDD")) == ["no label VSS on the ring's strap"]
    assert check(drawn.ring(tmp_path / "r.gds", label=None)) == ["no label VSS on the ring's strap"]


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(rings.CheckError, match="no layout"):
        check(tmp_path / "none.gds")
    garbled = tmp_path / "g.gds"
    garbled.write_text("not a stream")
    with pytest.raises(rings.CheckError, match="cannot be read"):
        check(garbled)
    with pytest.raises(rings.CheckError, match="no cell"):
        rings.findings(SKY130, drawn.ring(tmp_path / "r.gds"), "other")


def test_command_exit_codes(tmp_path, capsys):
    good, bad = drawn.ring(tmp_path / "good.gds"), drawn.ring(tmp_path / "bad.gds", gap=400)
    assert rings.main(["--kit", "sky130", "--net", "VSS", str(good), "ring"]) == 0
    assert rings.main(["--kit", "sky130", str(bad), "ring"]) == 1
    assert rings.main(["--kit", "nokit", str(good), "ring"]) == 2
    assert "RINGS FAIL ring" in capsys.readouterr().out


@pytest.mark.parametrize("cell, net", [("ring_p", "VSS"), ("pair_cc", "VDD"), ("mirror_1to20", "VSS")])
def test_built_cells_have_their_rings(kit, cell, net):
    assert rings.findings(kit, built(kit, "gds", f"{cell}.gds"), cell, net) == []
