import json
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROUTING, built, connect_metals
from fieldsense import abstract, cells, sizing, studies, switches
from fieldsense.checks import rings
from fieldsense.layout import LayoutError
from fieldsense.topology import Unit


EXPECTED = {("nhv", "s"): "A", ("nhv", "d"): "B", ("nhv", "g"): "EN",
            ("phv", "s"): "A", ("phv", "d"): "B", ("phv", "g"): "ENB"}


def devices(kit):
    """{kind: abstract} of the two switch devices, read back from the build."""
    found = {}
    for key in ("switch_n", "switch_p"):
        unit = cells.units(kit)[key]
        name = kit.device_cell(*unit.device)
        found[unit.kind] = abstract.read_mos(kit, built(kit, "devices", f"{name}.gds"), name)
    return found


def terminal_nets(kit, path, abstracts):
    """{(kind, terminal): net} of the placed devices, from the metal that reaches each terminal, and the layout."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("tgate")
    placed = {}
    for kind, device in abstracts.items():
        transforms = [instance.trans for instance in top.each_inst() if instance.cell.name == device.cell]
        assert len(transforms) == 1, f"{path} places {len(transforms)} {device.cell}"
        assert layout.cell(device.cell).bbox() == db.Box(*device.bbox), f"{device.cell} of {path} differs from its abstract"
        placed[kind] = transforms[0]
    top.flatten(True)

    # CONNECTIVITY
    routing, labelled = ROUTING[kit.NAME]
    extractor, layers = connect_metals(layout, top, routing, labelled)

    # PROBES
    terminal_layer = routing[2] if kit.NAME == "sky130" else routing[0]
    nets = {}
    for kind, trans in placed.items():
        for terminal in "sdg":
            found = extractor.probe_net(layers[terminal_layer], (trans * db.Box(*abstracts[kind].pin(terminal))).center())
            nets[(kind, terminal)] = found.name if found else None
    return nets, layout, top


def clipped(layout, top, box, path):
    """The shapes and labels of top inside box, as a cell named tgate in path."""
    clip = db.Layout()
    clip.dbu = layout.dbu
    cell = clip.create_cell("tgate")
    window = db.Region(db.Box(*box))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        target = clip.layer(info)
        shapes = db.Region(top.begin_shapes_rec(index)) & window
        cell.shapes(target).insert(shapes)
        texts = db.Texts(top.begin_shapes_rec(index)).interacting(window)
        cell.shapes(target).insert(texts)
    clip.write(str(path))
    return path


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


# LAYOUT READ BACK

def test_built_tgate_joins_the_right_terminals(kit):
    nets, _, _ = terminal_nets(kit, built(kit, "gds", "tgate.gds"), devices(kit))
    assert nets == EXPECTED
    assert [key for key, net in nets.items() if net == "EN"] == [("nhv", "g")]
    assert [key for key, net in nets.items() if net == "ENB"] == [("phv", "g")]


def test_built_tgate_rings_are_closed_on_their_own_nets(kit, tmp_path):
    _, layout, top = terminal_nets(kit, built(kit, "gds", "tgate.gds"), devices(kit))
    facts = json.loads(built(kit, "facts", "tgate.json").read_text())
    outer = facts["rings"]
    assert set(outer) == {"VSS", "VDD"}

    # Each ring is checked alone, clipped with its surroundings: the substrate ring with a margin that would show
    # an n-well touching it, the n ring with its whole well.
    p_ring = clipped(layout, top, grown(outer["VSS"], 100), tmp_path / "p.gds")
    n_ring = clipped(layout, top, grown(outer["VDD"], kit.NWELL_ENCLOSURE), tmp_path / "n.gds")
    assert rings.findings(kit, p_ring, "tgate", "VSS", "p", 1) == []
    assert rings.findings(kit, n_ring, "tgate", "VDD", "n", 1) == []

    # the two boxes do not overlap, so each ring's gate is its own device
    assert outer["VSS"][3] + switches.WELL_GAP + kit.NWELL_ENCLOSURE == outer["VDD"][1]


def test_built_tgate_sizes(kit):
    layout = db.Layout()
    layout.read(str(built(kit, "gds", "tgate.gds")))
    top = layout.cell("tgate")
    region = {role: db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[role]))).merged() for role in ("diff", "poly")}
    gates = sorted((gate.bbox().height() / 1000, gate.bbox().width() / 1000) for gate in (region["diff"] & region["poly"]).each())
    assert gates == sorted([(cells.SWITCH_N_W, cells.SWITCH_N_L), (cells.SWITCH_P_W, cells.SWITCH_P_L)])

    lines = [line.split() for line in built(kit, "netlists", "tgate.spice").read_text().splitlines() if line.startswith("x")]
    suffix = kit.SIZE_SUFFIX
    assert lines == [
        ["xn", "B", "EN", "A", "VSS", kit.DEVICES["nhv"].model, f"w={cells.SWITCH_N_W:g}{suffix}", f"l={cells.SWITCH_N_L:g}{suffix}"],
        ["xp", "B", "ENB", "A", "VDD", kit.DEVICES["phv"].model, f"w={cells.SWITCH_P_W:g}{suffix}", f"l={cells.SWITCH_P_L:g}{suffix}"],
    ]


# SIZE LIMITS

@pytest.mark.parametrize("kind", ["nhv", "phv"])
def test_sizes_at_the_kit_minimum_pass(kit, kind):
    switches.check_size(kit, Unit(kind, kit.W_MIN, kit.L_MIN[kind]))


@pytest.mark.parametrize("kind", ["nhv", "phv"])
@pytest.mark.parametrize("narrower, shorter", [(0.005, 0), (0, 0.005)])
def test_sizes_just_below_the_kit_minimum_fail(kit, kind, narrower, shorter):
    with pytest.raises(LayoutError, match="outside"):
        switches.check_size(kit, Unit(kind, kit.W_MIN - narrower, kit.L_MIN[kind] - shorter))


def test_sizes_of_a_kind_without_a_minimum_length_fail(kit):
    with pytest.raises(LayoutError, match="no minimum length"):
        switches.check_size(kit, Unit("rpoly", 1.0, 1.0))


def test_stacked_switch_fails(kit):
    with pytest.raises(LayoutError, match="single"):
        switches.check_size(kit, Unit("nhv", 1.0, 1.0, 2, stacked=True))


def test_cell_sizes_meet_the_kit_minimum(kit):
    for key in ("switch_n", "switch_p"):
        switches.check_size(kit, cells.units(kit)[key])


@pytest.mark.parametrize("kinds", [("phv", "nhv"), ("nhv", "nhv"), ("phv", "phv")])
def test_devices_of_the_wrong_kinds_fail(kit, kinds):
    lower, upper = (Unit(kind, 1.0, 0.5, name=f"d{index}") for index, kind in enumerate(kinds))
    with pytest.raises(LayoutError, match="an nhv and a phv"):
        switches.transmission_gate(kit, {}, "tgate", lower, upper)


# RUN AGAINST A HAND FIGURE
# At 0.8 V the PMOS sits below its threshold, so the NMOS alone sets the on-resistance, in strong inversion at
# Vds near 0: R = 1 / (mu Cox W/L (Vgs - VT)), with mu Cox from the kit's EKV fit, Ispec / (2 n Ut^2).

FIXTURES = Path(__file__).parent / "fixtures"
FACTOR = 2.0

# vth that the tt models report at 27 C for a 1/0.5 um nhv device with Vgs 2.5 V and its source 0.8 V above
# the substrate
THRESHOLD = {"sky130": 1.014, "sg13g2": 0.815}


def within_factor(measured, hand):
    return hand / FACTOR < measured < hand * FACTOR


def hand_on_resistance(kit, level, supply=3.3):
    unit = cells.units(kit)["switch_n"]
    mu_cox = kit.SPECIFIC_CURRENT["nhv"] / (2 * kit.SLOPE_FACTOR["nhv"] * sizing.THERMAL_VOLTAGE ** 2)
    return 1 / (mu_cox * unit.w / unit.l * (supply - level - THRESHOLD[kit.NAME]))


def tt_run(kit):
    label, text = (FIXTURES / f"tgate_ron_{kit.NAME}_tt_run.txt").read_text().split("\n", 1)
    assert label.startswith("* ") and "signoff sim" in label and "--corner tt" in label
    return text


@pytest.mark.parametrize("ratio, inside", [(1.99, True), (2.01, False), (1 / 1.99, True), (1 / 2.01, False)])
def test_factor_limit(ratio, inside):
    assert within_factor(3000 * ratio, 3000) == inside


def test_on_resistance_at_0v8_against_hand_figure(kit):
    measured = studies.printed(tt_run(kit), "ron_low_kohm") * 1e3
    assert within_factor(measured, hand_on_resistance(kit, 0.8))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("ron_low_kohm", "ron_lo_kohm"), "0 lines of 'ron_low_kohm"),
    (lambda text: text + [line for line in text.splitlines() if line.startswith("ron_low")][0] + "\n", "2 lines"),
    (lambda text: "\n".join(line.split("=")[0] + "= nan" if line.startswith("ron_low") else line
                            for line in text.splitlines()), "ron_low_kohm is nan"),
    (lambda text: "\n".join(line + "k" if line.startswith("ron_low") else line for line in text.splitlines()),
     "not a number"),
])
def test_garbled_run_fails(kit, edit, message):
    text = tt_run(kit)
    changed = edit(text)
    assert changed != text
    with pytest.raises(studies.StudyError, match=message):
        studies.printed(changed, "ron_low_kohm")
