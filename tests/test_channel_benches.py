import os
import re
import subprocess
from pathlib import Path

import pytest

from fieldsense import studies

ROOT = Path(__file__).resolve().parent.parent
STANDIN = Path(__file__).parent / "cases" / "channel_benches" / "channel.sp"
BOTH = pytest.mark.parametrize("form", ["short", "full"])

TRANSFER = ("slope_us_per_mv", "inl_pct_fs", "idd_ua", "start_delay_us", *(f"width_{i}_us" for i in range(7)))
COMPARATOR = ("delay_us", "ramp_mv_per_us")

# Widths, start delays and comparator lag in s, currents in A, ramp in V/s; u = Vsen - 0.8 V.
KNOBS = dict(width0=400e-6, width1=1e-3, width2=200e-6, width3=0, delay0=2e-6, delay1=0, idd0=100e-6, idd1=0,
             lag=0, ramp=1.1e3, bottom=-0.1, stuck=0, swapped=0, inverted=0, missing=0, slope_vdd1=0, slope_vdd2=0,
             temp1=0, temp2=0, first_low=0, first_high=0, rest0=0, vbg_vdd=0, vbg_temp=0)
FORMS = {"short": ROOT / "benches", "full": ROOT / "benches" / "full"}


def run(tmp_path, bench, vdd=3.3, form="short", **knobs):
    """Exit code and log of ngspice on the short or full form of a bench with the stand-in channel, the supply, the
    temperature and the stand-in's knobs after its title line."""
    title, *rest = (FORMS[form] / f"{bench}.sp").read_text().splitlines()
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
    assert code == 0 and not re.search(r"(?im)^\s*error", log), log[-2000:]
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
# come at the worst point too. In the short form each point is held through its own run. In the full form each point
# is applied 1 ms into its 4 ms window and ramps in 5 us, so a window's mean Vsen lies below its point by
# 0.1 V (1 ms + 2.5 us) / 4 ms, except the first, which stays at 0.5 V.

ORDERS = {"last": 1, "first": -1}


def transfer_by_hand(sign, form):
    points = [round(-0.3 + 0.1 * i, 1) for i in range(7)]
    slope = 1000 + 0.07 * 500 * sign - 2 * sign
    windows = points if form == "short" else [points[0]] + [u - 0.1 * (1e-3 + 2.5e-6) / 4e-3 for u in points[1:]]
    hand = {
        "slope_us_per_mv": slope / 1e3,
        "inl_pct_fs": 100 * 13 / (slope / 1e3 * 600),
        "idd_ua": max(100 + 10 * sign * u for u in windows),
        "start_delay_us": 2 + 2 * 0.3,
    }
    for i, u in enumerate(points):
        hand[f"width_{i}_us"] = 400 + 1000 * u + 200 * u ** 2 + 500 * sign * u ** 3 - (2 + 2 * sign * u)
    return hand


@BOTH
@pytest.mark.parametrize("order", ORDERS)
def test_transfer_by_hand(tmp_path, order, form):
    sign = ORDERS[order]
    found = passed(tmp_path, "transfer", TRANSFER, form=form, width3=500e-6 * sign, delay1=2e-6 * sign,
                   idd1=10e-6 * sign)
    assert found == pytest.approx(transfer_by_hand(sign, form), rel=1e-3)


# TRANSFER FAULTS

@BOTH
def test_inverted_geout_fails(tmp_path, form):
    reason = {"short": "conversion 0: GEOUT is high while RESET is low", "full": "GEOUT is high while RESET is low"}
    assert_fails(tmp_path, "transfer", TRANSFER, reason[form], form=form, inverted=1)


@BOTH
def test_swapped_edge_fails(tmp_path, form):
    assert_fails(tmp_path, "transfer", TRANSFER, "conversion 0: GEOUT is high before the SW fall", form=form,
                 swapped=1)


@BOTH
def test_missing_pulse_fails(tmp_path, form):
    assert_fails(tmp_path, "transfer", TRANSFER, "conversion 3 has no pulse", form=form, missing=0.8)


@BOTH
def test_late_start_fails(tmp_path, form):
    assert_fails(tmp_path, "transfer", TRANSFER, "conversion 0: GEOUT does not rise within 5 us of the SW fall",
                 form=form, delay0=5.1e-6)


@BOTH
def test_start_just_inside_passes(tmp_path, form):
    found = passed(tmp_path, "transfer", ("start_delay_us", "width_0_us", "width_6_us"), form=form, delay0=4.9e-6)
    assert found == pytest.approx({"start_delay_us": 4.9, "width_0_us": 400 - 300 + 18 - 4.9,
                                   "width_6_us": 400 + 300 + 18 - 4.9}, rel=1e-3)


