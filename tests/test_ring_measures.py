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
