import json
import re

import klayout.db as db
import pytest

from conftest import built
from fieldsense import cells, primitives


@pytest.mark.parametrize("counts, centre", [({"a": 20, "b": 1}, "b"), ({"a": 1, "b": 20}, "a")])
def test_single_unit_sits_in_the_middle(counts, centre):
    order = primitives.interdigitate(counts)
    assert len(order) == 21 and order[10] == centre and order.count(centre) == 1


@pytest.mark.parametrize("counts", [{"a": 3, "b": 5}, {"a": 5, "b": 3}, {"a": 4, "b": 2}, {"a": 2, "b": 4}])
def test_groups_keep_their_counts_and_a_common_centre(counts):
    order = primitives.interdigitate(counts)
    middle = (len(order) - 1) / 2
    for label, count in counts.items():
        places = [index for index, item in enumerate(order) if item == label]
        assert len(places) == count
        assert abs(sum(places) / count - middle) <= 0.5


def test_bad_counts_fail():
    for counts in ({}, {"a": 0, "b": 1}, {"a": -1}):
        with pytest.raises(ValueError):
            primitives.interdigitate(counts)


def subcircuits(text):
    """Element lines of each subcircuit of a kit netlist, split into words."""
    bodies = {}
    for block in text.split(".subckt ")[1:]:
        lines = block.split(".ends")[0].splitlines()
        bodies[lines[0].split()[0]] = [line.split() for line in lines[1:] if line.startswith("x")]
    return bodies


def test_built_mirror_agrees_with_its_arguments(kit):
    unit = cells.units(kit)["mirror"]
    order = primitives.mirror_rows((cells.MIRROR_INPUTS, 1), 1)
    rows = cells.MIRROR_INPUTS + 1 + 2

    # LAYOUT
    layout = db.Layout()
    layout.read(str(built(kit, "gds", "mirror_1to20.gds")))
    top = layout.cell("mirror_1to20")
    layers = kit.RING_CHECK
    region = {name: db.Region(top.begin_shapes_rec(layout.find_layer(*layers[name]))).merged() for name in ("diff", "poly")}
    gates = list((region["diff"] & region["poly"]).each())
    lengths = sorted({round(gate.bbox().width() / 1000, 3) for gate in gates})
    assert lengths == sorted({unit.l, cells.CASCODE_L})
    assert sum(1 for gate in gates if round(gate.bbox().width() / 1000, 3) == unit.l) == rows * unit.stack
    assert sum(1 for gate in gates if round(gate.bbox().width() / 1000, 3) == cells.CASCODE_L) == rows
    assert len({gate.bbox().bottom for gate in gates}) == rows

    # gates of each row, rows from the bottom
    bottoms = sorted({gate.bbox().bottom for gate in gates})
    row_gates = [sum(1 for gate in gates if gate.bbox().bottom == bottom) for bottom in bottoms]
    assert [row_gates[k] for k, label in enumerate(order) if label == "d"] == [unit.stack + 1] * 2

    # NETLIST
    text = built(kit, "netlists", "mirror_1to20.spice").read_text()
    top_lines = text.split(".subckt mirror_1to20 ")[1].splitlines()
    units = [line.split() for line in top_lines if line.startswith("x")]
    assert sum(1 for words in units if words[1] == "IN" and words[-1] == "mirror_1to20_unit") == cells.MIRROR_INPUTS
    assert sum(1 for words in units if words[1] == "OUT" and words[-1] == "mirror_1to20_unit") == 1
    assert sum(1 for words in units if words[-1] == "mirror_1to20_dummy") == 2
    body = text.split(".subckt mirror_1to20_unit")[1].split(".ends")[0]
    assert len(re.findall(r"^x", body, re.MULTILINE)) == unit.stack + 1
    bodies = subcircuits(text)
    assert len(bodies["mirror_1to20_dummy"]) == unit.stack + 1

    # ROWS AGAINST INSTANCES
    # Element k of the top cell is held against row k from the bottom, the order mirror_circuit writes them in.
    instances = bodies["mirror_1to20"]
    labels = ["d" if words[-1] == "mirror_1to20_dummy" else {"IN": "a", "OUT": "b"}[words[1]] for words in instances]
    assert labels == order
    assert row_gates == [len(bodies[words[-1]]) for words in instances]

    # FACTS
    facts = json.loads(built(kit, "facts", "mirror_1to20.json").read_text())
    assert (facts["input_units"], facts["output_units"], facts["dummies"], facts["stack"]) == (cells.MIRROR_INPUTS, 1, 2, unit.stack)
    assert facts["rows"][0] == facts["rows"][-1] == "d" and facts["rows"][len(facts["rows"]) // 2] == "b"
    assert facts["rows"] == order
