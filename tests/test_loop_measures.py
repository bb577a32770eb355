import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
import measure  # noqa: E402
from model.params import nominal  # noqa: E402

GHZ = 1e9
NS = 1e-9
PS = 1e-12
VDD = 0.7
VOLTS = [0.15, 0.25, 0.3, 0.35, 0.4, 0.45, 0.55]  # the tuning points of the bench


# LOCK POINT

@pytest.mark.parametrize("order", [1, -1])
def test_lock_voltage_interpolates(order):
    rising = [(0.2, 3.7 * GHZ), (0.4, 4.3 * GHZ)][::order]
    falling = [(0.2, 4.3 * GHZ), (0.4, 3.7 * GHZ)][::order]
    assert loop.lock_voltage(rising) == pytest.approx(0.3, rel=1e-9)
    assert loop.lock_voltage(rising, 4.15 * GHZ) == pytest.approx(0.35, rel=1e-9)
    assert loop.lock_voltage(falling, 4.15 * GHZ) == pytest.approx(0.25, rel=1e-9)


def test_lock_voltage_rejects_a_band_that_misses():
    with pytest.raises(SystemExit):
        loop.lock_voltage([(0.15, 4.1 * GHZ), (0.55, 5.3 * GHZ)])
    with pytest.raises(SystemExit):
        loop.lock_voltage([(0.15, 3.4 * GHZ), (0.35, np.nan), (0.55, 4.6 * GHZ)])
    with pytest.raises(ValueError):
        loop.lock_voltage([])


# SLOPE

def test_slope_of_a_quadratic_curve():
    # f = 3.4 GHz + 3 GHz/V (v - 0.15) + 2 GHz/V^2 (v - 0.15)^2, so df/dv = 3 GHz/V + 4 GHz/V^2 (v - 0.15)
    table = [(v, 3.4 * GHZ + 3 * GHZ * (v - 0.15) + 2 * GHZ * (v - 0.15) ** 2) for v in VOLTS]
    assert loop.slope(table, 0.35) == pytest.approx(3.8 * GHZ, rel=1e-9)
    assert loop.slope(table, 0.3) == pytest.approx(3.6 * GHZ, rel=1e-9)


def test_slope_rejects_bad_table():
    table = [(v, 3.4 * GHZ + 3 * GHZ * (v - 0.15) ** 2) for v in VOLTS]
    with pytest.raises(SystemExit):
        loop.slope(table[::-1], 0.35)
    with pytest.raises(ValueError):
        loop.slope(table[:1], 0.35)


# REFERENCE SOURCE

def test_ref_source_edges_at_half_swing():
    edges = 2.013 * NS + loop.PERIOD * np.arange(4)
    text = loop.ref_source(edges, VDD)
    assert text.startswith("pwl(") and text.endswith(")")
    time_axis, value = np.array(text[4:-1].split(), dtype=float).reshape(-1, 2).T
    assert set(value) == {0.0, VDD}
    np.testing.assert_allclose(measure.edges(time_axis, value, VDD / 2, "rise"), edges, atol=0.001 * PS)
    np.testing.assert_allclose(measure.edges(time_axis, value, VDD / 2, "fall"), edges + loop.PERIOD / 2, atol=0.001 * PS)


@pytest.mark.parametrize("edges", [
    [],
    [6 * NS, 2 * NS],
    [2 * NS, 3 * NS],
    [2 * NS, np.nan],
    [5 * PS, 4.005 * NS],
])
def test_ref_source_rejects_bad_edges(edges):
    with pytest.raises(SystemExit):
        loop.ref_source(edges, VDD)


# BAND SEARCH

class FakeRing:
    """32 bands 40 MHz apart at VCTRL_MID, falling as the code rises, with 3 GHz/V about it."""
    BANDS = 32
    VCTRL_MID = 0.35

    def __init__(self, band0_hz):
        self.band0_hz = band0_hz
        self.asked = []

    def tuning_curve(self, bands, vctrls, folder):
        self.asked += bands
        return {band: [(v, self.band0_hz - 40e6 * band + 3 * GHZ * (v - self.VCTRL_MID)) for v in vctrls]
                for band in bands}


