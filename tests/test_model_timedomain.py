import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.params import nominal  # noqa: E402
from model.timedomain import (Controller, Controls, Plant, cold_start, model_error,  # noqa: E402
                              phase_step_response, settle_time, temperature_ramp)

ACQUIRE = Controls(band=10, pump_on=True, preset=False, mult=False)


def plan_without_c2():
    params = nominal()
    params.c2 = 1e-15
    return params


def second_order_error(step, t, ip=72e-6, kv=3e9, n=16, r1=2.5e3, c1=19.2e-12):
    """Phase error of the continuous type-2 loop after a phase step, C2 left out."""
    wn = math.sqrt(ip * kv / (n * c1))
    zeta = 0.5 * math.sqrt(ip * r1 * kv * r1 * c1 / n)
    wd = wn * math.sqrt(1 - zeta ** 2)
    return step * math.exp(-zeta * wn * t) * (math.cos(wd * t) - zeta / math.sqrt(1 - zeta ** 2) * math.sin(wd * t))


# PLANT

def test_phase_step_follows_the_second_order_loop():
    plant = Plant(plan_without_c2(), phase_error=100e-12)
    errors = [plant.step(ACQUIRE).phase_error for _ in range(120)]
    # the first cycles differ because a pulse shortens itself, which the continuous loop ignores
    for k in range(5, 120):
        assert errors[k] == pytest.approx(second_order_error(100e-12, k * 4e-9), abs=6e-12)
    assert min(errors) == pytest.approx(-23e-12, abs=2e-12)


def test_lagging_feedback_pumps_up_and_leading_pumps_down():
    lagging = Plant(nominal(), phase_error=100e-12)
    cycle = lagging.step(ACQUIRE)
    assert cycle.late and not cycle.early
    assert cycle.phase_error > 0 and lagging.vctrl > 0.35
    leading = Plant(nominal(), phase_error=-100e-12)
    cycle = leading.step(ACQUIRE)
    assert cycle.early and not cycle.late
    assert cycle.phase_error == pytest.approx(-100e-12, abs=1e-15)
    assert leading.vctrl < 0.35


def test_window_rule_uses_tau_w():
    for error, flagged in ((60e-12, False), (80e-12, True), (-60e-12, False), (-80e-12, True)):
        cycle = Plant(nominal(), phase_error=error).step(ACQUIRE)
        assert (cycle.early or cycle.late) == flagged


def test_pump_sign_decides_stability():
    good = Plant(nominal(), phase_error=100e-12)
    errors = [good.step(ACQUIRE).phase_error for _ in range(300)]
    assert abs(errors[-1]) < 1e-12
    swapped = nominal()
    swapped.ip_up = [(v, -i) for v, i in swapped.ip_up]
    swapped.ip_dn = [(v, -i) for v, i in swapped.ip_dn]
    bad = Plant(swapped, phase_error=100e-12)
    errors = [bad.step(ACQUIRE).phase_error for _ in range(300)]
    assert max(abs(e) for e in errors[50:]) > 0.5e-9


def test_preset_holds_vctrl_and_feedback_counts_the_band():
    plant = Plant(nominal(), vctrl=0.2, phase_error=1e-9)
    counts = sum(len(plant.step(Controls(band=10, preset=True)).fb_times) for _ in range(32))
    assert plant.vctrl == 0.35
    assert counts == 32
    slower = Plant(nominal(), phase_error=1e-9)
    counts = sum(len(slower.step(Controls(band=12, preset=True)).fb_times) for _ in range(32))
    # edges at 1 ns plus k times 4.33 ns in 128 ns
    assert counts == 30


def test_mult_switch_moves_no_charge():
    plant = Plant(nominal(), vctrl=0.4)
    plant.vx = 0.38
    before = plant.vx
    plant.step(Controls(band=10, pump_on=False, preset=False, mult=True))
    # with C1 = n Ca, VX has barely moved through R1 in one period
    assert plant.vx == pytest.approx(before, abs=0.02e-3 * 20)
    assert plant.vx > before


def test_leak_moves_the_static_phase():
    params = nominal()
    params.leak = 720e-9        # 1 % of Ip: 40 ps of static pump time
    plant = Plant(params, phase_error=0.0)
    narrow = Controls(band=10, pump_on=True, preset=False, mult=True, ncode=12)
    errors = [plant.step(narrow).phase_error for _ in range(3000)]
    assert errors[-1] == pytest.approx(-40e-12, abs=2e-12)


