import klayout.db as db
import pytest

from cases import drawn
from conftest import KITS, built
from fieldsense import cells, tech
from fieldsense.checks import rings

NETS = {"p": "VSS", "n": "VDD"}
BESIDE = (12000, 0, 14000, 12000)   # abuts the right side of the drawn ring


def check(kit, path, kind="p", net=None, gates=1):
    return rings.findings(tech.load(kit), path, "ring", net or NETS[kind], kind, gates)


def plain(problems):
    """The findings without their positions."""
    return [problem.split(", near ")[0] for problem in problems]


# CLEAN RINGS

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("kind", ["p", "n"])
def test_clean_ring_passes(tmp_path, kit, kind):
    assert check(kit, drawn.ring(tmp_path / "r.gds", kit, kind), kind) == []


@pytest.mark.parametrize("kit", KITS)
def test_absent_layers_that_must_not_touch_the_ring_pass(tmp_path, kit):
    assert check(kit, drawn.ring(tmp_path / "r.gds", kit, device_implant=False)) == []


# RING AND GATES

@pytest.mark.parametrize("kit", KITS)
def test_open_ring_fails(tmp_path, kit):
    assert check(kit, drawn.ring(tmp_path / "r.gds", kit, gap=400)) == ["no closed tap ring"]


@pytest.mark.parametrize("kit", KITS)
def test_gate_outside_fails(tmp_path, kit):
    problems = check(kit, drawn.ring(tmp_path / "r.gds", kit, size=6000, gate_at=(9000, 3000)))
    assert plain(problems) == ["1 gates not wholly inside a closed ring"]


# On SG13G2 the device's Activ merges into the tap, so its gate lies on the ring itself and the case
# finds the merged Activ open of strap and pSD as well.
@pytest.mark.parametrize("kit", KITS)
def test_gate_across_the_inner_edge_fails(tmp_path, kit):
    problems = check(kit, drawn.ring(tmp_path / "r.gds", kit, gate_at=(6000, 600), device_implant=False))
    assert "1 gates not wholly inside a closed ring" in plain(problems)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("gates", [0, 2])
def test_gate_count_limit(tmp_path, kit, gates):
    assert plain(check(kit, drawn.ring(tmp_path / "r.gds", kit), gates=gates)) == [f"1 gates where {gates} are expected"]


# CONTACTS AND STRAPS

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("stretch, fails", [(2990, False), (3010, True)])
def test_contact_reach_limit(tmp_path, kit, stretch, fails):
    problems = check(kit, drawn.ring(tmp_path / "r.gds", kit, bare=stretch))
    cuts = [f"ring stretch farther than 1.5 um from a {pair[0]}/{pair[1]} cut" for pair in tech.load(kit).RING_CHECK["cuts"]]
    assert plain(problems) == (cuts if fails else [])


@pytest.mark.parametrize("kit, strap, layer, pullback, fails", [
    ("sky130", "li", "67/20", 110, False), ("sky130", "li", "67/20", 120, True),
    ("sky130", "met1", "68/20", 90, False), ("sky130", "met1", "68/20", 110, True),
    ("sg13g2", "metal1", "8/0", 90, False), ("sg13g2", "metal1", "8/0", 110, True),
])
def test_strap_margin_limit(tmp_path, kit, strap, layer, pullback, fails):
    problems = check(kit, drawn.ring(tmp_path / "r.gds", kit, strap_pullback=(strap, pullback)))
    assert plain(problems) == ([f"strap on {layer} open over the ring"] if fails else [])


@pytest.mark.parametrize("kit, strap, layer", [("sky130", "li", "67/20"), ("sky130", "met1", "68/20"), ("sg13g2", "metal1", "8/0")])
def test_strap_missing_from_one_side_fails(tmp_path, kit, strap, layer):
    problems = check(kit, drawn.ring(tmp_path / "r.gds", kit, strap_missing=strap))
    assert f"strap on {layer} open over the ring" in plain(problems)


# TAP TYPE

