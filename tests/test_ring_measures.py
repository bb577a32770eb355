import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import ring  # noqa: E402


@pytest.fixture(autouse=True)
def typical(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)


def square(hz, stop, start=0.0, step=1e-12):
    time = np.arange(0, stop, step)
    value = np.where((time >= start) & (np.sin(2 * np.pi * hz * (time - start)) > 0), 0.7, 0.0)
    return time, value


# WINDOW FREQUENCY

def test_window_frequency_of_a_known_clock():
    time, value = square(4e9, 4e-9)
    assert ring.window_frequency(time, value, 0.35, 1e-9, 3e-9) == pytest.approx(4e9, rel=1e-3)
    time, value = square(2e9, 4e-9)
    assert ring.window_frequency(time, value, 0.35, 1e-9, 3e-9) == pytest.approx(2e9, rel=1e-3)


def test_window_frequency_needs_two_edges():
    time, value = square(4e9, 4e-9)
    with pytest.raises(measure.MeasureError):
        ring.window_frequency(time, value, 0.35, 1.01e-9, 1.2e-9)
    with pytest.raises(measure.MeasureError):
        ring.window_frequency(time, np.zeros_like(time), 0.35, 0, 4e-9)


# START TIME

def test_start_time_after_release():
    # the clock starts 0.5 ns after a release at 1 ns, with one long first period
    time = np.arange(0, 6e-9, 1e-12)
    edges = np.concatenate([[1.5e-9], 1.9e-9 + 0.25e-9 * np.arange(16)])
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + 0.125e-9)] = 0.7
    assert ring.start_time({"time": time, "v(p0)": value}, 1e-9, 6e-9) == pytest.approx(0.9e-9, abs=2e-12)


def test_start_time_refuses_a_dead_ring():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        ring.start_time({"time": time, "v(p0)": np.zeros_like(time)}, 1e-9, 3e-9)


# BAND OVERLAP

def test_overlap_share_of_the_narrower_band():
    assert ring.overlap_share((3.5, 4.5), (3.0, 4.0)) == pytest.approx(0.5)
    assert ring.overlap_share((3.0, 4.0), (3.5, 4.5)) == pytest.approx(0.5)
    assert ring.overlap_share((3.0, 5.0), (3.5, 4.0)) == pytest.approx(1.0)
    assert ring.overlap_share((3.6, 4.6), (3.0, 4.0)) == pytest.approx(0.4)


def test_overlap_share_of_bands_apart_is_negative():
    assert ring.overlap_share((4.5, 5.0), (3.0, 4.0)) < 0


def test_overlap_share_refuses_a_falling_band():
    with pytest.raises(measure.MeasureError):
        ring.overlap_share((4.0, 3.0), (3.0, 4.0))
    with pytest.raises(measure.MeasureError):
        ring.overlap_share((3.0, float("nan")), (3.0, 4.0))


# EIGHT-PHASE FREQUENCY

def eight_phases(hz, stop, step=1e-12):
    time = np.arange(0, stop, step)
    data = {"time": time}
    for k in range(8):
        data[f"v(p{k})"] = np.where(np.sin(2 * np.pi * hz * time - k * np.pi / 4) > 0, 0.7, 0.0)
    return data


def test_phase_frequency_of_a_known_ring():
    data = eight_phases(4e9, 4e-9)
    assert ring.phase_frequency(data, 0.35, 1e-9, 3e-9) == pytest.approx(4e9, rel=1e-3)
    data = eight_phases(2e9, 4e-9)
    assert ring.phase_frequency(data, 0.35, 1e-9, 3e-9) == pytest.approx(2e9, rel=1e-3)


def test_phase_frequency_from_a_window_of_nine_eighths_of_a_period():
    # P0 alone has one rising edge here, the later phases have two
    data = eight_phases(4e9, 4e-9)
    start = 1.01e-9
    with pytest.raises(measure.MeasureError):
        ring.window_frequency(data["time"], data["v(p0)"], 0.35, start, start + 1.125 * 250e-12)
    assert ring.phase_frequency(data, 0.35, start, start + 1.125 * 250e-12) == pytest.approx(4e9, rel=1e-3)


def test_phase_frequency_refuses_a_short_window_and_a_missing_phase():
    data = eight_phases(4e9, 4e-9)
    with pytest.raises(ring.ShortWindow):
        ring.phase_frequency(data, 0.35, 1.01e-9, 1.2e-9)
    del data["v(p5)"]
    with pytest.raises(measure.MeasureError):
        ring.phase_frequency(data, 0.35, 1e-9, 3e-9)


# SEGMENT PLAN

def test_gray_order_switches_one_band_line_at_a_time():
    order = ring.gray()
    assert sorted(order) == list(range(32))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order[:-1], order[1:]))


def test_snake_changes_band_at_a_held_vctrl():
    points = ring.snake([3, 4, 5], (0.55, 0.15))
    assert points == [(3, 0.55), (3, 0.15), (4, 0.15), (4, 0.55), (5, 0.55), (5, 0.15)]


