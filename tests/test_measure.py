import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
PS = 1e-12


def sine(frequency, phase, stop, points=40001):
    time = np.linspace(0, stop, points)
    return time, np.sin(2 * np.pi * frequency * time + phase)


# EDGES

def test_edges_of_sine_rise_and_fall():
    # zero phase crossings of sin(wt - pi/3) are at (k + 1/6) ns rising and (k + 2/3) ns falling
    time, value = sine(1e9, -np.pi / 3, 10 * NS)
    rising = measure.edges(time, value, 0.0, "rise")
    falling = measure.edges(time, value, 0.0, "fall")
    np.testing.assert_allclose(rising, (np.arange(10) + 1 / 6) * NS, atol=0.01 * PS)
    np.testing.assert_allclose(falling, (np.arange(10) + 2 / 3) * NS, atol=0.01 * PS)
    both = measure.edges(time, value, 0.0, "both")
    np.testing.assert_allclose(both, np.sort(np.concatenate([rising, falling])))


def test_edges_level_on_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    np.testing.assert_allclose(measure.edges(time, value, 0.25, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(measure.edges(time, value, 0.25, "fall"), [1.75, 3.75])
    assert measure.edges(time, value, 1.5, "both").size == 0


def test_edges_step_at_repeated_time():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    np.testing.assert_allclose(measure.edges(time, value, 0.5, "rise"), [1.0])


@pytest.mark.parametrize("time, value, direction", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),
    ([0.0], [0.0], "rise"),
    ([1.0, 1.0], [0.0, 1.0], "rise"),
])
def test_edges_rejects_bad_input(time, value, direction):
    with pytest.raises(MeasureError):
        measure.edges(time, value, 0.5, direction)


# FREQUENCY

def test_frequency_of_square_wave():
    time = np.linspace(0, 40 * NS, 400001)
    value = np.where(np.sin(2 * np.pi * 250e6 * time + 0.3) > 0, 0.7, 0.0)
    assert measure.frequency(time, value, 0.35) == pytest.approx(250e6, rel=1e-4)


def test_frequency_after_start():
    # 1 GHz up to 5 ns, then 2 GHz
    time = np.linspace(0, 10 * NS, 100001)
    phase = np.where(time < 5 * NS, 1e9 * time, 5 + 2e9 * (time - 5 * NS))
    value = np.sin(2 * np.pi * phase + 0.1)
    assert measure.frequency(time, value, 0.0) == pytest.approx(14 / (9.008 * NS), rel=1e-3)
    assert measure.frequency(time, value, 0.0, start=5.5 * NS) == pytest.approx(2e9, rel=1e-4)


def test_frequency_needs_three_edges():
    time, value = sine(1e9, 0.1, 2.5 * NS)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.0)


# PHASE ERRORS

@pytest.mark.parametrize("shift", [30 * PS, -30 * PS, 1.9 * NS, -1.9 * NS])
def test_phase_errors_sign(shift):
    reference = np.arange(10) * 4 * NS
    kept, error = measure.phase_errors(reference, reference + shift)
    np.testing.assert_allclose(error, shift, atol=1e-6 * PS)
    assert kept.size >= 9


def test_phase_errors_drops_far_pairs():
    reference = np.arange(6) * 4 * NS
    feedback = np.delete(reference + 50 * PS, 3)
    kept, error = measure.phase_errors(reference, feedback)
    np.testing.assert_allclose(kept, np.delete(reference, 3))
    np.testing.assert_allclose(error, 50 * PS)


def test_phase_errors_picks_nearest_edge():
    reference = np.array([0.0, 4.0, 8.0, 12.0]) * NS
    feedback = np.array([0.9, 3.8, 4.5, 11.0]) * NS
    kept, error = measure.phase_errors(reference, feedback)
    np.testing.assert_allclose(kept, np.array([0.0, 4.0, 12.0]) * NS)
    np.testing.assert_allclose(error, np.array([0.9, -0.2, -1.0]) * NS)


@pytest.mark.parametrize("reference, feedback", [
    ([0.0], [0.0]),
    ([0.0, 4.0], []),
    ([0.0, 4.0, 8.0], [4.1, 0.1, 8.1]),
    ([0.0, np.nan, 8.0], [0.1, 4.1, 8.1]),
])
def test_phase_errors_rejects_bad_input(reference, feedback):
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback)


# COUNTS

