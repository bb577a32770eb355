import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import measure  # noqa: E402
from model.timedomain import RampResult  # noqa: E402

VCTRL = np.linspace(0.0, 0.7, 15)


# PUMP

def test_pump_tables_keep_the_sign_and_take_off_the_idle_current():
    idle = np.full_like(VCTRL, 2e-9)
    up = 72e-6 + idle
    down = -70e-6 + idle
    ip_up, ip_dn, rest = blocks.pump_tables((VCTRL, up), (VCTRL, down), (VCTRL, idle))
    assert ip_up[7][1] == pytest.approx(72e-6)
    assert ip_dn[7][1] == pytest.approx(70e-6)
    assert rest == pytest.approx(2e-9)


def test_swapped_pump_gives_negative_tables():
    ip_up, ip_dn, _ = blocks.pump_tables((VCTRL, np.full_like(VCTRL, -72e-6)),
                                         (VCTRL, np.full_like(VCTRL, 72e-6)),
                                         (VCTRL, np.zeros_like(VCTRL)))
    assert all(current < 0 for _, current in ip_up)
    assert all(current < 0 for _, current in ip_dn)


def test_pump_tables_refuse_unequal_sweeps():
    with pytest.raises(measure.MeasureError):
        blocks.pump_tables((VCTRL, np.ones_like(VCTRL)), (VCTRL[:-1], np.ones(14)), (VCTRL, np.zeros_like(VCTRL)))


def test_pump_deck_holds_the_cells_with_parallel_copies_merged(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    deck = blocks.pump_deck(True, False)
    assert ".subckt cp" in deck.lower() and ".subckt bias" in deck.lower()
    assert "m=" in deck and "spice/cp.sp" not in deck
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nonexistent/netlist.sp")
    with pytest.raises(blocks.spicerun.SimulationError):
        blocks.pump_deck(True, False)


# MULTIPLIER

def test_series_rc_of_a_known_impedance():
    frequency = np.logspace(5, 7, 21)
    impedance = 110.0 + 1 / (2j * np.pi * frequency * 384e-12)
    resistance, capacitance = blocks.series_rc(frequency, 1 / impedance)
    assert resistance == pytest.approx(110.0, rel=1e-3)
    assert capacitance == pytest.approx(384e-12, rel=1e-3)


def test_series_rc_refuses_an_inductive_or_short_sweep():
    frequency = np.logspace(5, 7, 21)
    with pytest.raises(measure.MeasureError):
        blocks.series_rc(frequency, 1 / (10 + 2j * np.pi * frequency * 1e-6))
    with pytest.raises(measure.MeasureError):
        blocks.series_rc(frequency[:5], 1 / (1 / (2j * np.pi * frequency[:5] * 1e-12)))


def test_vcm_deck_merges_the_bank_legs(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    deck = blocks.vcm_deck(12, True, ".op\n")
    merged = [line for line in deck.splitlines() if line[:1].upper() == "N" and "m=" in line]
    assert merged and ".subckt vcm" in deck.lower()


def test_bank_legs_add():
    ca = 19.2e-12
    single = {0: 14 * ca, 1: 14.5 * ca, 2: 15 * ca, 4: 16 * ca, 8: 18 * ca, 16: 22 * ca}
    ratios = blocks.superposed_ratios(single, ca)
    assert ratios[0] == pytest.approx(14)
    assert ratios[12] == pytest.approx(20)
    assert ratios[31] == pytest.approx(29.5)


# LOCK WINDOW

def rows(errors, flagged):
    result = []
    for error, flag in zip(errors, flagged):
        result.append({"error_ps": error, "early": flag and error < 0, "late": flag and error > 0})
    return result


def test_window_threshold_is_the_midpoint_of_the_bracket():
    lag = rows([40, 50, 60, 70, 80], [False, False, False, True, True])
    assert blocks.window_threshold(lag, 1) == pytest.approx(65e-12)
    lead = rows([-40, -50, -60, -70, -80], [False, False, True, True, True])
    assert blocks.window_threshold(lead, -1) == pytest.approx(55e-12)


def test_window_threshold_refuses_the_wrong_side_and_no_bracket():
    wrong = [{"error_ps": 80, "early": True, "late": False}, {"error_ps": 40, "early": False, "late": False}]
    with pytest.raises(measure.MeasureError):
        blocks.window_threshold(wrong, 1)
    with pytest.raises(measure.MeasureError):
        blocks.window_threshold(rows([40, 50, 60], [False, False, False]), 1)
    with pytest.raises(measure.MeasureError):
        blocks.window_threshold(rows([40, 50, 60, 70], [False, True, False, True]), 1)


def fake_window(monkeypatch, lead_drift=0.0):
    """Runs that put FB 3 ps late at the pins (lead_drift more in the leading run), flag LATE past
    65 ps and EARLY past 55 ps, and overlap 40 ps at zero error and 52 ps elsewhere."""
    def window_run(name, errors_ps):
        offset = 3.0 + (lead_drift if name == "window_lead" else 0.0)
        result = []
        for requested in errors_ps:
            error = requested + offset
            result.append({"error_ps": error, "early": error < -55, "late": error > 65,
                           "up_ps": 0.0, "dn_ps": 0.0, "overlap_ps": 40.0 if abs(error) < 1 else 52.0})
        return result, offset
    monkeypatch.setattr(blocks, "window_run", window_run)


def test_lock_window_gives_both_thresholds_and_the_reset_pulse(monkeypatch):
    fake_window(monkeypatch)
    lag, lead, pulse = blocks.lock_window()
    assert lag == pytest.approx(68e-12)
    assert lead == pytest.approx(60e-12)
    assert pulse == pytest.approx(40e-12)


def test_lock_window_refuses_a_reset_cycle_away_from_zero(monkeypatch):
    fake_window(monkeypatch, lead_drift=2.0)
    with pytest.raises(measure.MeasureError):
        blocks.lock_window()


# RAMP

def test_ramp_worst_in_both_orders():
    first = RampResult(0.20, 0.40, 0, 1, 10, True)
    second = RampResult(0.25, 0.50, 1, 0, 10, True)
    for results in ([first, second], [second, first]):
        worst = blocks.ramp_worst(results)
        assert worst["ramp_vctrl_min_v"] == 0.20
        assert worst["ramp_vctrl_max_v"] == 0.50
        assert worst["ramp_band_changes"] == 1
        assert worst["ramp_lock_losses"] == 1
    with pytest.raises(measure.MeasureError):
        blocks.ramp_worst([])


# COLD START

def test_slowest_start_in_both_orders_and_never():
    assert blocks.slowest_start([1.0e-6, 1.5e-6], 8e-6) == 1.5e-6
    assert blocks.slowest_start([1.5e-6, 1.0e-6], 8e-6) == 1.5e-6
    assert blocks.slowest_start([1.0e-6, None], 8e-6) == 8e-6
    with pytest.raises(measure.MeasureError):
        blocks.slowest_start([], 8e-6)


def test_a_ramp_that_never_locked_counts_as_a_loss():
    results = [RampResult(0.0, 0.001, 0, 0, 2, False), RampResult(0.3, 0.4, 0, 0, 4, True)]
    assert blocks.ramp_worst(results)["ramp_lock_losses"] == 1
