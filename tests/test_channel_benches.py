import os
import subprocess
from pathlib import Path

import pytest

from fieldsense import studies

ROOT = Path(__file__).resolve().parent.parent
STANDIN = Path(__file__).parent / "cases" / "channel_benches" / "channel.sp"

TRANSFER = ("slope_us_per_mv", "inl_pct_fs", "idd_ua", "start_delay_us", *(f"width_{i}_us" for i in range(7)))
COMPARATOR = ("delay_us", "ramp_mv_per_us")

# Widths, start delays and comparator lag in s, currents in A, ramp in V/s; u = Vsen - 0.8 V.
KNOBS = dict(width0=400e-6, width1=1e-3, width2=200e-6, width3=0, delay0=2e-6, delay1=0, idd0=100e-6, idd1=0,
             lag=0, ramp=1.1e3, bottom=-0.1, stuck=0, swapped=0, inverted=0, missing=0)


def run(tmp_path, bench, vdd=3.3, **knobs):
    """Exit code and log of ngspice on benches/BENCH.sp with the stand-in channel, the supply, the temperature and the
    stand-in's knobs after its title line."""
    title, *rest = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    params = (f".param {name}={value}" for name, value in {**KNOBS, **knobs}.items())
    header = [f".param vdd={vdd}", ".temp 27", *params, f".include {STANDIN}"]
    path = tmp_path / f"{bench}.sp"
    path.write_text("\n".join([title, *header, *rest]) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    return result.returncode, result.stdout + result.stderr


def figures(log, *names):
    """Each named figure, printed exactly once as a finite number."""
    return {name: studies.printed(log, name) for name in names}


def passed(tmp_path, bench, names, **knobs):
    code, log = run(tmp_path, bench, **knobs)
    assert code == 0 and "error" not in log.lower(), log[-2000:]
    return figures(log, *names)


def assert_fails(tmp_path, bench, names, reason, **knobs):
    code, log = run(tmp_path, bench, **knobs)
    assert code != 0, log[-2000:]
    assert reason in log, log[-2000:]
    for name in names:
        with pytest.raises(studies.StudyError, match="holds 0 lines"):
            studies.printed(log, name)


# TRANSFER BY HAND
# The stand-in's width is W = 400 + 1000 u + 200 u^2 + c u^3 us at u = -0.3 ... 0.3 V, less the start delay
# d = 2 + e u us. Over the seven points the sum of u^2 is 0.28 and of u^4 is 0.0196, and the mean of u^2 is 0.04, so
# the least-squares line has the slope 1000 + 0.07 c - e us/V, and the residual at u is
# 200 (u^2 - 0.04) + c (u^3 - 0.07 u): 10 + 0.006 c at u = 0.3, 10 - 0.006 c at u = -0.3, -8 at u = 0, and
# -6 -+ 0.006 c and -+ 0.006 c at u = +-0.1 and +-0.2. With |c| = 500 the worst point is 13 us from the line, at the
# last point for c > 0 and at the first for c < 0; the bow's other end is 7 us off.
# e is 2 us/V and Idd is 100 + 10 u uA, both turned over with c, so the largest start delay and the largest Idd
# come at the worst point too. Each Vsen point is applied 1 ms into its 4 ms window and ramps in 5 us, so a
# window's mean Vsen lies below its point by 0.1 V (1 ms + 2.5 us) / 4 ms, except the first, which stays at 0.5 V.

ORDERS = {"last": 1, "first": -1}


def transfer_by_hand(sign):
    points = [round(-0.3 + 0.1 * i, 1) for i in range(7)]
    slope = 1000 + 0.07 * 500 * sign - 2 * sign
    windows = [points[0]] + [u - 0.1 * (1e-3 + 2.5e-6) / 4e-3 for u in points[1:]]
    hand = {
        "slope_us_per_mv": slope / 1e3,
        "inl_pct_fs": 100 * 13 / (slope / 1e3 * 600),
        "idd_ua": max(100 + 10 * sign * u for u in windows),
        "start_delay_us": 2 + 2 * 0.3,
    }
    for i, u in enumerate(points):
        hand[f"width_{i}_us"] = 400 + 1000 * u + 200 * u ** 2 + 500 * sign * u ** 3 - (2 + 2 * sign * u)
    return hand


@pytest.mark.parametrize("order", ORDERS)
def test_transfer_by_hand(tmp_path, order):
    sign = ORDERS[order]
    found = passed(tmp_path, "transfer", TRANSFER, width3=500e-6 * sign, delay1=2e-6 * sign, idd1=10e-6 * sign)
    assert found == pytest.approx(transfer_by_hand(sign), rel=1e-3)


# TRANSFER FAULTS

def test_inverted_geout_fails(tmp_path):
    assert_fails(tmp_path, "transfer", TRANSFER, "GEOUT is high while RESET is low", inverted=1)


def test_swapped_edge_fails(tmp_path):
    assert_fails(tmp_path, "transfer", TRANSFER, "conversion 0: GEOUT is high before the SW fall", swapped=1)


def test_missing_pulse_fails(tmp_path):
    assert_fails(tmp_path, "transfer", TRANSFER, "conversion 3 has no pulse", missing=0.8)


def test_late_start_fails(tmp_path):
    assert_fails(tmp_path, "transfer", TRANSFER, "conversion 0: GEOUT does not rise within 5 us of the SW fall", delay0=5.1e-6)


def test_start_just_inside_passes(tmp_path):
    found = passed(tmp_path, "transfer", ("start_delay_us", "width_0_us", "width_6_us"), delay0=4.9e-6)
    assert found == pytest.approx({"start_delay_us": 4.9, "width_0_us": 400 - 300 + 18 - 4.9,
                                   "width_6_us": 400 + 300 + 18 - 4.9}, rel=1e-3)


# COMPARATOR
# The stand-in's comparator trips lag after Vc crosses Vr, on a ramp of 1.1 mV/us.

@pytest.mark.parametrize("lag, delay", [(0.7e-6, 0.7), (-1.5e-6, 1.5)], ids=["after", "before"])
def test_comparator_delay(tmp_path, lag, delay):
    found = passed(tmp_path, "comparator", COMPARATOR, lag=lag)
    assert found == pytest.approx({"delay_us": delay, "ramp_mv_per_us": -1.1}, rel=1e-3)


def test_comparator_missing_fall_fails(tmp_path):
    assert_fails(tmp_path, "comparator", COMPARATOR, "GEOUT does not fall after the SW fall", stuck=1, lag=0.7e-6)


def test_comparator_missing_crossing_fails(tmp_path):
    # The discharge stops 20 mV above Vr, and GEOUT falls 33 mV above it.
    assert_fails(tmp_path, "comparator", COMPARATOR, "Vc does not fall through Vr", bottom=0.02, lag=-30e-6)


def test_comparator_inverted_geout_fails(tmp_path):
    assert_fails(tmp_path, "comparator", COMPARATOR, "GEOUT is high while RESET is low", inverted=1)


# LOG

@pytest.fixture(scope="module")
def transfer_log(tmp_path_factory):
    code, log = run(tmp_path_factory.mktemp("transfer"), "transfer", width3=500e-6, delay1=2e-6, idd1=10e-6)
    assert code == 0, log[-2000:]
    return log


def test_whole_log_reads(transfer_log):
    assert figures(transfer_log, *TRANSFER) == pytest.approx(transfer_by_hand(1), rel=1e-3)


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("idd_ua = ", "idd_ua = 1.2.", 1),
    lambda log: log.replace("idd_ua = ", "idd_ua = nan", 1),
    lambda log: log.replace("idd_ua = ", "idd_ua = 102 uA\nidd = ", 1),
    lambda log: log.replace("inl_pct_fs = ", "idd_ua = 1\ninl_pct_fs = ", 1),
    lambda log: log[:log.index("slope_us_per_mv = ")],
    lambda log: log[:log.index("width_6_us = ")],
], ids=["garbled", "not_a_number", "unit", "twice", "cut_before_figures", "cut_inside_figures"])
def test_damaged_log_fails(transfer_log, edit):
    with pytest.raises(studies.StudyError):
        figures(edit(transfer_log), *TRANSFER)