def test_counts_between():
    counts = measure.counts_between([0.0, 1.0, 2.0, 3.0], [0.5, 1.0, 1.2, 1.9, 2.5, 3.0, 3.5])
    np.testing.assert_array_equal(counts, [1, 3, 1])
    np.testing.assert_array_equal(measure.counts_between([0.0, 1.0], []), [0])


@pytest.mark.parametrize("windows, events", [
    ([0.0], [0.5]),
    ([0.0, 2.0, 1.0], [0.5]),
    ([0.0, 1.0, 1.0], [0.5]),
    ([0.0, 1.0, 2.0], [1.5, 0.5]),
])
def test_counts_between_rejects_bad_input(windows, events):
    with pytest.raises(MeasureError):
        measure.counts_between(windows, events)


# CHARGES

def test_charges_of_known_pulses():
    # +10 uA for 100 ps in the first window, -20 uA for 50 ps in the second, 1 ps edges
    time = np.array([0, 100, 101, 200, 201, 500, 600, 601, 650, 651, 1000]) * PS
    current = np.array([0, 0, 10, 10, 0, 0, 0, -20, -20, 0, 0]) * 1e-6
    charge = measure.charges(time, current, np.array([0, 400, 1000]) * PS)
    np.testing.assert_allclose(charge, [1.0e-15, -1.0e-15], rtol=1e-9)


def test_charges_of_sine_over_half_periods():
    # 1 uA at 1 GHz gives 2 I / w = 318.3 aC a half period, alternating in sign
    time, value = sine(1e9, 0.0, 4 * NS)
    charge = measure.charges(time, 1e-6 * value, np.arange(9) * 0.5 * NS)
    expected = 2e-6 / (2 * np.pi * 1e9) * np.array([1, -1] * 4)
    np.testing.assert_allclose(charge, expected, rtol=1e-4)


@pytest.mark.parametrize("windows", [[0.0], [-1.0, 5.0], [0.0, 11.0], [0.0, 6.0, 3.0]])
def test_charges_rejects_bad_windows(windows):
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        measure.charges(time, np.ones(11), windows)


# SUPPLY POWER

def test_supply_power_of_known_pulses():
    # a 0.7 V source delivering 1 mA for 2 ns and 3 mA for 2 ns: 1.4 mW mean over the 4 ns
    time = np.array([0, 2, 2.001, 4]) * NS
    current = -np.array([1, 1, 3, 3]) * 1e-3
    assert measure.supply_power(time, current, 0.7, 0, 4 * NS) == pytest.approx(1.4e-3, rel=1e-3)
    # the first half alone is 0.7 mW, the second 2.1 mW
    assert measure.supply_power(time, current, 0.7, 0, 2 * NS) == pytest.approx(0.7e-3, rel=1e-6)
    assert measure.supply_power(time, current, 0.7, 2.001 * NS, 4 * NS) == pytest.approx(2.1e-3, rel=1e-6)


def test_supply_power_of_a_sinking_source_is_negative():
    time = np.linspace(0, 1, 11) * NS
    assert measure.supply_power(time, np.full(11, 1e-3), 0.7, 0, 1 * NS) == pytest.approx(-0.7e-3)


@pytest.mark.parametrize("start, stop", [(0.5, 0.5), (0.8, 0.2), (-1.0, 0.5), (0.0, 2.0)])
def test_supply_power_rejects_bad_windows(start, stop):
    time = np.linspace(0, 1, 11) * NS
    with pytest.raises(MeasureError):
        measure.supply_power(time, np.ones(11), 0.7, start * NS, stop * NS)


def test_supply_power_rejects_garbled_current():
    time = np.linspace(0, 1, 11) * NS
    with pytest.raises(MeasureError):
        measure.supply_power(time, np.ones(10), 0.7, 0, 1 * NS)


# WRONG SIGN AND WORST

def test_wrong_sign_both_directions():
    assert measure.wrong_sign([1.0, -1.0, 2.0], [1.0, -1.0, 3.0]) == 0
    assert measure.wrong_sign([1.0, -1.0, 2.0], [-1.0, 1.0, -3.0]) == 3
    assert measure.wrong_sign([1.0, -1.0], [-1.0, -1.0]) == 1
    assert measure.wrong_sign([-1.0, 1.0], [1.0, 1.0]) == 1


def test_wrong_sign_skips_small_errors():
    errors = [0.5, -0.5, 2.0, -2.0]
    charge = [-1.0, 1.0, -1.0, 1.0]
    assert measure.wrong_sign(errors, charge) == 4
    assert measure.wrong_sign(errors, charge, least_error=1.0) == 2