@pytest.mark.parametrize("kit, kind, drawing, expected", [
    ("sky130", "p", {"bottom_implant": ("nsdm",)}, ["p ring not wholly in the p implant 94/20", "p ring touches the n implant 93/44"]),
    ("sg13g2", "p", {"bottom_implant": ()}, ["p ring not wholly in the p implant 14/0"]),
    ("sky130", "p", {"well": True}, ["p ring touches the n-well 64/20"]),
    ("sg13g2", "p", {"well": True}, ["p ring touches the n-well 31/0"]),
    ("sky130", "n", {"implant": ("nsdm", "psdm")}, ["n ring touches the p implant 94/20"]),
    ("sg13g2", "n", {"implant": ("psd",)}, ["n ring touches the p implant 14/0"]),
    ("sky130", "n", {"well": False}, ["n ring not wholly in the n-well 64/20"]),
    ("sg13g2", "n", {"well": False}, ["n ring not wholly in the n-well 31/0"]),
    ("sky130", "n", {"bottom_implant": ()}, ["n ring not wholly in the n implant 93/44"]),
    ("sky130", "p", {"extra": [("nwell", BESIDE)]}, ["p ring touches the n-well 64/20"]),
    ("sg13g2", "p", {"extra": [("nwell", BESIDE)]}, ["p ring touches the n-well 31/0"]),
    ("sky130", "n", {"extra": [("psdm", BESIDE)]}, ["n ring touches the p implant 94/20"]),
    ("sg13g2", "n", {"extra": [("psd", BESIDE)]}, ["n ring touches the p implant 14/0"]),
])
def test_wrong_tap_type_fails(tmp_path, kit, kind, drawing, expected):
    assert plain(check(kit, drawn.ring(tmp_path / "r.gds", kit, kind, **drawing), kind)) == expected


@pytest.mark.parametrize("kit, implant, layer", [("sky130", ("nsdm",), "94/20"), ("sg13g2", (), "14/0")])
def test_substrate_ring_under_the_n_implant_alone_fails(tmp_path, kit, implant, layer):
    with pytest.raises(rings.CheckError, match=f"no p implant layer {layer}"):
        check(kit, drawn.ring(tmp_path / "r.gds", kit, implant=implant))


# LABELS

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("kind, labels, other", [
    ("p", ("VSS", "VDD"), "VDD"), ("p", ("VDD", "VSS"), "VDD"),
    ("n", ("VDD", "TAIL"), "TAIL"), ("n", ("TAIL", "VDD"), "TAIL"),
])
def test_label_of_a_second_net_fails(tmp_path, kit, kind, labels, other):
    problems = check(kit, drawn.ring(tmp_path / "r.gds", kit, kind, labels=labels), kind)
    assert plain(problems) == [f"label {other} on the strap of the {NETS[kind]} ring"]


@pytest.mark.parametrize("kit", KITS)
def test_label_of_another_net_alone_fails(tmp_path, kit):
    assert plain(check(kit, drawn.ring(tmp_path / "r.gds", kit, labels=("VDD",)))) == [
        "label VDD on the strap of the VSS ring", "no label VSS on the ring's strap"]


@pytest.mark.parametrize("kit", KITS)
def test_label_off_the_strap_fails(tmp_path, kit):
    assert check(kit, drawn.ring(tmp_path / "r.gds", kit, labels=(), off_labels=("VSS",))) == ["no label VSS on the ring's strap"]


# MISSING INPUTS

