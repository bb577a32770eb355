import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.params import LCODE_LIMIT, nominal  # noqa: E402
from model.timedomain import (DROP_CYCLES, FRAME_CYCLES, HOLD_CYCLES, LOCK_CYCLES, PURSUIT_CYCLES,  # noqa: E402
                              Controller, Cycle, Plant)

LATE = (True, False)            # the servo's running count leans late and LCODE can rise
EARLY = (False, True)
NEITHER = (False, False)
SIDES = {"late": 1, "early": -1}


def cycle(kind):
    """A reference cycle inside the window, or out of it on one side, with its zero-threshold sign."""
    early = kind == "early"
    return Cycle(fb_times=[], early=early, late=kind == "late", phase_error=0.0, vctrl=0.35,
                 early0=early, late0=not early)


class Detector:
    """The controller's lock detector alone, fed cycles and the servo's state by hand."""

    def __init__(self):
        self.controller = Controller(Plant(nominal()), band_override=10, track=False)
        self.controller.state = "acquire"

    @property
    def lock(self):
        return self.controller.lock

    def feed(self, kinds, correcting=NEITHER, steps=None):
        """Feed cycles; returns the count fed when LOCK fell, or None if it held."""
        steps = steps or {}
        for count, kind in enumerate(kinds, 1):
            was_locked = self.controller.lock
            self.controller._sequence(cycle(kind), correcting if was_locked else NEITHER, steps.get(count))
            if was_locked and not self.controller.lock:
                return count
        return None

    def lock_after_hold(self, kind="inside"):
        """Raise LOCK, then run out the hold on cycles of one kind, which it ignores up to the 256th."""
        assert self.feed(["inside"] * LOCK_CYCLES) is None and self.lock
        assert self.feed([kind] * (HOLD_CYCLES - 1), correcting=NEITHER) is None and self.lock


def armed(side):
    """A detector whose last lock fell on the side the servo was correcting, locked again past its hold."""
    detector = Detector()
    detector.lock_after_hold()
    correcting = LATE if side == "late" else EARLY
    assert detector.feed([side] * DROP_CYCLES, correcting) == DROP_CYCLES
    detector.lock_after_hold(side)
    return detector


# PRESENT RULE

@pytest.mark.parametrize("side, correcting", [("late", LATE), ("early", EARLY), ("late", EARLY), ("early", LATE)])
def test_first_lock_drops_on_four_cycles_whatever_the_servo_corrects(side, correcting):
    detector = Detector()
    detector.lock_after_hold()
    assert detector.feed(["inside", side, side, side, "inside"] + [side] * 5, correcting) == 5 + DROP_CYCLES
    assert not detector.controller.controls.mult


# PURSUIT

@pytest.mark.parametrize("side", ["late", "early"])
def test_armed_lock_holds_its_side_for_the_pursuit_and_no_longer(side):
    detector = armed(side)
    correcting = LATE if side == "late" else EARLY
    assert detector.feed([side] * PURSUIT_CYCLES, correcting) is None and detector.lock
    assert detector.controller.excused == PURSUIT_CYCLES
    assert detector.feed([side] * DROP_CYCLES, correcting) == DROP_CYCLES


@pytest.mark.parametrize("side, other", [("late", "early"), ("early", "late")])
def test_other_side_drops_through_excused_cycles(side, other):
    correcting = LATE if side == "late" else EARLY
    # alternating sides, as a phase that wraps gives: the excused cycles do not break the run
    detector = armed(side)
    assert detector.feed([side, other] * 8, correcting) == 2 * DROP_CYCLES
    detector = armed(side)
    assert detector.feed([other, side] * 8, correcting) == 2 * DROP_CYCLES - 1
    # an in-window cycle between them does
    detector = armed(side)
    assert detector.feed([other, side, other, "inside", other, other, side, other] + [other] * 4, correcting) == 9