def test_comparator_decides_on_the_nearest_code():
    plant = Plant(nominal())
    assert plant.comparator(11, True, False) is True
    assert plant.comparator(12, True, False) is False
    assert plant.comparator(11, True, True) is False
    assert plant.comparator(12, True, True) is True


# CONTROLLER

def test_calibration_finds_the_code():
    params = nominal()
    controller = Controller(Plant(params), band_override=10)
    for _ in range(25):
        controller.step()
    assert controller.cal_done and controller.controls.ncode == 12
    params = nominal()
    params.n_of_code = [1.1 * n for n in params.n_of_code]
    controller = Controller(Plant(params), band_override=10)
    for _ in range(25):
        controller.step()
    assert controller.controls.ncode == 10


def test_calibration_offset_cancels_to_a_code():
    params = nominal()
    params.comparator_offset = 0.012
    controller = Controller(Plant(params), band_override=10)
    for _ in range(25):
        controller.step()
    assert abs(controller.controls.ncode - 12) <= 1


def test_calibration_fail_at_the_end_of_the_range():
    params = nominal()
    params.n_of_code = [0.5 * n for n in params.n_of_code]
    controller = Controller(Plant(params), band_override=10)
    for _ in range(25):
        controller.step()
    assert controller.cal_fail and controller.controls.ncode == 31


def test_band_search_ends_on_the_nearest_band():
    params = nominal()
    plant = Plant(params)
    controller = Controller(plant)
    while controller.state == "search":
        controller.step()
    assert controller.controls.band == 10
    faster = nominal()
    faster.bands = {band: [(v, 1.04 * f) for v, f in points] for band, points in faster.bands.items()}
    controller = Controller(Plant(faster))
    while controller.state == "search":
        controller.step()
    assert controller.controls.band == 11


def test_lock_at_a_known_count():
    # calibration takes 20 decisions, so acquisition starts at cycle 21 and 16 in-window cycles
    # later LOCK and MULT rise
    controller = Controller(Plant(nominal(), phase_error=0.0), band_override=10)
    for _ in range(60):
        controller.step()
    record = controller.record
    assert record.lock.index(True) == 37
    assert record.mult.index(True) == 37


def test_lock_drops_after_the_hold_on_four_flagged_cycles():
    controller = Controller(Plant(nominal(), phase_error=0.0), band_override=10, track=False)
    for _ in range(40):
        controller.step()
    assert controller.lock
    # a 250 ps phase hit inside the hold keeps LOCK
    controller.plant.fb_phase -= 250e-12 * 250e6
    for _ in range(40):
        controller.step()
    assert controller.lock and controller.lock_losses == 0
    for _ in range(300):
        controller.step()
    # after the hold, four cycles out of the window drop LOCK and MULT; the cycle of the hit
    # itself ends the pulse of an FB edge that had just led REF
    controller.plant.fb_phase -= 1.5e-9 * 250e6
    for _ in range(4):
        controller.step()
    assert controller.lock
    controller.step()
    assert controller.lock_losses == 1 and not controller.controls.mult


def test_cold_start_of_the_plan():
    settled, controller = cold_start(nominal(), cycles=1500)
    assert controller.controls.band == 10 and controller.controls.ncode == 12
    assert settled == pytest.approx(1.03e-6, abs=0.1e-6)


def test_settle_time_picks_the_last_entry():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert settle_time(times, [1.0, 0.0, 1.0, 0.0, 0.0], [True] * 5, 10.0) == 3.0
    assert settle_time(times, [0.0] * 5, [False, False, True, True, True], 10.0) == 2.0
    assert settle_time(times, [0.0, 0.0, 0.0, 0.0, 1.0], [True] * 5, 10.0) is None
    with pytest.raises(ValueError):
        settle_time(times, [0.0], [True], 10.0)


# TEMPERATURE RAMP

def scaled(params, factor):
    copy = nominal()
    copy.bands = {band: [(v, factor * f) for v, f in points] for band, points in params.bands.items()}
    return type(copy)(**{name: getattr(copy, name) for name in copy.__dataclass_fields__})


