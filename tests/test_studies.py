import re
import shutil
from pathlib import Path

import pytest

from cases import sweeps
from fieldsense import studies

CASES = Path(__file__).parent / "cases" / "studies"
CASE_FILES = {"run.log": "run_log.txt", "cells.spice": "cells.spice"}   # kept under names that .gitignore passes
GOOD = {1.0: (0.002,), 1.1: (0.0001,), 1.2: (0.003,)}


def run_folder(tmp_path, log=None, netlist=None):
    """A copy of the cost case, with its log or netlist replaced where given."""
    folder = tmp_path / "run"
    folder.mkdir()
    for name, text in (("run.log", log), ("cells.spice", netlist)):
        if text is None:
            shutil.copy(CASES / CASE_FILES[name], folder / name)
        else:
            (folder / name).write_text(text)
    return folder


def fails(capsys, study, folder, message):
    """The command exits 1 and names the cause; what it printed as figures is returned."""
    assert studies.main([study, *(["--supply", "3.3"] if study == "vcasc" else []), str(folder)]) == 1
    output = capsys.readouterr()
    assert message in output.err
    return output.out


# COST

def test_cost_of_a_run(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert studies.main(["cost", "--cell", "top", str(folder)]) == 0
    assert capsys.readouterr().out.splitlines() == ["seconds_per_ms = 1.625", "devices = 7"]


def test_devices_count_through_the_hierarchy():
    text = (CASES / "cells.spice").read_text()
    assert studies.mos_devices(text, "unit") == 3
    assert studies.mos_devices(text, "TOP") == 7
    assert studies.mos_devices(text, "other") == 1


@pytest.mark.parametrize("edit, message", [
    (("Total analysis time (seconds) = 6.5\n", ""), "0 lines of 'Total analysis time'"),
    (("Total analysis time (seconds) = 6.5\n", "Total analysis time (seconds) = 6.5\n" * 2), "2 lines"),
    (("= 6.5", "= nan"), "analysis time is nan"),
    (("= 6.5", "= 6.5s"), "not a number: '6.5s'"),
    (("= 6.5", "="), "not a number: ''"),
    (("span_ms = 4\n", ""), "0 lines of 'span_ms = ...'"),
    (("span_ms = 4", "span_ms = 0"), "simulated 0.0 ms"),
    (("span_ms = 4", "span_ms = inf"), "span_ms is inf"),
])
def test_garbled_log_fails(tmp_path, capsys, edit, message):
    log = (CASES / CASE_FILES["run.log"]).read_text()
    assert edit[0] in log
    out = fails(capsys, "cost", run_folder(tmp_path, log=log.replace(*edit)), message)
    assert out == ""


@pytest.mark.parametrize("netlist, message", [
    (".subckt mirror_1to20 a b\nC1 a b 1f\n.ends\n", "holds no MOS device"),
    (".subckt pair_cc a b\nM1 a a b b nfet w=1 l=1\n.ends\n", "no subcircuit mirror_1to20"),
    (".subckt mirror_1to20 a b\nX1 a b mirror_1to20\n.ends\n", "instantiates itself"),
    (".subckt mirror_1to20 a b\nX1 w=1\n.ends\n", "X1 of mirror_1to20 names no subcircuit or model"),
    (".subckt\nM1 a a b b nfet\n.ends\n", "a .subckt line has no name"),
])
def test_unusable_netlist_fails(tmp_path, capsys, netlist, message):
    fails(capsys, "cost", run_folder(tmp_path, netlist=netlist), message)


@pytest.mark.parametrize("name", ["run.log", "cells.spice"])
def test_missing_file_fails(tmp_path, capsys, name):
    folder = run_folder(tmp_path)
    (folder / name).unlink()
    fails(capsys, "cost", folder, f"{name} is missing")


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        studies.main(["vcasc"])
    assert stop.value.code == 2


# CASCODE WINDOW

def window_of(tmp_path, deviations):
    figures, errors = studies.vcasc(sweeps.write(tmp_path, deviations), 3.3)
    assert not errors
    return figures


@pytest.mark.parametrize("inside, outside", [(0.000999, 0.001001), (-0.000999, -0.001001)])
def test_limit_is_one_part_in_a_thousand(tmp_path, inside, outside):
    figures = window_of(tmp_path, {
        1.0: (outside, 0, 0),
        1.05: (inside, 0, 0),
        1.1: (0, 0, 0),
        1.15: (0, 0, inside),
        1.2: (0, 0, outside),
    })
    assert figures == {"vcasc_low": 1.05, "vcasc_high": 1.15, "high_at_supply": 0, "v_in": pytest.approx(sweeps.V_IN + 1.05e-3),
                       "supply": 3.3}


@pytest.mark.parametrize("fractions", [(0.002, 0.0005, 0), (0, 0.0005, 0.002), (0.0005, -0.002, 0)])
def test_worst_vout_sets_the_deviation(tmp_path, fractions):
    deviation, flat, v_in = studies.sweep_deviations(sweeps.write(tmp_path, {1.5: fractions}))[1.5]
    assert deviation == pytest.approx(0.002, rel=1e-9)
    assert flat == pytest.approx(0.05, rel=1e-12)


def test_window_edges_in_either_sweep_order(tmp_path):
    rising = {1.0: (0.01,), 1.1: (0.0002,), 1.2: (0.0009,), 1.3: (0.0001,), 1.4: (0.02,)}
    falling = dict(reversed(list(rising.items())))
    figures = window_of(tmp_path / "rising", rising)
    assert figures == window_of(tmp_path / "falling", falling)
    assert (figures["vcasc_low"], figures["vcasc_high"]) == (1.1, 1.3)


@pytest.mark.parametrize("deviations, message", [
    ({1.0: (0.002,), 1.1: (0.0011,), 1.2: (0.003,)}, "least deviation is 0.1100% at 1.1 V"),
    ({1.0: (0.003,), 1.1: (0.0011,), 1.2: (0.002,)}, "least deviation is 0.1100% at 1.1 V"),
    ({1.0: (0.0012,), 1.1: (0.002,), 1.2: (0.003,)}, "least deviation is 0.1200% at 1.0 V"),
    ({1.0: (0.003,), 1.1: (0.002,), 1.2: (-0.0012,)}, "least deviation is 0.1200% at 1.2 V"),
    ({1.0: (0.002,), 1.1: (0.0001,), 1.2: (0.003,), 1.3: (0.0001,), 1.4: (0.002,)}, "split: VCASC = 1.2 V"),
])
def test_no_single_window_fails(tmp_path, capsys, deviations, message):
    assert fails(capsys, "vcasc", sweeps.write(tmp_path, deviations), message) == ""


def test_window_on_an_end_of_the_sweep_fails(tmp_path, capsys):
    out = fails(capsys, "vcasc", sweeps.write(tmp_path, {1.0: (0.002,), 1.1: (0.0001,), 1.2: (0.0002,)}),
                "vcasc_high is not found: the window reaches the end of the sweep at 1.2 V, whose deviation is 0.0200%")
    assert "vcasc_high" not in out and "vcasc_low = 1.1" in out

    out = fails(capsys, "vcasc", sweeps.write(tmp_path, {1.0: (0.0002,), 1.1: (0.0001,), 1.2: (0.002,)}),
                "vcasc_low is not found")
    assert out.splitlines() == ["vcasc_high = 1.1", "high_at_supply = 0", "supply = 3.3"]


def test_good_window_prints_its_figures(tmp_path, capsys):
    folder = sweeps.write(tmp_path, GOOD)
    assert studies.main(["vcasc", "--supply", "3.3", str(folder)]) == 0
    assert capsys.readouterr().out.splitlines() == ["vcasc_low = 1.1", "vcasc_high = 1.1", "high_at_supply = 0", "v_in = 1.2411",
                                                    "supply = 3.3"]


@pytest.mark.parametrize("supply, high, at_supply", [(1.3, 1.3, 1), (1.25, 1.2, 1), (1.35, 1.3, 1), (1.4, 1.3, 0)])
def test_window_ends_at_the_supply(tmp_path, supply, high, at_supply):
    # the point above the supply fails, but VCASC can never reach it
    figures, errors = studies.vcasc(sweeps.write(tmp_path, {1.0: (0.002,), 1.1: (0.0001,), 1.2: (0.0002,), 1.3: (0.0003,),
                                                            1.4: (0.002,)}), supply)
    assert not errors
    assert (figures["vcasc_low"], figures["vcasc_high"], figures["high_at_supply"]) == (1.1, high, at_supply)


def test_vcasc_needs_a_supply(tmp_path, capsys, monkeypatch):
    folder = sweeps.write(tmp_path, GOOD)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit):
        studies.main(["vcasc", str(folder)])
    monkeypatch.setenv("SIGNOFF_VDD", "2.7")
    assert studies.main(["vcasc", str(folder)]) == 0
    assert "supply = 2.7" in capsys.readouterr().out
    for supply in ("0", "three", "0.9"):
        assert studies.main(["vcasc", "--supply", supply, str(folder)]) == 1


