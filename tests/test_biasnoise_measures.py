import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import biasnoise  # noqa: E402
from measure import MeasureError  # noqa: E402


# PHASE NOISE

def test_phase_noise_of_a_known_density():
    # S_f = 2e6 Hz^2/Hz at 1 MHz: S_phi = 2e-6 rad^2/Hz, L = 1e-6
    assert biasnoise.phase_noise_dbc(np.sqrt(2e6), 1e6) == pytest.approx(-60.0, abs=1e-9)
    # ten times the density is 20 dB, a tenth of the offset is 20 dB
    assert biasnoise.phase_noise_dbc(10 * np.sqrt(2e6), 1e6) == pytest.approx(-40.0, abs=1e-9)
    assert biasnoise.phase_noise_dbc(np.sqrt(2e6), 1e5) == pytest.approx(-40.0, abs=1e-9)


def test_phase_noise_takes_a_density_not_its_square():
    # the review's case: 1.7e-22 A^2/Hz at 5e13 Hz/A is about -66 dBc/Hz at 1 MHz
    density = biasnoise.frequency_noise(np.sqrt(1.7e-22), 5e13)
    assert density == pytest.approx(651.9, rel=1e-3)
    assert biasnoise.phase_noise_dbc(density, 1e6) == pytest.approx(-66.7, abs=0.05)


@pytest.mark.parametrize("density, offset", [(0.0, 1e6), (-1.0, 1e6), (np.nan, 1e6), (1.0, 0.0), (1.0, np.inf)])
def test_phase_noise_refuses_a_bad_input(density, offset):
    with pytest.raises(MeasureError):
        biasnoise.phase_noise_dbc(density, offset)


def test_frequency_noise_scales_with_the_gain_and_drops_its_sign():
    assert biasnoise.frequency_noise(2e-12, 5e12) == pytest.approx(10.0)
    assert biasnoise.frequency_noise(2e-12, -5e12) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        biasnoise.frequency_noise(0.0, 5e12)
    with pytest.raises(MeasureError):
        biasnoise.frequency_noise(2e-12, np.nan)


# LOCK POINT