def test_settle_follows_the_step():
    assert ring.settle_time(None, (0, 0.55)) == ring.START_SETTLE
    assert ring.settle_time((0, 0.55), (0, 0.15)) == ring.SETTLE_VCTRL
    assert ring.settle_time((2, 0.15), (3, 0.15)) == ring.SETTLE_BAND
    assert ring.settle_time((4, 0.15), (12, 0.15)) == ring.SETTLE_HEAVY
    assert ring.settle_time((8, 0.15), (24, 0.15)) == ring.SETTLE_HEAVY


def test_plan_windows_follow_each_other():
    points = [(0, 0.55), (0, 0.15), (1, 0.15)]
    windows = ring.plan(points, first_periods=3.5)
    assert windows[0][0] == pytest.approx(ring.START_RELEASE + ring.EDGE)
    for (step, opening, close), point in zip(windows, points):
        assert opening > step and close - opening >= ring.WINDOW_PERIODS * ring.period_guess(*point) * 0.999
    for before, after in zip(windows[:-1], windows[1:]):
        assert after[0] == pytest.approx(before[2] + ring.EDGE)
    assert windows[0][2] - windows[0][1] == pytest.approx(3.5 * ring.period_guess(0, 0.55))
    # a heavier band and a lower VCTRL get longer windows
    assert ring.period_guess(20, 0.15) > ring.period_guess(10, 0.15) > ring.period_guess(10, 0.55)


# SEGMENT POWER

def test_segment_power_over_whole_periods():
    data = eight_phases(4e9, 2e-9, step=0.5e-12)
    phase = (data["time"] * 4e9) % 1
    data["i(vdd)"] = np.where(phase < 0.25, -100e-6, 0.0)  # 100 uA for a quarter period
    window = (0.0, 0.11e-9, 0.93e-9)  # not a whole number of periods
    assert ring.segment_power(data, window) == pytest.approx(25e-6 * 0.7, rel=2e-3)
    data["i(vdd)"] = -data["i(vdd)"]
    assert ring.segment_power(data, window) == pytest.approx(-25e-6 * 0.7, rel=2e-3)


# MERGED NETLIST

CELL = """.subckt inv A Y VDD VSS
* PULL-UP
NP1 Y A VDD VDD pmos_lvt nfin=2 l=20n $ one of four
NP2 Y A VDD VDD pmos_lvt nfin=2 l=20n $ one of four
NP3 Y A VDD VDD pmos_lvt nfin=2 l=20n
+ $ continued
NP4 Y A VDD VDD pmos_lvt
+ nfin=2 l=20n
NN1 Y A VSS VSS nmos_lvt nfin=2 l=20n
NN2 Y A VSS VSS nmos_lvt nfin=3 l=20n
NK1 Y A VSS VSS nmos_lvt nfin=2 l=20n m=2
CW1 Y VSS 1f
.ends inv
.subckt buf A Y VDD VSS
NN1 Y A VSS VSS nmos_lvt nfin=2 l=20n
.ends buf
"""


def test_merge_parallel_counts_each_subcircuit_apart():
    text, before, after = ring.merge_parallel(CELL)
    assert (before, after) == (8, 5)
    lines = text.splitlines()
    assert "NP1 Y A VDD VDD pmos_lvt nfin=2 l=20n m=4" in lines
    assert "NN1 Y A VSS VSS nmos_lvt nfin=2 l=20n" in lines
    assert "NN2 Y A VSS VSS nmos_lvt nfin=3 l=20n" in lines
    assert "NK1 Y A VSS VSS nmos_lvt nfin=2 l=20n m=2" in lines
    # the same device in another subcircuit stays there, alone
    assert lines.index("NN1 Y A VSS VSS nmos_lvt nfin=2 l=20n", lines.index(".subckt buf A Y VDD VSS")) > 0
    assert sum(line.startswith("NN1") for line in lines) == 2
    assert "CW1 Y VSS 1f" in lines


def test_merge_parallel_keeps_a_swapped_node_apart():
    swapped = ".subckt s A B\nN1 A B 0 0 nmos_lvt nfin=1 l=20n\nN2 B A 0 0 nmos_lvt nfin=1 l=20n\n.ends s\n"
    text, before, after = ring.merge_parallel(swapped)
    assert (before, after) == (2, 2)
    assert "m=" not in text


def test_merge_parallel_refuses_a_garbled_netlist():
    with pytest.raises(ring.spicerun.SimulationError):
        ring.merge_parallel("+ nfin=2\nN1 A B 0 0 nmos_lvt\n")
    with pytest.raises(ring.spicerun.SimulationError):
        ring.merge_parallel(".subckt s A\nN1 A B nmos_lvt\n.ends s\n")