@pytest.mark.parametrize("name, edit, message", [
    ("vcasc_sweep.txt", lambda text: text.replace("1.100000000000e+00", "1.1OO", 1), "not a number: '1.1OO'"),
    ("vcasc_sweep.txt", lambda text: text.replace("5.000500000000e-08", "nan"), "i(vsense) is nan"),
    ("vcasc_flat.txt", lambda text: text.replace("1.000000000000e-06", "-1.000000000000e-06", 1), "IN must be fed"),
    ("vcasc_flat.txt", lambda text: text.replace("5.000000000000e-08", "-5.000000000000e-08", 1), "OUT must sink"),
    ("vcasc_flat.txt", lambda text: text.replace(" 1.241000000000e+00\n", "\n", 1), "5 values for 6 columns"),
    ("vcasc_flat.txt", lambda text: text.replace("v(in)", "v(x)"), "no column v(in)"),
    ("vcasc_flat.txt", lambda text: text.splitlines()[0] + "\n", "holds no data"),
    ("vcasc_flat.txt", lambda text: "", "is empty"),
    ("vcasc_flat.txt", lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "the flat run has no VCASC = 1.2 V"),
    ("vcasc_sweep.txt", lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "the Vout sweep has no VCASC = 1.2 V"),
    ("vcasc_flat.txt", lambda text: text + text.splitlines()[1] + "\n", "VCASC = 1.0 V twice"),
])
def test_garbled_sweep_fails(tmp_path, capsys, name, edit, message):
    folder = sweeps.write(tmp_path, GOOD)
    text = (folder / name).read_text()
    changed = edit(text)
    assert changed != text
    (folder / name).write_text(changed)
    assert fails(capsys, "vcasc", folder, message) == ""