# The short form stops 1.25 ms after the SW fall, where RESET falls in the full form. Each of its runs lies inside the
# stand-in's first 3.75 ms, so first_high lengthens every width above 0.8 V: at 1.1 V the pulse falls 718 us plus
# first_high after the SW fall, 1,238 us just inside the window and 1,258 us just past it.
@pytest.mark.parametrize("extra, fits", [(540e-6, False), (520e-6, True)], ids=["past", "inside"])
def test_short_transfer_window(tmp_path, extra, fits):
    if fits:
        found = passed(tmp_path, "transfer", ("width_6_us",), first_high=extra)
        assert found["width_6_us"] == pytest.approx(718 + extra * 1e6 - 2, rel=1e-4)
    else:
        assert_fails(tmp_path, "transfer", TRANSFER, "conversion 6: GEOUT does not fall within 1.25 ms",
                     first_high=extra)


# COMPARATOR
# The stand-in's comparator trips lag after Vc crosses Vr, on a ramp of 1.1 mV/us.

@BOTH
@pytest.mark.parametrize("lag, delay", [(0.7e-6, 0.7), (-1.5e-6, 1.5)], ids=["after", "before"])
def test_comparator_delay(tmp_path, lag, delay, form):
    found = passed(tmp_path, "comparator", COMPARATOR, form=form, lag=lag)
    assert found == pytest.approx({"delay_us": delay, "ramp_mv_per_us": -1.1}, rel=1e-3)


@BOTH
def test_comparator_missing_fall_fails(tmp_path, form):
    assert_fails(tmp_path, "comparator", COMPARATOR, "GEOUT does not fall after the SW fall", form=form, stuck=1,
                 lag=0.7e-6)


@BOTH
def test_comparator_missing_crossing_fails(tmp_path, form):
    # The discharge stops 20 mV above Vr, and GEOUT falls 33 mV above it.
    assert_fails(tmp_path, "comparator", COMPARATOR, "Vc does not fall through Vr", form=form, bottom=0.02,
                 lag=-30e-6)


@BOTH
def test_comparator_inverted_geout_fails(tmp_path, form):
    assert_fails(tmp_path, "comparator", COMPARATOR, "GEOUT is high while RESET is low", form=form, inverted=1)


# LOG

@pytest.fixture(scope="module")
def transfer_log(tmp_path_factory):
    code, log = run(tmp_path_factory.mktemp("transfer"), "transfer", width3=500e-6, delay1=2e-6, idd1=10e-6)
    assert code == 0, log[-2000:]
    return log


def test_whole_log_reads(transfer_log):
    assert figures(transfer_log, *TRANSFER) == pytest.approx(transfer_by_hand(1, "short"), rel=1e-3)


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


# SUPPLY, TEMPERATURE, START-UP AND MONTE CARLO
# The stand-in's slope term is width1 (1 + a dV + b dV^2) with dV = VDD - 3.3 V, so with width3 and delay1 at 0 the
# two-point slope is exactly that, and full scale at 27 C is 600 us. Each case below sits 1 % past its row's limit,
# once with the worst point at either end.

SUPPLY = ("slope_change_pct", *(f"slope_{i}_us_per_mv" for i in range(3)), *(f"vbg_{i}_v" for i in range(3)))
TEMPERATURE = ("shift_pct_fs", "slope_27c_us_per_mv", *(f"width_{i}_us" for i in range(3)),
               *(f"vbg_{i}_v" for i in range(3)))
STARTUP = ("first_error_pct_fs", *(f"width_{kind}_{i}_us" for kind in ("first", "third") for i in range(2)))
MC = ("slope_us_per_mv", "width_low_us", "width_high_us")
MC_SHORT = ("slope_us_per_mv", "width_low_us", "width_high_us", "icp_low_na", "icp_high_na", "ims_low_na",
            "ims_high_na", "c_on_pf", "c_off_pf")

# At 2.7 V the change is -0.6 a + 0.36 b, at 3.6 V 0.3 a + 0.09 b.
SUPPLY_ORDERS = {"low": dict(slope_vdd1=0, slope_vdd2=0.0101 / 0.36),
                 "high": dict(slope_vdd1=1.2 * 0.0101 / 0.45, slope_vdd2=0.0101 / 0.45)}


