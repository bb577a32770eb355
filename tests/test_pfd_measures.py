import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pfd  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
NS = 1e-9
PS = 1e-12
TIME = np.arange(0.0, 10 * NS, 0.1 * PS)


def toggling(edges, first=0.0):
    """A wave on TIME that starts at first and swaps rail at each edge time, with 20 ps ramps."""
    times, levels, level = [0.0], [first], first
    for moment in edges:
        times += [moment - 10 * PS, moment + 10 * PS]
        levels += [level, VDD - level]
        level = VDD - level
    return np.interp(TIME, times, levels)


PULSES = toggling(np.array([2, 5, 7, 8]) * NS)  # high 2 to 5 ns and 7 to 8 ns


# HIGH TIME

def test_high_time_sums_the_pulses():
    assert pfd.high_time(TIME, PULSES, VDD / 2, 1 * NS, 9.9 * NS) == pytest.approx(4 * NS, abs=0.01 * PS)
    assert pfd.high_time(TIME, VDD - PULSES, VDD / 2, 1 * NS, 9.9 * NS) == pytest.approx(4.9 * NS, abs=0.01 * PS)


def test_high_time_window_cuts_pulses():
    assert pfd.high_time(TIME, PULSES, VDD / 2, 3 * NS, 7.5 * NS) == pytest.approx(2.5 * NS, abs=0.01 * PS)


@pytest.mark.parametrize("start, stop", [(5 * NS, 3 * NS), (4 * NS, 4 * NS), (-1 * NS, 4 * NS), (1 * NS, 11 * NS)])
def test_high_time_rejects_bad_window(start, stop):
    with pytest.raises(MeasureError):
        pfd.high_time(TIME, PULSES, VDD / 2, start, stop)


def test_high_time_rejects_bad_waveform():
    with pytest.raises(MeasureError):
        pfd.high_time(TIME, PULSES[:-1], VDD / 2, 1 * NS, 9 * NS)
    with pytest.raises(MeasureError):
        pfd.high_time(TIME, np.where(TIME > 6 * NS, np.nan, PULSES), VDD / 2, 1 * NS, 9 * NS)


# LEVELS

def test_levels_at_reads_the_rails():
    read = np.array([1.5, 3, 6, 7.5]) * NS
    assert pfd.levels_at(TIME, PULSES, read, VDD).tolist() == [False, True, False, True]
    assert pfd.levels_at(TIME, VDD - PULSES, read, VDD).tolist() == [True, False, True, False]


@pytest.mark.parametrize("moment", [2 * NS, 2.003 * NS, -1 * NS, 12 * NS, np.nan])
def test_levels_at_rejects_mid_level_or_outside_read(moment):
    with pytest.raises(MeasureError):
        pfd.levels_at(TIME, PULSES, [3 * NS, moment], VDD)


def test_levels_at_rejects_bad_waveform():
    with pytest.raises(MeasureError):
        pfd.levels_at(TIME, np.where(TIME > 6 * NS, np.nan, PULSES), 7.5 * NS, VDD)
    with pytest.raises(MeasureError):
        pfd.levels_at(TIME[::-1], PULSES, 3 * NS, VDD)


# RISE TIME

def test_rise_time_is_the_mean_of_every_rise():
    # 10 ps and 30 ps ramps give 6 ps and 18 ps from 20 % to 80 %; the 50 ps fall is ignored
    time_axis = np.array([0, 100, 110, 200, 250, 300, 330, 400]) * PS
    value = np.array([0, 0, VDD, VDD, 0, 0, VDD, VDD])
    assert pfd.rise_time(time_axis, value, VDD) == pytest.approx(12 * PS, rel=1e-9)


@pytest.mark.parametrize("value", [
    [0, 0, 0.5, 0, 0, 0.7, 0.7],      # runt before a full rise
    [0.35, 0.7, 0.7, 0.7, 0, 0, 0],   # starts in the middle of a rise
    [0.7, 0.7, 0.7, 0, 0, 0, 0],      # no rise
])
def test_rise_time_rejects_unpaired_edges(value):
    time_axis = np.arange(7) * 10 * PS
    with pytest.raises(MeasureError):
        pfd.rise_time(time_axis, np.array(value), VDD)


# SKEW

@pytest.mark.parametrize("offsets", [[3, -1, 2, -7], [-7, 2, -1, 3]])
def test_worst_skew_takes_the_largest_offset(offsets):
    edges = np.array([2, 5, 7, 8]) * NS
    complement = toggling(edges + np.array(offsets) * PS, first=VDD)
    assert pfd.worst_skew(TIME, PULSES, complement, VDD / 2) == pytest.approx(7 * PS, abs=0.01 * PS)


def test_worst_skew_needs_edges_on_both():
    with pytest.raises(MeasureError):
        pfd.worst_skew(TIME, PULSES, np.full(TIME.size, VDD), VDD / 2)
    with pytest.raises(MeasureError):
        pfd.worst_skew(TIME, np.zeros(TIME.size), VDD - PULSES, VDD / 2)


# THRESHOLD SCAN