@pytest.mark.parametrize("name", ["vcasc_sweep.txt", "vcasc_flat.txt"])
def test_missing_sweep_fails(tmp_path, capsys, name):
    folder = sweeps.write(tmp_path, GOOD)
    (folder / name).unlink()
    fails(capsys, "vcasc", folder, f"{name} is missing")


# RUNS AGAINST HAND FIGURES
# Each fixture is an excerpt of a real run, whose command its first line names.

FIXTURES = Path(__file__).parent / "fixtures"


def from_run(tmp_path, files):
    """A run folder holding each fixture under its run's file name, label line dropped."""
    folder = tmp_path / "run"
    folder.mkdir(parents=True)
    for name, fixture in files.items():
        label, text = (FIXTURES / fixture).read_text().split("\n", 1)
        assert label.startswith("* ") and "signoff sim" in label
        (folder / name).write_text(text)
    return folder


def cost_run(tmp_path):
    return from_run(tmp_path, {"run.log": "mirror_cost_sky130_tt_run.txt",
                               "cells.spice": "mirror_cost_sky130_tt_cells.spice"})


def vcasc_run(tmp_path):
    return from_run(tmp_path, {"vcasc_sweep.txt": "mirror_vcasc_sky130_tt_sweep.txt",
                               "vcasc_flat.txt": "mirror_vcasc_sky130_tt_flat.txt"})


def test_cost_run_against_hand_figures(tmp_path):
    folder = cost_run(tmp_path)
    log = (folder / "run.log").read_text()

    # one unit's current, 1 uA shared by twenty input units
    assert studies.printed(log, "iout_rest") == pytest.approx(1e-6 / 20, rel=1e-3)

    # 4 ms at a 1 us step cap, and a few more at the PWL corners
    assert 4000 <= studies.printed(log, "points") <= 4100

    # 23 rows (20 in, 1 out, 2 dummies) of fourteen series devices and a cascode
    figures = studies.cost(folder, "mirror_1to20")
    assert figures["devices"] == 23 * (14 + 1)
    assert figures["seconds_per_ms"] == pytest.approx(7.84245 / 4, rel=1e-6)


def test_vcasc_run_against_hand_figures(tmp_path):
    folder = vcasc_run(tmp_path)
    rows = studies.sweep_deviations(folder)

    # equal terminal voltages give exactly one unit in twenty
    for deviation, flat, v_in in rows.values():
        assert flat == pytest.approx(1 / 20, rel=1e-6)

    # at VCASC = 1.15 V the worst point is Vout = 0.8 V, 4.9940421066e-08 A against 5.0000000008e-08 A flat
    assert rows[1.15][0] == pytest.approx(1 - 4.9940421066e-08 / 5.0000000008e-08, rel=1e-6)
    assert rows[1.15][0] > studies.DEVIATION_LIMIT > rows[1.2][0]

    # the excerpt ends inside the window, as the whole run did
    figures, errors = studies.vcasc(folder, 3.3)
    assert figures == {"vcasc_low": 1.2, "v_in": pytest.approx(1.2455471336, abs=1e-9), "supply": 3.3}
    assert len(errors) == 1 and errors[0].startswith("vcasc_high is not found")


def test_runs_agree_at_vcasc_of_1v5(tmp_path):
    log = (cost_run(tmp_path / "cost") / "run.log").read_text()
    folder = vcasc_run(tmp_path / "vcasc")
    sweep = studies.table(folder / "vcasc_sweep.txt", studies.COLUMNS)
    flat = studies.table(folder / "vcasc_flat.txt", studies.COLUMNS)

    # the transient's operating point and the DC sweep, both at VCASC = 1.5 V and OUT = 0.8 V
    transient_in = float(re.search(r"^in\s+(\S+)$", log, re.MULTILINE).group(1))
    assert transient_in == pytest.approx(next(row["v(in)"] for row in flat if row["v(vcasc)"] == 1.5), abs=1e-4)
    current = next(row["i(vsense)"] for row in sweep if row["v(vcasc)"] == 1.5 and row["v(out)"] == 0.8)
    assert studies.printed(log, "iout_rest") == pytest.approx(current, rel=1e-5)