def test_netlist_text_of_the_ring_cells_merges_copies(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = ring.netlist_text(ring.CELLS)
    assert ".subckt ring_stage" in text.lower() and "m=4" in text
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nonexistent/netlist.sp")
    with pytest.raises(ring.spicerun.SimulationError):
        ring.netlist_text(ring.CELLS)


# RUN STATISTICS AND STEP COLLAPSE

RUSAGE = """No. of Data Rows : 9967
Total analysis time (seconds) = 101.081
Total iterations = 37010
Transient timepoints = 9968
ngspice-45 done
"""


def test_run_statistics_from_rusage():
    assert ring.run_statistics(RUSAGE) == (pytest.approx(101.081), 9968, 37010)


def test_run_statistics_refuses_a_missing_or_garbled_line():
    with pytest.raises(measure.MeasureError):
        ring.run_statistics(RUSAGE.replace("Total iterations = 37010\n", ""))
    with pytest.raises(measure.MeasureError):
        ring.run_statistics(RUSAGE.replace("Transient timepoints = 9968", "Transient timepoints = many"))


def test_collapse_time_from_the_error():
    problem = ring.spicerun.SimulationError(
        "ends1.log: doAnalyses: TRAN:  Timestep too small; time = 1.73109e-08, timestep = 2.5e-24: "
        "trouble with node \"vstart#branch\"; run simulation(s) aborted")
    assert ring.collapse_time(problem) == pytest.approx(17.3109e-9)
    assert ring.collapse_time(ring.spicerun.SimulationError("ends1.log: Error: unknown subckt")) is None


def test_bleed_reaches_every_control_from_below_ground():
    lines = ring.bleed_lines()
    rail = [line for line in lines if line.startswith("VBLEED")]
    assert rail == [f"VBLEED BLEED 0 {ring.BLEED_RAIL}"] and ring.BLEED_RAIL < 0
    resistors = {line.split()[1] for line in lines if line.startswith("RBLEED")}
    assert resistors == {"VCTRL", "START", "BAND0", "BAND1", "BAND2", "BAND3", "BAND4"}
    assert all(line.split()[2] == "BLEED" for line in lines if line.startswith("RBLEED"))


# STEP COLLAPSE RETRIES

def collapsing_runs(monkeypatch, collapses):
    """simulate() against a fake ngspice that collapses the first runs; returns the (step, first point) tried."""
    tried = []
    monkeypatch.setattr(ring, "bias_conditions", lambda *args, **kwargs: "")
    monkeypatch.setattr(ring, "deck", lambda segments, windows, stuck, step, *rest: (step, segments[0]))
    monkeypatch.setattr(ring, "segment_frequencies", lambda data, windows: [4e9 + k for k in range(len(windows))])

    def run(text, folder, name, signals=(), commands=()):
        tried.append(text)
        if len(tried) <= collapses:
            raise ring.spicerun.SimulationError(
                f"{name}.log: doAnalyses: TRAN:  Timestep too small; time = 7.69e-10, timestep = 2.5e-24")
        return RUSAGE, {}

    monkeypatch.setattr(ring.spicerun, "run_deck", run)
    return tried


def test_a_collapsed_step_goes_finer_then_reverses(monkeypatch, tmp_path):
    segments = [(0, 0.55), (0, 0.15), (1, 0.15)]
    tried = collapsing_runs(monkeypatch, 3)
    _, windows, frequencies = ring.simulate(segments, tmp_path, "ends")
    assert tried == [("2p", (0, 0.55)), ("1.5p", (0, 0.55)), ("1p", (0, 0.55)), ("1p", (1, 0.15))]
    # the reversed run's results come back in the order of segments
    assert frequencies == [4e9 + 2, 4e9 + 1, 4e9]
    assert windows[0][1] > windows[-1][1]


def test_a_run_that_collapses_every_way_fails(monkeypatch, tmp_path):
    collapsing_runs(monkeypatch, 4)
    with pytest.raises(ring.spicerun.SimulationError):
        ring.simulate([(0, 0.55), (1, 0.55)], tmp_path, "ends")


def test_a_run_that_collapses_once_stays_in_order(monkeypatch, tmp_path):
    tried = collapsing_runs(monkeypatch, 1)
    _, _, frequencies = ring.simulate([(0, 0.55), (1, 0.55)], tmp_path, "kv")
    assert tried == [("2p", (0, 0.55)), ("1.5p", (0, 0.55))]
    assert frequencies == [4e9, 4e9 + 1]


def test_another_simulation_error_is_not_retried(monkeypatch, tmp_path):
    tried = collapsing_runs(monkeypatch, 0)

    def broken(text, folder, name, signals=(), commands=()):
        tried.append(text)
        raise ring.spicerun.SimulationError(f"{name}.log: Error: unknown subckt: ring")

    monkeypatch.setattr(ring.spicerun, "run_deck", broken)
    with pytest.raises(ring.spicerun.SimulationError):
        ring.simulate([(0, 0.55)], tmp_path, "ends")
    assert len(tried) == 1