def fake_detector(monkeypatch, lag, lead, swapped=False, missed=()):
    """Replace the runs by a detector that flags LATE beyond lag ps and EARLY beyond lead ps."""
    def run_cycles(name, errors_ps, offset):
        return name, None, np.asarray(errors_ps, dtype=float)

    def judge_cycles(errors, vdd):
        rows = []
        for error in errors:
            late, early = error > lag, error < -lead
            if abs(error) in missed:
                late = early = False
            if swapped:
                late, early = early, late
            rows.append({"error_ps": error, "early": early, "late": late})
        return rows

    monkeypatch.setattr(pfd, "run_cycles", run_cycles)
    monkeypatch.setattr(pfd, "judge_cycles", judge_cycles)


def test_scan_finds_both_thresholds(monkeypatch):
    # three rounds of seven points narrow 20 to 140 ps down to a 0.56 ps bracket
    fake_detector(monkeypatch, lag=53.0, lead=71.0)
    lag, lag_wrong = pfd.scan_threshold(0.0, VDD, 1)
    lead, lead_wrong = pfd.scan_threshold(0.0, VDD, -1)
    assert lag == pytest.approx(53.0, abs=0.28)
    assert lead == pytest.approx(71.0, abs=0.28)
    assert lag_wrong == lead_wrong == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_scan_counts_decisions_on_the_wrong_side(monkeypatch, sign):
    # 5, 3 and 1 points lie outside the window in the three rounds
    fake_detector(monkeypatch, lag=53.0, lead=53.0, swapped=True)
    threshold, wrong = pfd.scan_threshold(0.0, VDD, sign)
    assert threshold == pytest.approx(53.0, abs=0.28)
    assert wrong == 9


def test_scan_counts_a_missed_error_above_the_threshold(monkeypatch):
    fake_detector(monkeypatch, lag=53.0, lead=53.0, missed=(100.0,))
    threshold, wrong = pfd.scan_threshold(0.0, VDD, 1)
    assert threshold == pytest.approx(53.0, abs=0.28)
    assert wrong == 1


@pytest.mark.parametrize("lag", [10.0, 500.0])
def test_scan_rejects_a_window_outside_the_range(monkeypatch, lag):
    fake_detector(monkeypatch, lag=lag, lead=lag)
    with pytest.raises(MeasureError):
        pfd.scan_threshold(0.0, VDD, 1)


# RESET PULSE

def cycle(error, overlap):
    return {"error_ps": error, "overlap_ps": overlap, "up_ps": 0.0, "dn_ps": 0.0, "early": False, "late": False}


def test_reset_pulse_is_the_overlap_of_one_cycle():
    assert pfd.reset_pulse([cycle(0.2, 47.0)]) == pytest.approx(47.0)


@pytest.mark.parametrize("nearest, other", [(31.0, 47.0), (47.0, 31.0)])
def test_reset_pulse_takes_the_cycle_nearest_zero_in_both_orders(nearest, other):
    # the other cycles lie further from zero on either side
    rows = [cycle(-0.8, other), cycle(0.3, nearest), cycle(5.0, other)]
    assert pfd.reset_pulse(rows) == nearest
    assert pfd.reset_pulse(rows[::-1]) == nearest


@pytest.mark.parametrize("rows", [
    [],
    [cycle(1.5, 47.0), cycle(-2.0, 47.0)],        # none within 1 ps
    [cycle(0.1, 0.0)],                            # no overlap
    [cycle(0.1, float("nan"))],
    [{"error_ps": 0.1}],
    [{"error_ps": "zero", "overlap_ps": 47.0}],
])
def test_reset_pulse_refuses_missing_or_garbled_cycles(rows):
    with pytest.raises(MeasureError):
        pfd.reset_pulse(rows)


# ZERO-THRESHOLD SIGN

def decided(error, early0, late0):
    return {"error_ps": error, "early0": early0, "late0": late0}


def sign_detector(lower, upper, dead="neither"):
    """Cycles from a detector whose early side ends at lower ps and late side starts at upper ps."""
    def row(error):
        if error < lower:
            return decided(error, True, False)
        if error > upper:
            return decided(error, False, True)
        return decided(error, dead == "both", dead == "both")
    return row


def test_sign_threshold_known_answer():
    # dead band from -1.5 to 2.5 ps: the edges fall halfway between the sweep points
    row = sign_detector(-1.5, 2.5)
    result = pfd.sign_threshold([row(error) for error in (-8, -4, -2, -1, 0, 1, 2, 3, 4, 8)])
    assert result["lower_ps"] == pytest.approx(-1.5)
    assert result["upper_ps"] == pytest.approx(2.5)
    assert result["threshold_ps"] == pytest.approx(0.5)
    assert result["dead_band_ps"] == pytest.approx(4.0)
    assert result["resolution_ps"] == pytest.approx(0.5)
    assert result["dead"] == "neither"


def test_sign_threshold_reads_a_band_where_both_are_set():
    row = sign_detector(-3.5, -0.5, dead="both")
    result = pfd.sign_threshold([row(error) for error in (-5, -4, -3, -2, -1, 0, 1)])
    assert result["threshold_ps"] == pytest.approx(-2.0)
    assert result["dead_band_ps"] == pytest.approx(3.0)
    assert result["dead"] == "both"