@BOTH
@pytest.mark.parametrize("order", SUPPLY_ORDERS)
def test_supply_by_hand(tmp_path, order, form):
    a, b = SUPPLY_ORDERS[order]["slope_vdd1"], SUPPLY_ORDERS[order]["slope_vdd2"]
    found = passed(tmp_path, "supply", SUPPLY, form=form, **SUPPLY_ORDERS[order])
    assert found == pytest.approx({"slope_change_pct": 1.01, "slope_0_us_per_mv": 1.0,
                                   "slope_1_us_per_mv": 1 - 0.6 * a + 0.36 * b,
                                   "slope_2_us_per_mv": 1 + 0.3 * a + 0.09 * b,
                                   **{f"vbg_{i}_v": 1.2 for i in range(3)}}, rel=1e-3)


# The width moves by t (T - 27) + c (T - 27)^2: 12.12 us (2.02 % FS) at 125 C with c = 0, and at -40 C with
# t = -80 c, where 125 C moves it by 1,764 c against 9,849 c. The bench takes full scale from 0.8 and 1.1 V, so the
# stand-in's bow is set to 0 to keep full scale at 600 us.
TEMPERATURE_ORDERS = {"hot": (12.12e-6 / 98, 0, 8.286 / 6), "cold": (-80 * 12.12e-6 / 9849, 12.12e-6 / 9849,
                                                                      1764 * 12.12 / 9849 / 6)}


@BOTH
@pytest.mark.parametrize("order", TEMPERATURE_ORDERS)
def test_temperature_by_hand(tmp_path, order, form):
    linear, square, other = TEMPERATURE_ORDERS[order]
    found = passed(tmp_path, "temperature", TEMPERATURE, form=form, width2=0, temp1=linear, temp2=square)
    width = 400 - 2
    hot = 98 * linear + 9604 * square
    cold = -67 * linear + 4489 * square
    assert found == pytest.approx({"shift_pct_fs": 2.02, "slope_27c_us_per_mv": 1.0, "width_0_us": width,
                                   "width_1_us": width + cold * 1e6, "width_2_us": width + hot * 1e6,
                                   **{f"vbg_{i}_v": 1.2 for i in range(3)}}, rel=1e-3)
    assert min(abs(hot), abs(cold)) * 1e6 / 6 == pytest.approx(other, rel=1e-3)


@BOTH
@pytest.mark.parametrize("vdd", [2.7, 3.6])
def test_temperature_at_the_supply_ends(tmp_path, vdd, form):
    """Below 3.3 V the bench's supply falls to the corner's in its first 10 us, and at 3.6 V it stays there. The
    stand-in's width does not follow the supply, so the shift is that at 3.3 V, and its VBG, 1 % per V, shows the
    supply at the corner's during the conversions."""
    linear, square, _ = TEMPERATURE_ORDERS["hot"]
    code, log = run(tmp_path, "temperature", vdd=vdd, form=form, width2=0, temp1=linear, temp2=square,
                    vbg_vdd=0.01)
    assert code == 0 and not re.search(r"(?im)^\s*error", log), log[-2000:]
    found = figures(log, *TEMPERATURE)
    assert found["shift_pct_fs"] == pytest.approx(2.02, rel=1e-3)
    assert found["width_0_us"] == pytest.approx(398, rel=1e-4)
    assert found["vbg_0_v"] == pytest.approx(1.2 * (1 + 0.01 * (vdd - 3.3)), rel=1e-5)


# With the bow of 200 u^2 us/V^2, the slope from u = 0 to 0.3 V, which the short form takes, is 1060 us/V, and the
# slope from u = -0.3 to 0.3 V of the full form is 1000 us/V.
@pytest.mark.parametrize("form, slope", [("short", 1.06), ("full", 1.0)])
def test_temperature_full_scale_by_form(tmp_path, form, slope):
    linear, square, _ = TEMPERATURE_ORDERS["hot"]
    found = passed(tmp_path, "temperature", ("slope_27c_us_per_mv", "shift_pct_fs"), form=form, temp1=linear,
                   temp2=square)
    assert found == pytest.approx({"slope_27c_us_per_mv": slope, "shift_pct_fs": 100 * 12.12 / (slope * 600)},
                                  rel=1e-3)


# The first conversion is 6.06 us (1.01 % FS) long in one run and 3 us in the other.
STARTUP_ORDERS = {"from_0v": (6.06e-6, 3e-6), "from_vdd": (3e-6, 6.06e-6)}