def linear_band(order=1):
    table = [(v, 3e9 + 2.5e9 * v) for v in (0.15, 0.25, 0.35, 0.45, 0.55)]
    return table[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_lock_point_of_a_linear_band(order):
    vlock, slope = biasnoise.lock_point(linear_band(order))
    assert vlock == pytest.approx(0.4, abs=1e-9)
    assert slope == pytest.approx(2.5e9, rel=1e-9)


def test_lock_point_takes_the_local_slope():
    # slope 2 GHz/V below 0.35 V and 4 GHz/V above it; 4 GHz lies at 0.4 V
    table = [(0.15, 3.4e9), (0.25, 3.6e9), (0.35, 3.8e9), (0.45, 4.2e9), (0.55, 4.6e9)]
    vlock, slope = biasnoise.lock_point(table)
    assert vlock == pytest.approx(0.4, abs=1e-9)
    assert slope == pytest.approx(4e9, rel=1e-9)


def test_lock_point_needs_the_target_inside_the_band():
    with pytest.raises(MeasureError):
        biasnoise.lock_point([(v, f + 2e9) for v, f in linear_band()])
    with pytest.raises(MeasureError):
        biasnoise.lock_point([(0.15, 3.9e9), (0.35, 4.1e9)])
    with pytest.raises(MeasureError):
        biasnoise.lock_point([(0.15, 4.2e9), (0.35, 4.0e9), (0.55, 3.8e9)])
    with pytest.raises(MeasureError):
        biasnoise.lock_point([(0.15, 3.9e9), (0.35, np.nan), (0.55, 4.2e9)])


def band_at(offset):
    return [(v, f + offset) for v, f in linear_band()]


def test_next_band_moves_towards_the_target_and_the_middle():
    assert biasnoise.next_band(8, band_at(1e9)) == 9        # 4.4 to 5.4 GHz, too fast
    assert biasnoise.next_band(8, band_at(-1.5e9)) == 7     # 1.9 to 2.9 GHz, too slow
    assert biasnoise.next_band(8, band_at(0.4e9)) == 9      # locks at 0.24 V
    assert biasnoise.next_band(8, band_at(-0.2e9)) == 7     # locks at 0.48 V
    assert biasnoise.next_band(8, band_at(0.0)) == 8        # locks at 0.40 V


def test_best_band_is_the_one_locking_nearest_the_middle():
    tables = {7: band_at(-0.2e9), 8: band_at(0.0), 9: band_at(0.4e9)}
    assert biasnoise.best_band(tables) == 8
    tables = {8: band_at(0.2e9), 7: band_at(0.0)}         # 0.32 V against 0.40 V
    assert biasnoise.best_band(tables) == 8
    assert biasnoise.best_band(dict(reversed(list(tables.items())))) == 8
    with pytest.raises(MeasureError):
        biasnoise.best_band({9: band_at(1e9), 7: band_at(-1.5e9)})


# SLOPES AND POLES

def test_centred_slope_at_the_middle_point():
    x = np.array([0.30, 0.31, 0.32])
    assert biasnoise.centred_slope(x, 2 * x + 1, 0.31) == pytest.approx(2.0)
    assert biasnoise.centred_slope(x, -3 * x, 0.31) == pytest.approx(-3.0)
    with pytest.raises(MeasureError):
        biasnoise.centred_slope(x, 2 * x, 0.30)
    with pytest.raises(MeasureError):
        biasnoise.centred_slope(x, 2 * x[:2], 0.31)


@pytest.mark.parametrize("pole", [150e6, 3e9])
def test_pole_of_a_single_pole_response(pole):
    frequency = np.logspace(4, 11, 141)
    magnitude = 5e-4 / np.abs(1 + 1j * frequency / pole)
    assert biasnoise.pole_frequency(frequency, magnitude) == pytest.approx(pole, rel=0.01)


def test_pole_needs_a_3_db_drop_and_clean_data():
    frequency = np.logspace(4, 8, 81)
    with pytest.raises(MeasureError):
        biasnoise.pole_frequency(frequency, np.full(frequency.size, 1e-3))
    with pytest.raises(MeasureError):
        biasnoise.pole_frequency(frequency[::-1], 1 / np.abs(1 + 1j * frequency / 1e6))
    with pytest.raises(MeasureError):
        biasnoise.pole_frequency(frequency, np.where(frequency > 1e6, np.nan, 1.0))
    with pytest.raises(MeasureError):
        biasnoise.pole_frequency(frequency, np.ones(3))


# NOISE TABLE

NOISE_PRINT = """
onoise_n.xbias.nnr1 = 1.2e-09
onoise_n.xbias.nnr1_1overf = 4.0e-10
onoise_n.xbias.nnr1_id = 1.1e-09
onoise_r.xbias.rv = 3.0e-10
onoise_r.xbias.rv_thermal = 3.0e-10
onoise_spectrum = 1.5e-09
"""


def test_noise_table_reads_the_total_and_the_devices():
    total, devices = biasnoise.noise_table(NOISE_PRINT)
    assert total == pytest.approx(1.5e-9)
    assert devices == {"n.xbias.nnr1": pytest.approx(1.2e-9), "r.xbias.rv": pytest.approx(3e-10)}


@pytest.mark.parametrize("text", ["", NOISE_PRINT.replace("onoise_spectrum = 1.5e-09", ""),
                                  NOISE_PRINT.replace("1.5e-09", "nan"),
                                  "onoise_spectrum = 1.5e-09\n"])
def test_noise_table_refuses_a_missing_or_garbled_print(text):
    with pytest.raises(MeasureError):
        biasnoise.noise_table(text)