@pytest.mark.parametrize("side", ["late", "early"])
def test_side_the_servo_cannot_step_drops(side):
    # at an end code, with CAL_FAIL, or with the count leaning the other way the servo corrects neither side
    for correcting in (NEITHER, EARLY if side == "late" else LATE):
        detector = armed(side)
        assert detector.feed([side] * 10, correcting) == DROP_CYCLES


@pytest.mark.parametrize("side, step", [("late", 0), ("late", -1), ("early", 0), ("early", 1)])
def test_frame_end_without_a_step_that_way_ends_the_pursuit(side, step):
    correcting = LATE if side == "late" else EARLY
    detector = armed(side)
    assert detector.feed([side] * 100, correcting, steps={50: SIDES[side]}) is None
    assert detector.feed([side] * 100, correcting, steps={50: step}) == 50 + DROP_CYCLES


@pytest.mark.parametrize("side", ["late", "early"])
def test_pursuit_ends_once_the_phase_is_inside(side):
    correcting = LATE if side == "late" else EARLY
    detector = armed(side)
    # before any excused cycle the phase may still be on its way out, so an in-window run does not end it
    assert detector.feed(["inside"] * 40 + [side] * 40, correcting) is None
    assert detector.feed(["inside"] * (LOCK_CYCLES - 1) + [side] * 40, correcting) is None
    assert detector.feed(["inside"] * LOCK_CYCLES + [side] * 40, correcting) == LOCK_CYCLES + DROP_CYCLES


@pytest.mark.parametrize("side, other", [("late", "early"), ("early", "late")])
def test_loss_on_the_side_the_servo_is_not_correcting_does_not_arm(side, other):
    detector = Detector()
    detector.lock_after_hold()
    assert detector.feed([side] * DROP_CYCLES, LATE if other == "late" else EARLY) == DROP_CYCLES
    detector.lock_after_hold()
    assert detector.feed([side] * 10, LATE if side == "late" else EARLY) == DROP_CYCLES


def test_arming_is_spent_by_one_lock():
    detector = armed("late")
    assert detector.feed(["late", "early"] * 8, LATE) == 2 * DROP_CYCLES
    detector.lock_after_hold()
    assert detector.feed(["late"] * 10, LATE) == DROP_CYCLES


# SERVO SIDE

@pytest.mark.parametrize("late, early, lcode, fail, kind, expected", [
    (5, 3, 0, False, "late", LATE),
    (3, 5, 0, False, "early", EARLY),
    (3, 4, 0, False, "late", NEITHER),          # this cycle's vote brings the count to zero
    (4, 3, 0, False, "early", NEITHER),
    (4, 4, 0, False, "late", LATE),
    (4, 4, 0, False, "early", EARLY),
    (9, 0, LCODE_LIMIT, False, "late", NEITHER),
    (9, 0, LCODE_LIMIT - 1, False, "late", LATE),
    (0, 9, -LCODE_LIMIT, False, "early", NEITHER),
    (9, 0, 0, True, "late", NEITHER),
    (0, 9, 0, True, "early", NEITHER),
])
def test_servo_side_reads_the_running_count(late, early, lcode, fail, kind, expected):
    controller = Controller(Plant(nominal()), band_override=10)
    controller.frame_late, controller.frame_early = late, early
    controller.controls.lcode = lcode
    controller.null_fail = fail
    assert controller.correcting(cycle(kind)) == expected


def test_servo_off_corrects_neither_side():
    controller = Controller(Plant(nominal()), band_override=10, servo=False)
    controller.frame_late = 9
    assert controller.correcting(cycle("late")) == NEITHER


# CLOSED LOOP

def run_to(controller, cycles, scale=None, at=None, value=None):
    for k in range(cycles):
        if at is not None and k == at:
            scale[0] = value
        controller.step()


def offset_part(leak):
    """The plan's loop with a 55 ps window and a narrow-mode leak of 1.35 uA, about 75 ps of static offset."""
    params = nominal()
    params.tau_w = 55e-12
    params.leak_narrow = [leak] * 32
    return params