def test_ramp_follows_the_band_limits():
    cold = nominal()
    hot = scaled(cold, 0.97)
    # band 10 holds 4 GHz at 0.35 V cold and at 0.35 + (4/0.97 - 4)/3 V hot
    result = temperature_ramp(nominal(), cold, hot, start="cold", ramp_time=40e-6, warm_up=600)
    assert result.band == 10 and result.locked_at_start
    assert result.vctrl_min == pytest.approx(0.35, abs=3e-3)
    assert result.vctrl_max == pytest.approx(0.35 + (4 / 0.97 - 4) / 3, abs=3e-3)
    assert result.lock_losses == 0 and result.band_changes == 0


def test_ramp_from_the_hot_end_reaches_the_same_limits():
    cold = nominal()
    hot = scaled(cold, 0.97)
    result = temperature_ramp(nominal(), cold, hot, start="hot", ramp_time=40e-6, warm_up=600)
    # hot, band 9 is 0.9 % fast at 0.35 V and band 10 3 % slow
    assert result.band == 9
    assert result.vctrl_min == pytest.approx(cold.lock_vctrl(9, 4e9), abs=3e-3)
    assert result.vctrl_max == pytest.approx(hot.lock_vctrl(9, 4e9), abs=3e-3)


# MODEL AGAINST A RUN

def test_step_response_starts_at_the_step_and_settles():
    errors = phase_step_response(nominal(), 10, 25e-12, 200, mult=True)
    assert errors[0] == pytest.approx(25e-12, abs=3e-12)
    assert abs(errors[-1]) < 0.5e-12
    falling = phase_step_response(nominal(), 10, -25e-12, 200, mult=True)
    assert falling[0] == pytest.approx(-25e-12, abs=3e-12)


def test_step_response_with_the_lock_rule_raises_mult():
    # 1 ns is outside the window, so MULT stays low until the error has been inside for 16 cycles
    errors = phase_step_response(nominal(), 10, 1e-9, 400, lock_rule=True)
    assert max(errors[:5]) > 0.5e-9
    # the narrow loop's slow tail, about 1 us, is left after the switch
    assert 0 < abs(errors[-1]) < 10e-12
    held = phase_step_response(nominal(), 10, 1e-9, 400, mult=False)
    assert abs(held[-1]) < 0.1e-12


def test_model_error_known_answer_in_both_orders():
    model = [10e-12, 5e-12, 0.0]
    measured = [10e-12, 4e-12, 2e-12]
    assert model_error(model, measured, 10e-12) == pytest.approx(0.2)
    assert model_error(measured, model, -10e-12) == pytest.approx(0.2)
    assert model_error(model, model, 10e-12) == 0.0


def test_model_error_refuses_bad_input():
    with pytest.raises(ValueError):
        model_error([1.0], [1.0, 2.0], 1.0)
    with pytest.raises(ValueError):
        model_error([], [], 1.0)
    with pytest.raises(ValueError):
        model_error([1.0], [float("nan")], 1.0)
    with pytest.raises(ValueError):
        model_error([1.0], [1.0], 0.0)


@pytest.mark.parametrize("pulse, up, down, offset", [
    (20e-12, 79.2e-6, 72e-6, -2e-12),      # up 10 % strong: DN alone for 2 ps, FB leads
    (20e-12, 72e-6, 79.2e-6, 2e-12),       # down 10 % strong: UP alone for 2 ps, FB lags
    (47e-12, 86.4e-6, 72e-6, -9.4e-12),
    (20e-12, 72e-6, 72e-6, 0.0),
    (0.0, 79.2e-6, 72e-6, 0.0),
])
def test_reset_pulse_with_unequal_currents_offsets_the_lock(pulse, up, down, offset):
    # the lone pump's time balances the excess charge of the reset pulse: pulse (Iup - Idn) / Ip
    params = nominal()
    params.reset_pulse = pulse
    params.ip_up = [(0.0, up), (0.7, up)]
    params.ip_dn = [(0.0, down), (0.7, down)]
    plant = Plant(params, phase_error=0.0)
    narrow = Controls(band=10, pump_on=True, preset=False, mult=True, ncode=12)
    errors = [plant.step(narrow).phase_error for _ in range(3000)]
    assert plant.time == pytest.approx(3000 * 4e-9)
    assert errors[-1] == pytest.approx(offset, abs=0.3e-12)
    assert max(errors[-50:]) - min(errors[-50:]) < 0.1e-12