@pytest.mark.parametrize("band0_hz, band", [
    (4.61 * GHZ, 15),   # band 15 is 10 MHz fast, band 16 30 MHz slow
    (4.63 * GHZ, 16),   # band 15 is 30 MHz fast, band 16 10 MHz slow
    (5.9 * GHZ, 31),
    (3.9 * GHZ, 0),
])
def test_band_search_picks_the_nearest_band(tmp_path, band0_hz, band):
    ring = FakeRing(band0_hz)
    assert loop.band_search(ring, tmp_path) == band
    assert len(ring.asked) == len(set(ring.asked)) <= 7


class PeriodRing(FakeRing):
    """Bands whose period grows by a fixed share of band 0's a code, as the transistor ring's does."""

    def __init__(self, band0_hz, growth):
        super().__init__(band0_hz)
        self.growth = growth

    def tuning_curve(self, bands, vctrls, folder):
        self.asked += bands
        return {band: [(v, self.band0_hz / (1 + self.growth * band) + 3 * GHZ * (v - self.VCTRL_MID)) for v in vctrls]
                for band in bands}


@pytest.mark.parametrize("band0_hz, growth, band", [
    (5.35 * GHZ, 0.039, 9),     # band 8 runs at 4.08 GHz, band 9 at 3.96 GHz
    (5.27 * GHZ, 0.039, 8),     # band 8 at 4.02 GHz, band 9 at 3.90 GHz
    (4.60 * GHZ, 0.039, 4),     # the slow corner's kind of band
    (6.10 * GHZ, 0.039, 13),
    (5.35 * GHZ, 0.020, 17),    # half the growth a code that the search assumes
    (5.35 * GHZ, 0.080, 4),     # twice that growth
])
def test_band_search_needs_few_runs(tmp_path, band0_hz, growth, band):
    ring = PeriodRing(band0_hz, growth)
    assert loop.band_search(ring, tmp_path) == band
    assert len(ring.asked) == len(set(ring.asked)) <= 4


def test_band_search_rejects_a_band_without_frequency(tmp_path):
    class Stopped(PeriodRing):
        def tuning_curve(self, bands, vctrls, folder):
            curve = super().tuning_curve(bands, vctrls, folder)
            return {band: [(v, np.nan) for v, _ in points] if band == 8 else points for band, points in curve.items()}

    with pytest.raises(SystemExit):
        loop.band_search(Stopped(5.35 * GHZ, 0.039), tmp_path)


def test_band_search_rejects_a_missing_band(tmp_path):
    class Broken(FakeRing):
        def tuning_curve(self, bands, vctrls, folder):
            return {}

    with pytest.raises(KeyError):
        loop.band_search(Broken(4.61 * GHZ), tmp_path)


# SAVED VECTORS

def test_saved_lists_every_written_vector():
    assert loop.saved(["v(x1.REF)", "i(vdd)"]) == ".save v(x1.REF) i(vdd)"


def test_saved_refuses_no_vector():
    with pytest.raises(SystemExit):
        loop.saved([])


# CONTROL SOURCES

def test_driven_sources_start_at_their_own_level():
    lines = loop.driven("ven EN 0 0.7\nvstart START 0 pwl(0 0.7 2e-10 0.7 2.2e-10 0)\nvrstn RSTN 0 pwl(0 0 1.5e-9 0 1.52e-9 0.7)")
    assert "ven EN_DRIVE 0 0.7" in lines and "ren EN_DRIVE EN 1k" in lines
    start = lines[-1].split()
    assert start[0] == ".ic"
    assert "v(EN)=0.7" in start and "v(EN_DRIVE)=0.7" in start
    assert "v(START)=0.7" in start and "v(RSTN)=0" in start


@pytest.mark.parametrize("value", ["sin(0 0.7 1e9)", "pwl(1e-9 0.7)", "high", ""])
def test_driven_sources_refuse_an_unknown_start(value):
    with pytest.raises(SystemExit):
        loop.driven(f"ven EN 0 {value}")


# LOCK RUN EDGES

def test_lock_edges_move_later_after_the_first_cycles():
    first = 2.4 * NS
    edges = loop.lock_edges(first)
    assert edges.size == loop.LOCK_BEFORE + loop.LOCK_AFTER + 1
    assert edges[0] == pytest.approx(first, abs=1e-6 * PS)
    gaps = np.diff(edges)
    np.testing.assert_allclose(np.delete(gaps, loop.LOCK_BEFORE - 1), loop.PERIOD, atol=1e-6 * PS)
    assert gaps[loop.LOCK_BEFORE - 1] == pytest.approx(loop.PERIOD + 50 * PS, abs=1e-6 * PS)