def code_changes(record):
    return [(k, code) for k, (before, code) in enumerate(zip(record.lcode, record.lcode[1:]), 1) if code != before]


@pytest.mark.parametrize("leak, sign", [(-1.35e-6, 1), (1.35e-6, -1)])
def test_static_offset_past_the_window_holds_lock_while_the_servo_steps(leak, sign):
    controller = Controller(Plant(offset_part(leak), phase_error=0.0), band_override=10, track=False)
    run_to(controller, 12 * FRAME_CYCLES)
    record = controller.record
    # LOCK at 37, lost once as the narrow-mode offset builds, back at 340 and held since
    assert controller.lock_losses == 1
    assert record.lock.index(True) == 37 and record.lock[322:340] == [False] * 18 and all(record.lock[340:])
    # the frame that began with the first lock ends 739 cycles into the second
    assert code_changes(record) == [(1079 + k * FRAME_CYCLES, sign * (k + 1)) for k in range(11)]
    errors = [record.phase_error[1079 + k * FRAME_CYCLES - 1] * 1e12 for k in range(5)]
    assert errors == pytest.approx([sign * 71.7, sign * 69.5, sign * 64.0, sign * 58.4, sign * 52.8], abs=0.3)
    # the out-of-window cycles until code 4 brought the phase inside
    assert controller.excused == 3713
    assert not controller.cal_fail


def test_same_offset_without_the_servo_keeps_losing_lock():
    controller = Controller(Plant(offset_part(-1.35e-6), phase_error=0.0), band_override=10, track=False, servo=False)
    run_to(controller, 3 * FRAME_CYCLES)
    assert controller.lock_losses >= 8 and controller.excused == 0


def test_end_code_drops_lock():
    # a DAC of 20 nA steps reaches 0.3 uA at its end, far short of the leak
    params = offset_part(-1.35e-6)
    params.dac = [20e-9 * code for code in range(-15, 16)]
    controller = Controller(Plant(params, phase_error=0.0), band_override=10, track=False)
    run_to(controller, 15 * FRAME_CYCLES + 500)
    record = controller.record
    # the first pursuit runs out of cycles at code 8 (8,192 after the hold of the lock at 339),
    # and the loss arms the next lock, which takes the code to 15
    losses = [k for k in range(1, len(record.lock)) if record.lock[k - 1] and not record.lock[k]]
    assert losses[:2] == [322, 339 + HOLD_CYCLES + PURSUIT_CYCLES + DROP_CYCLES]
    assert record.lcode[losses[1]] == 8
    reached = record.lcode.index(LCODE_LIMIT)
    assert reached == 15438 and all(record.lock[8815:reached])
    # the servo can step no higher, so four cycles past the window drop LOCK
    assert record.lock[reached:reached + 4] == [True] * 4 and not any(record.lock[reached + 4:reached + 10])
    run_to(controller, 2 * FRAME_CYCLES)
    assert controller.cal_fail and controller.lock_losses >= 5 and controller.controls.lcode == LCODE_LIMIT


def frequency_run(value):
    scale = [1.0]
    params = offset_part(-1.35e-6)
    controller = Controller(Plant(params, phase_error=0.0, temperature_scale=lambda moment: scale[0]),
                            band_override=10, track=False)
    run_to(controller, 2000)
    assert controller.lock and controller.lock_losses == 1
    scale[0] = value
    for k in range(1, PURSUIT_CYCLES):
        controller.step()
        if not controller.lock:
            return k, controller
    return None, controller


def test_frequency_error_on_the_other_side_drops_at_once():
    # the ring 50 % fast: FB early while the servo corrects a late offset
    lost, controller = frequency_run(1.5)
    assert lost == DROP_CYCLES + 1


def test_frequency_error_on_the_pursued_side_is_held_no_longer_than_the_pursuit():
    # the ring at 30 % of its speed: FB late on the side the servo is correcting, so the loss is
    # masked until the pursuit's cycles run out, 8,192 after the hold of the lock at 339
    lost, controller = frequency_run(0.3)
    assert 2000 + lost == 339 + HOLD_CYCLES + PURSUIT_CYCLES + DROP_CYCLES
    assert controller.controls.lcode == 8