@pytest.mark.parametrize("errors, charge", [([], []), ([1.0, 2.0], [1.0])])
def test_wrong_sign_rejects_bad_input(errors, charge):
    with pytest.raises(MeasureError):
        measure.wrong_sign(errors, charge)


@pytest.mark.parametrize("values, worst", [
    ([1.0, -3.0, 2.0], 3.0),
    ([2.0, -3.0, 1.0], 3.0),
    ([-1.0, 3.0], 3.0),
    ([3.0, -1.0], 3.0),
    ([-0.5, -0.25], 0.5),
])
def test_worst_abs(values, worst):
    assert measure.worst_abs(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf]])
def test_worst_abs_rejects_bad_input(values):
    with pytest.raises(MeasureError):
        measure.worst_abs(values)


# NGSPICE OUTPUT

def test_read_wrdata():
    data = spicerun.read_wrdata(CASES / "ramp.dat")
    assert sorted(data) == ["i(vm0)", "time", "v(out)"]
    np.testing.assert_allclose(data["time"], np.arange(6) * PS)
    np.testing.assert_allclose(data["v(out)"], 0.1 * np.arange(6))
    np.testing.assert_allclose(data["i(vm0)"], -2e-6 * np.arange(6))
    np.testing.assert_allclose(measure.edges(data["time"], data["v(out)"], 0.25), [2.5 * PS])


@pytest.mark.parametrize("name", ["missing.dat", "header_only.dat", "ragged.dat"])
def test_read_wrdata_rejects_bad_file(name):
    with pytest.raises((spicerun.SimulationError, ValueError)):
        spicerun.read_wrdata(CASES / name)


def test_measures():
    found = spicerun.measures((CASES / "meas_ok.log").read_text())
    assert found == pytest.approx({"tdelay": 8.415967e-12, "vpeak": 0.7, "neg": -8.41597e-12})


def test_measures_rejects_failed_measure():
    with pytest.raises(spicerun.SimulationError):
        spicerun.measures((CASES / "meas_failed.log").read_text())
    with pytest.raises(spicerun.SimulationError):
        spicerun.measures("delay               =  failed\n")


# FILTER CHARGE

def test_filter_charge_of_a_pump_pulse():
    # 72 uA for 10 ps into C2 = 1.28 pF with R1 = 2.5 kohm to a large C1 held at 0.35 V
    time = np.linspace(0, 8e-9, 80001)
    current = np.where((time >= 1e-9) & (time < 1.01e-9), 72e-6, 0.0)
    c2, r1, vx = 1.28e-12, 2.5e3, 0.35
    vctrl = np.empty_like(time)
    vctrl[0] = vx
    for k in range(1, time.size):
        step = time[k] - time[k - 1]
        vctrl[k] = vctrl[k - 1] + step * (current[k - 1] - (vctrl[k - 1] - vx) / r1) / c2
    windows = [0.5e-9, 4.5e-9, 8e-9]
    charge = measure.filter_charge(time, vctrl, np.full_like(time, vx), c2, r1, windows)
    assert charge[0] == pytest.approx(0.72e-15, rel=0.02)
    assert abs(charge[1]) < 0.02e-15
    sunk = measure.filter_charge(time, 2 * vx - vctrl, np.full_like(time, vx), c2, r1, windows)
    assert sunk[0] == pytest.approx(-0.72e-15, rel=0.02)


def test_filter_charge_refuses_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.filter_charge(time, time, time[:5], 1e-12, 1e3, [0, 1e-9])
    with pytest.raises(measure.MeasureError):
        measure.filter_charge(time, time, time, 0, 1e3, [0, 1e-9])


# PULSE CHARGES

def filter_response(time, current, c2=1.28e-12, r1=2.5e3, vx=0.35):
    """VCTRL of C2 with R1 to a large C1 held at vx, driven by current (forward Euler)."""
    vctrl = np.empty_like(time)
    vctrl[0] = vx
    for k in range(1, time.size):
        step = time[k] - time[k - 1]
        vctrl[k] = vctrl[k - 1] + step * (current[k - 1] - (vctrl[k - 1] - vx) / r1) / c2
    return vctrl


def pump_pulses(time, edges, widths, leak):
    """72 uA pulses of the given signed widths starting at each edge, on a steady leak."""
    current = np.full_like(time, leak)
    for edge, width in zip(edges, widths):
        start, stop = sorted((edge, edge + width))
        current += np.where((time >= start) & (time < stop), 72e-6 * np.sign(width), 0.0)
    return current


