import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import div  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = div.VDD
PS = 1e-12
TIME = np.arange(0.0, 2000 * PS, 0.1 * PS)


def wave(corners):
    """A wave on TIME through (time in ps, fraction of VDD) corners."""
    times, levels = np.array(corners, dtype=float).T
    return np.interp(TIME, times * PS, levels * VDD)


def clock(period=250, edge=20):
    """Square wave of the given period in ps, rising at period / 4 and every period after."""
    corners = [(0, 0)]
    for start in np.arange(period / 4, 2000, period):
        corners += [(start - edge / 2, 0), (start + edge / 2, 1),
                    (start + period / 2 - edge / 2, 1), (start + period / 2 + edge / 2, 0)]
    return wave(corners)


# CAUSING EDGES

def test_causing_edges_picks_the_last_cause_before():
    causes = np.array([0.0, 1.0, 2.0, 3.0])
    np.testing.assert_array_equal(div.causing_edges([0.5, 2.7, 3.2, 1.1], causes), [0.0, 2.0, 3.0, 1.0])


def test_causing_edges_chain_gives_the_latency():
    # divide-by-two output 30 ps after every second clock, FB 40 ps after every fourth half-rate edge
    clock_edges = 250 * PS * np.arange(40)
    half = clock_edges[1::2] + 30 * PS
    output = half[::4] + 40 * PS
    latency = output - div.causing_edges(div.causing_edges(output, half), clock_edges)
    np.testing.assert_allclose(latency, 70 * PS, atol=1e-6 * PS)


@pytest.mark.parametrize("effects, causes", [
    ([], [0.0, 1.0]),
    ([0.5], []),
    ([0.5, 1.5], [1.0, 2.0]),
    ([2.5], [3.0, 1.0, 2.0]),
    ([np.nan], [1.0, 2.0]),
    ([2.5], [1.0, np.nan]),
])
def test_causing_edges_rejects_bad_input(effects, causes):
    with pytest.raises(MeasureError):
        div.causing_edges(effects, causes)


# FULL SWING

def test_full_swing_rises_after_start():
    np.testing.assert_allclose(div.full_swing_rises(TIME, clock(), 600 * PS),
                               [812.5 * PS, 1062.5 * PS, 1312.5 * PS, 1562.5 * PS, 1812.5 * PS], atol=0.01 * PS)
    assert div.full_swing_rises(TIME, clock(), 1900 * PS).size == 0


@pytest.mark.parametrize("runt", [
    [(0, 0), (100, 0), (120, 1), (200, 1), (220, 0), (400, 0), (420, 0.6), (500, 0.6), (520, 0), (700, 0), (720, 1)],
    [(0, 0), (100, 0), (120, 1), (200, 1), (220, 0.3), (400, 0.3), (420, 1), (500, 1), (520, 0), (700, 0), (720, 1)],
])
def test_full_swing_rises_flags_a_runt_period(runt):
    assert div.full_swing_rises(TIME, wave(runt), 0.0) is None


def test_full_swing_rises_rejects_bad_waveform():
    with pytest.raises(MeasureError):
        div.full_swing_rises(TIME, clock()[:-1], 0.0)
    with pytest.raises(MeasureError):
        div.full_swing_rises(TIME, np.where(TIME > 900 * PS, np.nan, clock()), 0.0)


# HIGH TIMES

@pytest.mark.parametrize("widths", [(100, 250), (250, 100)])
def test_high_times_in_order(widths):
    first, second = widths
    value = wave([(0, 1), (40, 1), (60, 0), (290, 0), (310, 1), (290 + first, 1), (310 + first, 0),
                  (990, 0), (1010, 1), (990 + second, 1), (1010 + second, 0), (1800, 0), (1820, 1)])
    np.testing.assert_allclose(div.high_times(TIME, value), np.array(widths) * PS, atol=0.01 * PS)


@pytest.mark.parametrize("corners", [
    [(0, 0), (2000, 0)],
    [(0, 1), (100, 1), (120, 0), (2000, 0)],
    [(0, 0), (100, 0), (120, 1), (2000, 1)],
])
def test_high_times_needs_a_whole_pulse(corners):
    with pytest.raises(MeasureError):
        div.high_times(TIME, wave(corners))


def test_high_times_rejects_bad_waveform():
    with pytest.raises(MeasureError):
        div.high_times(TIME, np.where(TIME > 900 * PS, np.nan, clock()))