@BOTH
@pytest.mark.parametrize("order", STARTUP_ORDERS)
def test_startup_by_hand(tmp_path, order, form):
    low, high = STARTUP_ORDERS[order]
    found = passed(tmp_path, "startup", STARTUP, form=form, first_low=low, first_high=high)
    narrow, wide = 400 - 300 + 18 - 2, 400 + 300 + 18 - 2
    assert found == pytest.approx({"first_error_pct_fs": 1.01, "width_first_0_us": narrow + low * 1e6,
                                   "width_third_0_us": narrow, "width_first_1_us": wide + high * 1e6,
                                   "width_third_1_us": wide}, rel=1e-3)


@BOTH
def test_startup_rest_just_past_fails(tmp_path, form):
    assert_fails(tmp_path, "startup", STARTUP, "run 0: Vc has not reached the falling trip", form=form,
                 rest0=2.02e-3)


@BOTH
def test_startup_rest_just_inside_passes(tmp_path, form):
    # Vc starts the first conversion 1.98 mV high, which the discharge at 1.1 mV/us takes 1.8 us to undo.
    found = passed(tmp_path, "startup", ("first_error_pct_fs",), form=form, rest0=1.98e-3)
    assert found["first_error_pct_fs"] == pytest.approx(100 * 1.8 / 600, rel=1e-2)


def test_full_mc_by_hand(tmp_path):
    # The two-point slope over +-0.3 V is width1 + 0.09 width3 - delay1.
    found = passed(tmp_path, "mc", MC, form="full", width3=500e-6, delay1=2e-6)
    assert found == pytest.approx({"slope_us_per_mv": 1.043, "width_low_us": 400 - 300 + 18 - 13.5 - 1.4,
                                   "width_high_us": 400 + 300 + 18 + 13.5 - 2.6}, rel=1e-3)


# SHORT MONTE CARLO BY HAND
# The stand-in charges its 1 nF at ramp W / Tch while SW is high and discharges it at ramp, 1.1 uA, so with VC held
# the currents are 2.2 W nA per us of width and 1,100 nA, and both states see the 1 nF. The start delay is not in the
# currents, so the widths are W itself and the slope is width1 + 0.09 width3 alone.

def test_short_mc_by_hand(tmp_path):
    found = passed(tmp_path, "mc", MC_SHORT, width3=500e-6, delay1=2e-6)
    low, high = 400 - 300 + 18 - 13.5, 400 + 300 + 18 + 13.5
    assert found == pytest.approx({"slope_us_per_mv": 1.045, "width_low_us": low, "width_high_us": high,
                                   "icp_low_na": 2.2 * low, "icp_high_na": 2.2 * high, "ims_low_na": 1100,
                                   "ims_high_na": 1100, "c_on_pf": 1000, "c_off_pf": 1000}, rel=1e-4)


@pytest.mark.parametrize("knobs, reason", [
    (dict(inverted=1), "GEOUT does not rise at the SW fall"),
    (dict(swapped=1), "GEOUT does not rise at the SW fall"),
    (dict(missing=1.1), "GEOUT does not rise at the SW fall"),
    (dict(width1=-1e-3), "the currents into VC are not a charge rising with Vsen"),
], ids=["inverted", "swapped", "missing", "falling"])
def test_short_mc_faults_fail(tmp_path, knobs, reason):
    assert_fails(tmp_path, "mc", MC_SHORT, reason, **knobs)


INVERTED = {
    ("supply", "full"): "GEOUT is high while RESET is low at 3.3 V",
    ("supply", "short"): "GEOUT does not rise at the SW fall at 3.3 V",
    ("temperature", "full"): "GEOUT is high while RESET is low at 27 C",
    ("temperature", "short"): "GEOUT is high while RESET is low at 27 C",
    ("startup", "full"): "run 0: GEOUT is high while RESET is low",
    ("startup", "short"): "run 0: GEOUT is high while RESET is low",
}
NAMES = {"supply": SUPPLY, "temperature": TEMPERATURE, "startup": STARTUP}


@pytest.mark.parametrize("bench, form", INVERTED)
def test_part3_inverted_geout_fails(tmp_path, bench, form):
    assert_fails(tmp_path, bench, NAMES[bench], INVERTED[bench, form], form=form, inverted=1)


def test_full_mc_inverted_geout_fails(tmp_path):
    assert_fails(tmp_path, "mc", MC, "GEOUT is high while RESET is low", form="full", inverted=1)


MISSING = {
    ("supply", "full"): (1.1, "conversion 0 at 3.3 V has no pulse"),
    ("supply", "short"): (1.1, "GEOUT does not rise at the SW fall at 3.3 V"),
    ("temperature", "full"): (0.5, "conversion 2 at 27 C has no pulse"),
    ("temperature", "short"): (1.1, "conversion 1 at 27 C has no pulse"),
    ("startup", "full"): (1.1, "run 1, conversion 0 has no pulse"),
    ("startup", "short"): (1.1, "run 1, conversion 0 has no pulse"),
}


