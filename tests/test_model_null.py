import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.params import load, nominal  # noqa: E402
from model.timedomain import FRAME_CYCLES, Controller, Controls, Cycle, Plant, null_settling  # noqa: E402

LOCKED_AT = 37                  # cycle at which LOCK rises on the plan's loop in band 10
NARROW = Controls(band=10, pump_on=True, preset=False, mult=True, ncode=12)


def static_error(params, controls, cycles=3000):
    plant = Plant(params, phase_error=0.0)
    errors = [plant.step(controls).phase_error for _ in range(cycles)]
    return errors[-1]


def run(params, cycles, **options):
    controller = Controller(Plant(params, phase_error=0.0), band_override=10, **options)
    for _ in range(cycles):
        controller.step()
    return controller


def code_changes(record):
    return [(k, code) for k, (before, code) in enumerate(zip(record.lcode, record.lcode[1:]), 1) if code != before]


# PLANT

@pytest.mark.parametrize("error, early0, late0", [
    (100e-12, False, True), (-100e-12, True, False), (5e-12, False, True), (-5e-12, True, False)])
def test_sign_of_the_first_edge(error, early0, late0):
    cycle = Plant(nominal(), phase_error=error).step(Controls(band=10, pump_on=True, preset=False))
    assert (cycle.early0, cycle.late0) == (early0, late0)
    # inside the window only the zero-threshold sign is set
    if abs(error) < 50e-12:
        assert not (cycle.early or cycle.late)


def test_narrow_leak_by_code_and_no_dac_in_acquisition():
    params = nominal()
    params.leak_narrow = [0.0] * 12 + [-0.72e-6] + [0.0] * 19
    # 1 % of Ip out of VX: 40 ps of lone UP a period, FB late
    assert static_error(params, NARROW) == pytest.approx(40e-12, abs=2e-12)
    assert static_error(params, Controls(band=10, pump_on=True, preset=False, mult=True, ncode=11)) == pytest.approx(0.0, abs=0.5e-12)
    acquisition = Controls(band=10, pump_on=True, preset=False, mult=False, ncode=12, lcode=5)
    assert static_error(params, acquisition) == pytest.approx(0.0, abs=0.5e-12)
    params.leak = 0.36e-6
    assert static_error(params, acquisition) == pytest.approx(-20e-12, abs=2e-12)


def test_dac_cancels_the_narrow_leak():
    params = nominal()
    params.leak_narrow = [-0.3e-6] * 32
    assert static_error(params, Controls(band=10, pump_on=True, preset=False, mult=True, ncode=12, lcode=3)) \
        == pytest.approx(0.0, abs=0.5e-12)
    params.dac = [0.2e-6 * code for code in range(-15, 16)]
    # a DAC table of twice the step overshoots by the same current the other way
    assert static_error(params, Controls(band=10, pump_on=True, preset=False, mult=True, ncode=12, lcode=3)) \
        == pytest.approx(-16.7e-12, abs=1e-12)


# SERVO

@pytest.mark.parametrize("leak, sign", [(-0.35e-6, 1), (0.35e-6, -1)])
def test_servo_cancels_a_leak_in_four_frames(leak, sign):
    # 0.35 uA is 3.5 steps: the code walks to 4 one frame at a time, then toggles between 3 and 4
    params = nominal()
    params.leak_narrow = [leak] * 32
    controller = run(params, LOCKED_AT + 7 * FRAME_CYCLES + 10)
    record = controller.record
    assert record.lock.index(True) == LOCKED_AT
    expected = [(LOCKED_AT + k * FRAME_CYCLES, sign * code) for k, code in enumerate([1, 2, 3, 4, 3, 4, 3], 1)]
    assert code_changes(record) == expected
    before = record.phase_error[LOCKED_AT + FRAME_CYCLES - 1]
    assert before == pytest.approx(sign * 19.4e-12, abs=1e-12)
    after = [abs(record.phase_error[k - 1]) for k, _ in expected[3:]]
    assert max(after) == pytest.approx(2.8e-12, abs=0.3e-12)
    assert controller.lock_losses == 0 and not controller.cal_fail


def signs(late, early, neither=0):
    cycle = {"fb_times": [], "early": False, "late": False, "phase_error": 0.0, "vctrl": 0.35}
    return ([Cycle(**cycle, late0=True) for _ in range(late)] + [Cycle(**cycle, early0=True) for _ in range(early)]
            + [Cycle(**cycle) for _ in range(neither)])


@pytest.mark.parametrize("late, early, neither, step", [
    (576, 448, 0, 0), (577, 447, 0, 1), (448, 576, 0, 0), (447, 577, 0, -1),
    (129, 0, 895, 1), (0, 129, 895, -1), (128, 0, 896, 0)])