@pytest.mark.parametrize("kit, kind, role, reason", [
    ("sky130", "p", "diff", "no diffusion layer 65/20"), ("sky130", "p", "poly", "no poly layer 66/20"),
    ("sky130", "p", "licon", "no cut layer 66/44"), ("sky130", "p", "mcon", "no cut layer 67/44"),
    ("sky130", "p", "li", "no strap layer 67/20"), ("sky130", "p", "met1", "no strap layer 68/20"),
    ("sky130", "p", "psdm", "no p implant layer 94/20"), ("sky130", "n", "nwell", "no n-well layer 64/20"),
    ("sky130", "n", "nsdm", "no n implant layer 93/44"), ("sky130", "p", "label", "none of the label layers"),
    ("sg13g2", "p", "poly", "no poly layer 5/0"), ("sg13g2", "p", "cont", "no cut layer 6/0"),
    ("sg13g2", "p", "metal1", "no strap layer 8/0"), ("sg13g2", "p", "psd", "no p implant layer 14/0"),
    ("sg13g2", "n", "nwell", "no n-well layer 31/0"), ("sg13g2", "p", "label", "none of the label layers"),
])
def test_layer_moved_to_another_datatype_fails(tmp_path, kit, kind, role, reason):
    number, _ = drawn.LAYERS[kit][role]
    path = drawn.ring(tmp_path / "r.gds", kit, kind, moved={role: (number, 99)})
    with pytest.raises(rings.CheckError, match=f"ring has {reason}"):
        check(kit, path, kind)


@pytest.mark.parametrize("kit", KITS)
def test_missing_and_garbled_layouts_fail(tmp_path, kit):
    with pytest.raises(rings.CheckError, match="layout .* is missing"):
        check(kit, tmp_path / "none.gds")
    garbled = tmp_path / "g.gds"
    garbled.write_text("not a stream")
    with pytest.raises(rings.CheckError, match="cannot be read"):
        check(kit, garbled)
    coarse = drawn.ring(tmp_path / "coarse.gds", kit)
    layout = db.Layout()
    layout.read(str(coarse))
    layout.dbu = 0.005
    layout.write(str(coarse))
    with pytest.raises(rings.CheckError, match="database unit"):
        check(kit, coarse)
    with pytest.raises(rings.CheckError, match="no cell"):
        rings.findings(tech.load(kit), drawn.ring(tmp_path / "r.gds", kit), "other", "VSS", "p", 1)
    with pytest.raises(rings.CheckError, match="no tap type"):
        check(kit, drawn.ring(tmp_path / "r.gds", kit), kind="x", net="VSS")


# COMMAND LINE

@pytest.mark.parametrize("kit", KITS)
def test_command_exit_codes(tmp_path, kit, capsys):
    good, bad = drawn.ring(tmp_path / "good.gds", kit), drawn.ring(tmp_path / "bad.gds", kit, gap=400)
    garbled = tmp_path / "g.gds"
    garbled.write_text("not a stream")
    options = ["--net", "VSS", "--type", "p", "--gates", "1"]
    assert rings.main(["--kit", kit, *options, str(good), "ring"]) == 0
    assert capsys.readouterr().out == "RINGS PASS ring\n"
    assert rings.main(["--kit", kit, *options, str(bad), "ring"]) == 1
    assert capsys.readouterr().out == "ring: no closed tap ring\nRINGS FAIL ring\n"
    assert rings.main(["--kit", kit, *options, str(garbled), "ring"]) == 2
    assert capsys.readouterr().out.startswith("RINGS ERROR ring: ")
    assert rings.main(["--kit", "nokit", *options, str(good), "ring"]) == 2
    assert capsys.readouterr().out.startswith("RINGS ERROR ring: unknown kit")


@pytest.mark.parametrize("option", ["--net", "--type", "--gates"])
def test_command_needs_every_option(tmp_path, option, capsys):
    options = {"--net": "VSS", "--type": "p", "--gates": "1"}
    del options[option]
    words = [word for pair in options.items() for word in pair]
    with pytest.raises(SystemExit) as raised:
        rings.main(["--kit", "sky130", *words, str(drawn.ring(tmp_path / "r.gds")), "ring"])
    assert raised.value.code == 2
    assert option in capsys.readouterr().err


# BUILT CELLS

@pytest.mark.parametrize("cell", [name for name, entry in cells.CELLS.items() if entry.ring])
def test_built_cells_have_their_rings(kit, cell):
    _, net, kind, gates = next(row for row in cells.rings(kit) if row[0] == cell)
    assert rings.findings(kit, built(kit, "gds", f"{cell}.gds"), cell, net, kind, gates) == []