def test_lock_edges_lower_fb_minus_ref_by_the_move():
    # FB edges a period apart from 2.425 ns, so FB - REF is +25 ps before the move and -25 ps after it
    edges = loop.lock_edges(2.4 * NS)
    feedback = 2.425 * NS + loop.PERIOD * np.arange(edges.size)
    errors = measure.nearest_errors(edges, feedback)
    np.testing.assert_allclose(errors[:loop.LOCK_BEFORE], 25 * PS, atol=1e-6 * PS)
    np.testing.assert_allclose(errors[loop.LOCK_BEFORE:], -25 * PS, atol=1e-6 * PS)


# JUDGED CYCLES

def test_judged_cycles_by_sign():
    errors = np.array([25, 14, 6, 5, -5, -4.9, -30, -12]) * PS
    assert loop.judged_cycles(errors, 5 * PS) == (3, 2)
    assert loop.judged_cycles(-errors, 5 * PS) == (2, 3)
    assert loop.judged_cycles(errors, 0.0) == (4, 4)


@pytest.mark.parametrize("errors", [[], [1 * PS, np.nan]])
def test_judged_cycles_refuse_bad_errors(errors):
    with pytest.raises(measure.MeasureError):
        loop.judged_cycles(errors, 5 * PS)


# MULTIPLIER RISE IN RUN (A)

def test_multiplier_rise_finds_the_last_rise():
    ref = loop.PERIOD * np.arange(8)
    assert loop.multiplier_rise(ref, [0, 0, 0, 0.7, 0.7, 0.7, 0.7, 0.7], VDD) == 3
    # a drop and a second rise: the run is judged from the second
    assert loop.multiplier_rise(ref, [0, 0.7, 0.7, 0, 0, 0.7, 0.7, 0.7], VDD) == 5
    assert loop.multiplier_rise(ref, [0.7] * 8, VDD) == 0


def test_multiplier_rise_none_when_mult_ends_low():
    ref = loop.PERIOD * np.arange(4)
    assert loop.multiplier_rise(ref, [0, 0.7, 0.7, 0.1], VDD) is None
    assert loop.multiplier_rise(ref, [0, 0, 0, 0], VDD) is None


@pytest.mark.parametrize("mult", [[], [0, 0.7]])
def test_multiplier_rise_refuses_unpaired_samples(mult):
    with pytest.raises(measure.MeasureError):
        loop.multiplier_rise(loop.PERIOD * np.arange(4), mult, VDD)


# LOCK DETECTOR STAND-IN

def test_lock_detector_counts_sixteen_in_window_edges():
    lines = loop.lock_detector(VDD)
    stages = [line for line in lines if line.startswith("alock") and line.endswith("lockflop") and "lockmult" not in line]
    assert len(stages) == 16
    # each stage takes the one before it on REF
    for k, line in enumerate(stages):
        assert line.split()[1:3] == [f"lockq{k}", "lockref"] and line.split()[5] == f"lockq{k + 1}"
    assert any(line.startswith("alockall [lockq1 ") and "lockq16]" in line for line in lines)
    assert any(line.startswith(".model lockflop d_dff(") and "clk_delay=1e-12" in line for line in lines)


# THE MODEL AGAINST THE RUNS

def test_model_error_in_percent_of_the_step():
    measured = np.array([25, 20, 16, -30]) * PS
    model = np.array([25, 22, 15, -36]) * PS
    assert loop.model_error(model, measured, 50 * PS) == pytest.approx(12.0, rel=1e-9)
    assert loop.model_error(measured, model, -50 * PS) == pytest.approx(12.0, rel=1e-9)
    assert loop.model_error(model, measured, 25 * PS) == pytest.approx(24.0, rel=1e-9)


@pytest.mark.parametrize("model, measured, step", [
    ([1 * PS, 2 * PS], [1 * PS], 50 * PS),
    ([], [], 50 * PS),
    ([1 * PS], [1 * PS], 0.0),
    ([np.nan], [1 * PS], 50 * PS),
])
def test_model_error_refuses_bad_input(model, measured, step):
    with pytest.raises(measure.MeasureError):
        loop.model_error(model, measured, step)