def test_sign_threshold_does_not_depend_on_order():
    row = sign_detector(-1.5, 2.5)
    errors = [3, -8, 0, 2, -2, 8, -1, 4, 1, -4]
    forward = pfd.sign_threshold([row(error) for error in errors])
    backward = pfd.sign_threshold([row(error) for error in errors[::-1]])
    assert forward == backward
    assert forward["threshold_ps"] == pytest.approx(0.5)


def test_sign_threshold_with_no_dead_band():
    row = sign_detector(0.5, 0.5)
    result = pfd.sign_threshold([row(error) for error in (-2, -1, 0, 1, 2)])
    assert result["threshold_ps"] == pytest.approx(0.5)
    assert result["dead_band_ps"] == pytest.approx(0.0)
    assert result["dead"] == "none"


def test_sign_threshold_from_two_cycles_is_coarse():
    result = pfd.sign_threshold([decided(2, False, True), decided(-2, True, False)])
    assert result["threshold_ps"] == pytest.approx(0.0)
    assert result["resolution_ps"] == pytest.approx(2.0)


def test_sign_threshold_takes_a_turn_over_within_the_fuzz():
    rows = [decided(-2.0, True, False), decided(-1.9, False, False), decided(-1.8, True, False),
            decided(0.0, False, False), decided(1.0, False, True), decided(3.0, False, True)]
    result = pfd.sign_threshold(rows)
    assert result["lower_ps"] == pytest.approx(-1.85)
    assert result["upper_ps"] == pytest.approx(0.5)


@pytest.mark.parametrize("rows", [
    # swapped: late on the leading side, early on the lagging side
    [decided(error, error > 0, error < 0) for error in (-4, -2, 2, 4)],
    # an early decision far above a dead one
    [decided(-4, True, False), decided(-2, False, False), decided(2, True, False), decided(4, False, True)],
    # a late decision far below a dead one
    [decided(-4, True, False), decided(-2, False, True), decided(2, False, False), decided(4, False, True)],
])
def test_sign_threshold_refuses_misordered_decisions(rows):
    with pytest.raises(MeasureError):
        pfd.sign_threshold(rows)


@pytest.mark.parametrize("rows", [
    [],
    [decided(error, True, False) for error in (-4, -2, 2, 4)],           # never late
    [decided(error, False, error > 0) for error in (-4, -2, 2, 4)],      # never early
    [decided(-2, True, False), {"error_ps": 0.0, "early0": False}, decided(2, False, True)],
    [decided(-2, True, False), decided("zero", False, False), decided(2, False, True)],
    [decided(-2, True, False), decided(float("nan"), False, False), decided(2, False, True)],
    [decided(-2, True, False), decided(0.0, "no", False), decided(2, False, True)],
])
def test_sign_threshold_refuses_missing_or_garbled_cycles(rows):
    with pytest.raises(MeasureError):
        pfd.sign_threshold(rows)


def test_zero_threshold_narrows_the_brackets(monkeypatch):
    row = sign_detector(-1.3, 0.7)
    runs = []

    def run_cycles(name, errors_ps, offset, netlist=None):
        runs.append((name, list(errors_ps)))
        return name, None, [row(error) for error in errors_ps]

    monkeypatch.setattr(pfd, "run_cycles", run_cycles)
    monkeypatch.setattr(pfd, "judge_cycles", lambda rows, vdd: rows)
    result = pfd.zero_threshold(offset=0.0, vdd=VDD)
    assert len(runs) == pfd.ZERO_ROUNDS
    assert runs[0][1] == pfd.ZERO_SWEEP
    assert result["lower_ps"] == pytest.approx(-1.3, abs=0.13)
    assert result["upper_ps"] == pytest.approx(0.7, abs=0.13)
    assert result["threshold_ps"] == pytest.approx(-0.3, abs=0.13)


def sign_result(threshold, band):
    return {"threshold_ps": threshold, "dead_band_ps": band}


@pytest.mark.parametrize("results", [
    [sign_result(-2.3, 0.5), sign_result(1.1, 3.8), sign_result(0.2, 1.0)],
    [sign_result(0.2, 1.0), sign_result(1.1, 3.8), sign_result(-2.3, 0.5)],
])
def test_worst_sign_in_both_orders(results):
    assert pfd.worst_sign(results) == (-2.3, 3.8)


def test_worst_sign_keeps_a_positive_threshold():
    assert pfd.worst_sign([sign_result(-0.4, 2.0), sign_result(1.7, 1.0)]) == (1.7, 2.0)


@pytest.mark.parametrize("results", [
    [],
    [sign_result(1.0, 2.0), {"threshold_ps": 1.0}],
    [sign_result("x", 2.0)],
    [sign_result(1.0, float("nan"))],
])
def test_worst_sign_refuses_missing_or_garbled_results(results):
    with pytest.raises(MeasureError):
        pfd.worst_sign(results)