def test_pulse_charges_take_off_the_leak():
    # +10 ps then -5 ps of 72 uA (+0.72 and -0.36 fC) on a 150 nA leak, which alone brings
    # 0.6 fC a 4 ns cycle and would turn the second cycle's whole charge positive
    time = np.linspace(0, 10e-9, 200001)
    edges = np.array([1e-9, 5e-9])
    vctrl = filter_response(time, pump_pulses(time, edges, [10e-12, -5e-12], 150e-9))
    vx = np.full_like(time, 0.35)
    whole = measure.filter_charge(time, vctrl, vx, 1.28e-12, 2.5e3, [0.75e-9, 4.75e-9, 8.75e-9])
    assert whole[1] > 0
    charge = measure.pulse_charges(time, vctrl, vx, 1.28e-12, 2.5e3, edges, 0.25e-9, 0.5e-9, 4e-9)
    assert charge == pytest.approx([0.72e-15, -0.36e-15], rel=0.03)
    # the same pulses in the other order
    vctrl = filter_response(time, pump_pulses(time, edges, [-5e-12, 10e-12], 150e-9))
    charge = measure.pulse_charges(time, vctrl, vx, 1.28e-12, 2.5e3, edges, 0.25e-9, 0.5e-9, 4e-9)
    assert charge == pytest.approx([-0.36e-15, 0.72e-15], rel=0.03)


def test_pulse_charges_see_a_pulse_before_its_edge():
    # FB leads: the pulse starts 20 ps before the reference edge, inside the lead
    time = np.linspace(0, 6e-9, 120001)
    vctrl = filter_response(time, pump_pulses(time, [0.98e-9], [-20e-12], 0.0))
    charge = measure.pulse_charges(time, vctrl, np.full_like(time, 0.35), 1.28e-12, 2.5e3, [1e-9], 0.25e-9, 0.5e-9, 4e-9)
    assert charge == pytest.approx([-1.44e-15], rel=0.03)


@pytest.mark.parametrize("edges, lead, span, period", [
    ([], 0.25e-9, 0.5e-9, 4e-9), ([1e-9], 0.25e-9, 0.0, 4e-9), ([1e-9], 2e-9, 2e-9, 4e-9),
    ([1e-9, 3e-9], 0.25e-9, 0.5e-9, 4e-9), ([1e-9, 5e-9], -0.1e-9, 0.5e-9, 4e-9), ([5e-9], 0.25e-9, 0.5e-9, 4e-9)])
def test_pulse_charges_refuse_bad_windows(edges, lead, span, period):
    time = np.linspace(0, 8e-9, 81)
    with pytest.raises(MeasureError):
        measure.pulse_charges(time, time, time, 1e-12, 1e3, edges, lead, span, period)


# NEAREST ERRORS

def test_nearest_errors_keep_every_edge():
    reference = np.array([0.0, 4.0, 8.0, 12.0]) * 1e-9
    feedback = np.array([0.01, 4.5, 7.0, 13.9]) * 1e-9
    errors = measure.nearest_errors(reference, feedback)
    assert errors == pytest.approx(np.array([0.01, 0.5, -1.0, 1.9]) * 1e-9)
    swapped = measure.nearest_errors(feedback, reference)
    assert swapped[0] == pytest.approx(-0.01e-9)


def test_nearest_errors_with_one_feedback_edge():
    errors = measure.nearest_errors(np.array([1.0, 5.0]), np.array([2.0]))
    assert errors == pytest.approx([1.0, -3.0])


def test_nearest_errors_refuse_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.nearest_errors(np.array([1.0]), np.array([]))
    with pytest.raises(measure.MeasureError):
        measure.nearest_errors(np.array([2.0, 1.0]), np.array([1.0]))


def test_print_figures_prints_each_in_order(capsys):
    measure.print_figures({"bw_narrow_mhz": 6.16636, "leak_na": -2.12981})
    assert capsys.readouterr().out == "bw_narrow_mhz = 6.16636\nleak_na = -2.12981\n"


def test_print_figures_stops_at_a_figure_that_is_not_finite(capsys):
    with pytest.raises(measure.MeasureError, match="leak_na"):
        measure.print_figures({"bw_narrow_mhz": 6.2, "leak_na": float("nan"), "ip_ua": 70.1})
    assert capsys.readouterr().out == "bw_narrow_mhz = 6.2\n"