@pytest.mark.parametrize("bench, form", MISSING)
def test_part3_missing_pulse_fails(tmp_path, bench, form):
    point, reason = MISSING[bench, form]
    assert_fails(tmp_path, bench, NAMES[bench], reason, form=form, missing=point)


def test_full_mc_missing_pulse_fails(tmp_path):
    assert_fails(tmp_path, "mc", MC, "conversion 1 has no pulse", form="full", missing=0.5)


def test_full_mc_late_start_fails(tmp_path):
    assert_fails(tmp_path, "mc", MC, "conversion 0: GEOUT does not rise within 5 us of the SW fall", form="full",
                 delay0=5.1e-6)


@pytest.fixture(scope="module", params=["short", "full"])
def supply_log(tmp_path_factory, request):
    code, log = run(tmp_path_factory.mktemp("supply"), "supply", form=request.param, **SUPPLY_ORDERS["low"])
    assert code == 0, log[-2000:]
    return log


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("slope_change_pct = ", "slope_change_pct = 1.0.", 1),
    lambda log: log[:log.index("slope_change_pct = ")],
    lambda log: log[:log.index("slope_1_us_per_mv = ")],
    lambda log: "",
], ids=["garbled", "cut_before_figure", "cut_inside_runs", "empty"])
def test_damaged_supply_log_fails(supply_log, edit):
    with pytest.raises(studies.StudyError):
        figures(edit(supply_log), *SUPPLY)


@pytest.fixture(scope="module")
def mc_log(tmp_path_factory):
    code, log = run(tmp_path_factory.mktemp("mc"), "mc", width3=500e-6)
    assert code == 0, log[-2000:]
    return log


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("slope_us_per_mv = ", "slope_us_per_mv = 1.0.", 1),
    lambda log: log.replace("c_off_pf = ", "c_off_pf = inf", 1),
    lambda log: log[:log.index("slope_us_per_mv = ")],
    lambda log: "",
], ids=["garbled", "not_finite", "cut_before_figure", "empty"])
def test_damaged_mc_log_fails(mc_log, edit):
    with pytest.raises(studies.StudyError):
        figures(edit(mc_log), *MC_SHORT)


@BOTH
def test_vbg_by_temperature(tmp_path, form):
    # VBG moves 1e-4 a C, so it reads 1.2 (1 - 67e-4) at -40 C and 1.2 (1 + 98e-4) at 125 C.
    found = passed(tmp_path, "temperature", ("vbg_0_v", "vbg_1_v", "vbg_2_v"), form=form, vbg_temp=1e-4)
    assert found == pytest.approx({"vbg_0_v": 1.2, "vbg_1_v": 1.2 * (1 - 67e-4), "vbg_2_v": 1.2 * (1 + 98e-4)},
                                  rel=1e-5)


@BOTH
def test_vbg_by_supply(tmp_path, form):
    # VBG moves 1e-3 a V, so it reads 1.2 (1 - 6e-4) at 2.7 V and 1.2 (1 + 3e-4) at 3.6 V.
    found = passed(tmp_path, "supply", ("vbg_0_v", "vbg_1_v", "vbg_2_v"), form=form, vbg_vdd=1e-3)
    assert found == pytest.approx({"vbg_0_v": 1.2, "vbg_1_v": 1.2 * (1 - 6e-4), "vbg_2_v": 1.2 * (1 + 3e-4)},
                                  rel=1e-5)


@BOTH
@pytest.mark.parametrize("corner", [2.7, 3.6])
def test_supply_from_other_corners(tmp_path, corner, form):
    # The corner's own supply runs first, and the figures stay in the order 3.3, 2.7 and 3.6 V.
    b = SUPPLY_ORDERS["low"]["slope_vdd2"]
    code, log = run(tmp_path, "supply", vdd=corner, form=form, **SUPPLY_ORDERS["low"])
    assert code == 0, log[-2000:]
    assert figures(log, "slope_change_pct", "slope_1_us_per_mv", "slope_2_us_per_mv") == pytest.approx(
        {"slope_change_pct": 1.01, "slope_1_us_per_mv": 1 + 0.36 * b, "slope_2_us_per_mv": 1 + 0.09 * b}, rel=1e-3)


@BOTH
def test_supply_off_the_three_points_fails(tmp_path, form):
    assert_fails(tmp_path, "supply", SUPPLY, "the corner's supply of 3 V is none of", form=form, vdd=3.0)