# AGAINST THE RTL

ROOT = Path(__file__).resolve().parent.parent
SYNCHRONISER = 2                # REF edges from a lockwin level to the detector's decision
INSIDE = (0, 0, 0, 1)           # early, late, early0, late0
OUT_LATE = (0, 1, 0, 1)
OUT_EARLY = (1, 0, 1, 0)


def rule_stimulus(side, seed):
    """Locks lost on one side, pursuits to the cap and to the end code, then a random tail of mixed runs."""
    out_side = OUT_LATE if side == "late" else OUT_EARLY
    cycles = [INSIDE] * 20 + [out_side] * 300
    for _ in range(3):
        cycles += [INSIDE] * 20 + [out_side] * 9000
    for _ in range(6):
        cycles += [INSIDE] * 20 + [out_side] * 300
    generator = random.Random(seed)
    while len(cycles) < 40000:
        run = generator.choice([INSIDE, OUT_LATE, OUT_EARLY, None])
        for _ in range(generator.randint(1, 400)):
            cycles.append(run or tuple(int(generator.random() < 0.3) for _ in range(4)))
    return cycles


def model_rule(cycles):
    """LOCK, LCODE and the servo's failure after each cycle, from the controller's detector and servo."""
    controller = Controller(Plant(nominal()), band_override=10, track=False)
    controller.state = "acquire"
    rows = []
    for early, late, early0, late0 in cycles:
        locked = controller.lock
        seen = Cycle(fb_times=[], early=bool(early), late=bool(late), phase_error=0.0, vctrl=0.35,
                     early0=bool(early0), late0=bool(late0))
        correcting = controller.correcting(seen) if locked else NEITHER
        step = controller._null(seen) if locked else None
        controller._sequence(seen, correcting, step)
        rows.append((int(controller.lock), controller.controls.lcode, int(controller.null_fail)))
    return rows, controller


def rtl_rule(cycles, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    binary = folder / "rule.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests" / "cases" / "lock_rule_tb.sv"),
                    str(ROOT / "rtl" / "lockdet.sv"), str(ROOT / "rtl" / "nullservo.sv")], check=True)
    (folder / "stimulus.txt").write_text("".join(f"{e}{l}{e0}{l0}\n" for e, l, e0, l0 in cycles))
    done = subprocess.run(["vvp", "-n", str(binary), f"+cycles={len(cycles)}"], cwd=folder, capture_output=True,
                          text=True, check=True)
    rows = []
    for line in done.stdout.splitlines():
        if line.startswith("CYCLE "):
            _, _, lock, sign, magnitude, fail = line.split()
            rows.append((int(lock), -int(magnitude) if sign == "1" else int(magnitude), int(fail)))
    if len(rows) != len(cycles):
        raise RuntimeError(f"the RTL gave {len(rows)} cycles of {len(cycles)}")
    return rows


@pytest.mark.parametrize("side, seed", [("late", 1), ("early", 2)])
def test_model_follows_the_rtl_cycle_for_cycle(side, seed, tmp_path):
    cycles = rule_stimulus(side, seed)
    rtl = rtl_rule(cycles, tmp_path)
    # the RTL's synchronisers start at zero, which reads as two in-window cycles
    model, controller = model_rule([INSIDE[:2] + (0, 0)] * SYNCHRONISER + cycles)
    model = model[:len(cycles)]
    differ = [(k, ours, theirs) for k, (ours, theirs) in enumerate(zip(model, rtl)) if ours != theirs]
    assert differ == []
    # the run reached what it is meant to compare: pursuits, the end code and the servo's failure
    end = LCODE_LIMIT if side == "late" else -LCODE_LIMIT
    assert controller.excused > PURSUIT_CYCLES and end in [code for _, code, _ in rtl]
    assert rtl[-1][2] == 1 and controller.lock_losses >= 10