def test_frame_steps_beyond_an_eighth(late, early, neither, step):
    controller = Controller(Plant(nominal()), band_override=10)
    controller.controls.lcode = 5
    frame = signs(late, early, neither)
    for cycle in frame[:-1]:
        controller._null(cycle)
    assert controller.controls.lcode == 5 and controller.frame_cycles == FRAME_CYCLES - 1
    controller._null(frame[-1])
    assert controller.controls.lcode == 5 + step
    assert controller.frame_cycles == controller.frame_late == controller.frame_early == 0


def test_count_pauses_while_lock_is_low():
    params = nominal()
    params.leak_narrow = [-0.35e-6] * 32
    controller = run(params, LOCKED_AT + FRAME_CYCLES + 600, track=False)
    assert controller.controls.lcode == 1 and controller.frame_cycles == 600
    controller.plant.fb_phase -= 1.5e-9 * 250e6
    unlocked = 0
    while not (unlocked and controller.lock):
        counted = controller.frame_cycles
        was_locked = controller.lock
        controller.step()
        if not was_locked:
            unlocked += 1
            assert controller.frame_cycles == counted
    assert controller.lock_losses == 1 and unlocked >= 16
    assert controller.controls.lcode == 1
    # the frame goes on from where it paused: a restart would add the 600 cycles before the loss
    while controller.controls.lcode == 1:
        controller.step()
    assert sum(controller.record.lock[LOCKED_AT + FRAME_CYCLES:]) == FRAME_CYCLES
    assert controller.controls.lcode == 2


@pytest.mark.parametrize("leak, end", [(-0.5e-6, 15), (0.5e-6, -15)])
def test_end_code_still_pointing_outward_fails_the_calibration(leak, end):
    # a DAC of 20 nA steps reaches 0.3 uA at its end, short of the 0.5 uA leak
    params = nominal()
    params.leak_narrow = [leak] * 32
    params.dac = [20e-9 * code for code in range(-15, 16)]
    controller = run(params, LOCKED_AT + 15 * FRAME_CYCLES + 10)
    assert controller.controls.lcode == end and not controller.cal_fail
    for _ in range(FRAME_CYCLES - 11):
        controller.step()
    assert not controller.cal_fail
    controller.step()
    assert controller.cal_fail and controller.controls.lcode == end
    for _ in range(FRAME_CYCLES):
        controller.step()
    assert controller.cal_fail and controller.controls.lcode == end and controller.lock


def test_servo_off_keeps_code_zero():
    params = nominal()
    params.leak_narrow = [-0.35e-6] * 32
    controller = run(params, LOCKED_AT + 2 * FRAME_CYCLES + 10, servo=False)
    assert set(controller.record.lcode) == {0}
    assert controller.record.phase_error[-1] == pytest.approx(19.4e-12, abs=1e-12)


# SETTLING OF THE NULL

@pytest.mark.parametrize("leak, codes, after", [
    (-0.37e-6, (3, 4), 3.9e-12),        # code 3 leaves 70 nA out of VX: FB late
    (-0.33e-6, (3, 4), -3.9e-12),       # code 4 leaves 70 nA into VX: FB early
    (0.37e-6, (-4, -3), -3.9e-12),
    (-0.74e-6, (7, 8), -3.3e-12),        # twice the first leak: code 8 leaves 60 nA into VX
])
def test_null_settles_between_two_codes_and_reports_the_worse(leak, codes, after):
    params = nominal()
    params.leak_narrow = [leak] * 32
    result = null_settling(params)
    assert result.settled and not result.cal_fail and result.codes == codes
    assert result.before == pytest.approx(-leak / 72e-6 * 4e-9, rel=0.03)
    assert result.after == pytest.approx(after, abs=0.3e-12)


def test_null_at_an_end_code():
    params = nominal()
    params.leak_narrow = [-0.5e-6] * 32
    params.dac = [20e-9 * code for code in range(-15, 16)]
    result = null_settling(params)
    assert result.cal_fail and result.codes == (15,)
    # 0.2 uA left out of VX
    assert result.after == pytest.approx(11.1e-12, abs=0.5e-12)


def test_null_looks_past_a_wrong_first_step():
    # A seeded part at the slow corner: MULT low leaks 0.44 uA into VX, MULT high at its code
    # 0.15 uA out, so the first frame after LOCK still drifts early and steps to -1 before the
    # code climbs to 1 and 2.
    params = load(Path(__file__).resolve().parent / "cases" / "model_params_seed1_ss.json")
    result = null_settling(params)
    assert result.settled and result.codes == (1, 2) and result.frames == 6
    assert result.before == pytest.approx(11.3e-12, abs=0.5e-12)
    assert abs(result.after) < 5e-12


def test_null_over_three_codes():
    # A seeded part at the fast corner whose code 5 leaves under a tenth of a step: each frame at
    # code 5 still drifts from the code before, so the code runs 4, 5, 6, 5 over and over.
    params = load(Path(__file__).resolve().parent / "cases" / "model_params_seed1_ff.json")
    result = null_settling(params)
    assert result.settled and result.codes == (4, 5, 6)
    assert result.after == pytest.approx(-4.97e-12, abs=0.2e-12)
    assert result.before == pytest.approx(22.9e-12, abs=0.5e-12)