def test_model_lock_starts_placed_and_falls_by_the_move():
    table = [(0.15, 3.4 * GHZ), (0.35, 4.0 * GHZ), (0.55, 4.6 * GHZ)]
    errors = loop.model_lock(loop.model_params(10, table, nominal()), 10)
    assert errors.size == loop.LOCK_BEFORE + loop.LOCK_AFTER
    assert errors[0] == pytest.approx(loop.LOCK_START, abs=0.5 * PS)
    # the loop pulls a late FB in before the move and an early one after it
    assert np.all(np.diff(errors[:loop.LOCK_BEFORE]) < 0)
    assert np.all(np.diff(errors[loop.LOCK_BEFORE:]) > 0)
    fall = errors[loop.LOCK_BEFORE - 1] - errors[loop.LOCK_BEFORE]
    assert 40 * PS < fall < 55 * PS


# CORE OPERATING POINT

CASES = Path(__file__).resolve().parent / "cases"


def test_operating_point_takes_time_zero_and_drops_currents():
    data = loop.spicerun.read_wrdata(CASES / "loop_core_op.dat")
    state = loop.operating_point(data, 0.35, least_nodes=3)
    assert state == {"vctrl": 0.35, "vx": pytest.approx(0.349991148), "xpfd.upy": 0.7}


def test_operating_point_refuses_a_wrong_or_thin_state():
    data = loop.spicerun.read_wrdata(CASES / "loop_core_op.dat")
    with pytest.raises(SystemExit):
        loop.operating_point(data, 0.45, least_nodes=3)
    with pytest.raises(SystemExit):
        loop.operating_point(data, 0.35)


def test_operating_point_input_must_be_whole():
    with pytest.raises((loop.spicerun.SimulationError, ValueError)):
        loop.spicerun.read_wrdata(CASES / "loop_core_op_ragged.dat")
    with pytest.raises(loop.spicerun.SimulationError):
        loop.spicerun.read_wrdata(CASES / "loop_missing.dat")


# STEP RETRIES

def fake_runs(monkeypatch, collapsing, error="Timestep too small"):
    """Record each deck's largest step; decks whose step is in collapsing fail with error."""
    steps = []

    def run_deck(deck, folder, name, signals):
        step = deck.split(" uic")[0].split()[-1]
        steps.append(step)
        if step in collapsing:
            raise loop.spicerun.SimulationError(f"{name}: {error}")
        return "log", {"time": np.zeros(1)}

    monkeypatch.setattr(loop.spicerun, "run_deck", run_deck)
    return steps


def test_run_top_retries_finer_steps_in_order(monkeypatch):
    steps = fake_runs(monkeypatch, {"2p", "1.5p"})
    loop.run_top(".tran 2p 10n 0 2p uic", ".", "idle", [])
    assert steps == ["2p", "1.5p", "1p"]


def test_run_top_stops_at_the_first_step_that_runs(monkeypatch):
    steps = fake_runs(monkeypatch, {"2p"})
    loop.run_top(".tran 2p 10n 0 2p uic", ".", "idle", [])
    assert steps == ["2p", "1.5p"]


def test_run_top_fails_when_every_step_collapses(monkeypatch):
    steps = fake_runs(monkeypatch, {"2p", "1.5p", "1p"})
    with pytest.raises(loop.spicerun.SimulationError):
        loop.run_top(".tran 2p 10n 0 2p uic", ".", "idle", [])
    assert steps == ["2p", "1.5p", "1p"]


def test_run_top_does_not_retry_other_errors(monkeypatch):
    steps = fake_runs(monkeypatch, {"2p"}, error="singular matrix")
    with pytest.raises(loop.spicerun.SimulationError):
        loop.run_top(".tran 2p 10n 0 2p uic", ".", "idle", [])
    assert steps == ["2p"]


def test_run_stepped_rewrites_only_the_tran_line(monkeypatch):
    decks = []

    def run_deck(deck, folder, name, signals):
        decks.append(deck)
        if len(decks) == 1:
            raise loop.spicerun.SimulationError(f"{name}: Timestep too small")
        return "log", {"time": np.zeros(1)}

    monkeypatch.setattr(loop.spicerun, "run_deck", run_deck)
    deck = "cload X 0 10p\n.tran 5p 4e-07 0 10p"
    loop.run_stepped(deck, ".", "settle", [], ("10p", "5p"))
    assert decks == [deck, "cload X 0 10p\n.tran 5p 4e-07 0 5p"]


@pytest.mark.parametrize("deck", ["cload X 0 10p", ".tran 5p 4e-07 0 20p"])
def test_run_stepped_needs_a_tran_line_with_the_first_step(monkeypatch, deck):
    fake_runs(monkeypatch, set())
    with pytest.raises(SystemExit):
        loop.run_stepped(deck, ".", "settle", [], ("10p", "5p"))
