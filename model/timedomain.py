import math
from dataclasses import dataclass, field

from model.params import BAND_CODES, LCODE_LIMIT, NCODES

COMPARATOR_LEVEL = 0.275        # V, mid of the ramp's 0.2 to 0.35 V range
LONGEST_STEP = 0.5              # of T, with the pump idle
PUMPED_STEP = 1 / 16            # of T, with a pump current flowing, so Ip(VCTRL) follows VCTRL
EDGE_ITERATIONS = 4


@dataclass
class Controls:
    band: int = 16
    pump_on: bool = False
    preset: bool = True
    mult: bool = False
    ncode: int = 12
    calsel: bool = False
    divide: int = 16
    lcode: int = 0


@dataclass
class Cycle:
    fb_times: list
    early: bool
    late: bool
    phase_error: float
    vctrl: float
    early0: bool = False
    late0: bool = False


# PLANT

class Plant:
    """Detector, pump, filter, multiplier, ring and divider between reference edges.

    temperature_scale is None, a number or a function of time (s) that multiplies the ring
    frequency; tuning, when given, is a function (band, vctrl, time) -> Hz that replaces the
    tables of params, which the temperature ramp uses.
    """

    def __init__(self, params, divide=16, phase_error=0.0, vctrl=None, temperature_scale=None, tuning=None):
        self.params = params
        self.divide = divide
        self.time = 0.0                         # of the next REF edge
        self.vctrl = params.vmid if vctrl is None else float(vctrl)
        self.vx = self.vctrl
        self.up = False
        self.down = False
        self.since = None                       # first edge of the detector's current pulse
        self.last_fb = None
        self.band = 16
        self._scale = temperature_scale
        self._tuning = tuning
        if not abs(phase_error) < params.period / 2:
            raise ValueError("the starting phase error must lie within half a reference period")
        self.fb_phase = 0.0
        self._start_error = phase_error             # turned into a phase at the first step's band
        if phase_error < 0:
            self.last_fb = phase_error
            self.down = True
            self.since = phase_error

    # RING

    def ring_frequency(self, band, vctrl, moment):
        if self._tuning is not None:
            value = self._tuning(band, vctrl, moment)
        else:
            value = self.params.frequency_at(band, vctrl)
        if self._scale is not None:
            value *= self._scale(moment) if callable(self._scale) else self._scale
        return max(value, 1.0)

    # FILTER

    def _c1(self, controls):
        return self.params.n_at(controls.ncode) * self.params.ca if controls.mult else self.params.ca

    def _advance(self, controls, current, span):
        """Filter state after span with a constant pump current, and the mean VCTRL over it."""
        p = self.params
        c1, c2 = self._c1(controls), p.c2
        r1 = p.resistance(controls.mult)
        leak = p.leak_at(controls.mult, controls.calsel, controls.ncode, controls.lcode)
        vc, vx = self.vctrl, self.vx
        if controls.preset:
            # The preset switch holds VCTRL. VX settles through R1, unless the calibration
            # switch has freed it.
            if controls.calsel:
                return p.vmid, vx + leak * span / c1, p.vmid
            final = p.vmid + leak * r1
            tau = r1 * c1
            return p.vmid, final + (vx - final) * math.exp(-span / tau), p.vmid
        if controls.calsel:
            step = current * span / c2
            return vc + step, vx + leak * span / c1, vc + step / 2
        total = c1 + c2
        charge = c2 * vc + c1 * vx
        tau = r1 * c1 * c2 / total
        difference = vc - vx
        settled = tau * (current / c2 - leak / c1)
        decay = math.exp(-span / tau)
        moved = (current + leak) * span
        new_difference = settled + (difference - settled) * decay
        mean_difference = settled + (difference - settled) * tau * (1 - decay) / span if span > 0 else difference
        new_vc = (charge + moved + c1 * new_difference) / total
        new_vx = (charge + moved - c2 * new_difference) / total
        mean_vc = (charge + moved / 2 + c1 * mean_difference) / total
        return new_vc, new_vx, mean_vc

    def _pump_current(self, controls):
        if not controls.pump_on or controls.preset:
            return 0.0
        current = 0.0
        if self.up:
            current += self.params.pump_up(self.vctrl, controls.divide)
        if self.down:
            current -= self.params.pump_down(self.vctrl, controls.divide)
        return current

    # DETECTOR

    def _reset(self, controls):
        """Both inputs have arrived: the detector resets, after a reset pulse with both pumps on."""
        pulse = self.params.reset_pulse
        self.up = self.down = True
        if pulse > 0:
            self._run(controls, pulse, fb_allowed=False)
        self.up = self.down = False
        self.since = None

    def _feedback_edge(self, controls):
        self.last_fb = self.time + self._elapsed
        if self.up:
            self._reset(controls)
        else:
            self.down = True
            if self.since is None:
                self.since = self.last_fb

    # STEPPING

    def _run(self, controls, span, fb_allowed=True):
        """Advance span seconds in pieces, with FB edges found and handled as they occur."""
        # A reset pulse inside a piece advances the clock itself, so the end is fixed up front
        end = self._elapsed + span
        while end - self._elapsed > 1e-18:
            current = self._pump_current(controls)
            longest = (PUMPED_STEP if current else LONGEST_STEP) * self.params.period
            piece = min(end - self._elapsed, longest)
            moment = self.time + self._elapsed
            band = controls.band
            vc, vx, mean = self._advance(controls, current, piece)
            rate = self.ring_frequency(band, mean, moment) / controls.divide
            if fb_allowed and self.fb_phase + rate * piece >= 1.0:
                # FB rises inside this piece: find the moment from the mean VCTRL up to it
                needed = 1.0 - self.fb_phase
                guess = min(piece, needed / rate)
                for _ in range(EDGE_ITERATIONS):
                    _, _, mean = self._advance(controls, current, guess)
                    guess = min(piece, needed * controls.divide / self.ring_frequency(band, mean, moment))
                self.vctrl, self.vx, _ = self._advance(controls, current, guess)
                self.fb_phase = 0.0
                self._elapsed += guess
                self._fb_times.append(self._elapsed)
                self._feedback_edge(controls)
                continue
            self.vctrl, self.vx = vc, vx
            self.fb_phase += rate * piece
            self._elapsed += piece

    def step(self, controls):
        """One reference period from this REF edge to the next."""
        p = self.params
        if controls.divide != self.divide:
            self.divide = controls.divide
        self.band = controls.band
        if self._start_error is not None:
            rate = self.ring_frequency(controls.band, self.vctrl, 0.0) / controls.divide
            self.fb_phase = 1.0 - self._start_error * rate if self._start_error >= 0 else -self._start_error * rate
            self._start_error = None
        self._elapsed = 0.0
        self._fb_times = []
        edge = self.time
        previous_fb = self.last_fb
        early = False
        late_open = False
        # which of UP and DN rose first, the sign the null servo counts
        early0 = self.down
        if self.down:
            # FB came first: DN alone from its edge until this REF edge
            early = edge - self.since > p.tau_w
            self._reset(controls)
        else:
            if not self.up:
                self.since = edge
            late_open = True
            self.up = True
        started = self.since if self.up else None
        self._run(controls, p.period - self._elapsed)

        late = False
        if late_open:
            if self._fb_times:
                late = self.time + self._fb_times[0] - started > p.tau_w
            else:
                late = True
        candidates = []
        if previous_fb is not None:
            candidates.append(previous_fb - edge)
        if self._fb_times:
            candidates.append(self._fb_times[0])
        if candidates:
            error = min(candidates, key=abs)
        else:
            error = p.period
        fb_times = list(self._fb_times)
        self.time = edge + p.period
        if controls.preset:
            self.vctrl = p.vmid
        return Cycle(fb_times=fb_times, early=bool(early), late=bool(late), phase_error=error, vctrl=self.vctrl,
                     early0=bool(early0), late0=not early0)

    # CALIBRATION COMPARATOR

    def comparator(self, ncode, calsel, chop):
        """Comparator output for a ramp charged over one period at this NCODE.

        True (unchopped) means the ramp Ic T/(n Ca) is above VR, so n is too small and the code
        must rise. VR sits half a code high, as calramp places it, so the first code that reads
        low is the nearest one.
        """
        p = self.params
        code = min(max(int(ncode), 0), NCODES - 1)
        replica = not calsel
        n = p.n_at(code, replica)
        step = n - p.n_at(code - 1, replica) if code > 0 else p.n_at(1, replica) - n
        ramp = COMPARATOR_LEVEL * p.rc_target / (p.replica_resistance() * p.ca * (n + step / 2))
        if chop:
            return COMPARATOR_LEVEL - ramp + p.comparator_offset > 0
        return ramp - COMPARATOR_LEVEL + p.comparator_offset > 0


# CONTROLLER

SETTLE_CYCLES = 8
COUNT_CYCLES = 32
LOCK_CYCLES = 16
HOLD_CYCLES = 256
DROP_CYCLES = 4
PURSUIT_CYCLES = 8192           # eight frames
TRACK_PAIRS = 256
FRAME_CYCLES = 1024
FRAME_MARGIN = FRAME_CYCLES // 8


@dataclass
class Record:
    time: list = field(default_factory=list)
    phase_error: list = field(default_factory=list)
    vctrl: list = field(default_factory=list)
    band: list = field(default_factory=list)
    mult: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    ncode: list = field(default_factory=list)
    lcode: list = field(default_factory=list)


class Controller:
    """The logic's rules: calibration and band search under preset, acquisition, lock detector, tracker, null servo."""

    def __init__(self, plant, divide=16, track=True, band_override=None, record=True, servo=True):
        self.plant = plant
        self.divide = divide
        self.track = track
        self.servo = servo
        self.controls = Controls(divide=divide, band=16 if band_override is None else band_override)
        self.lock = False
        self.cal_done = False
        self.cal_fail = False
        self.null_fail = False
        self.band_fail = False
        self.state = "search"
        self.lock_losses = 0
        self.band_changes = 0
        self._cal = self._calibration()
        self._band = self._band_search(band_override)
        self._in_window = 0
        self._out_window = 0
        self._hold = 0
        self._armed = 0                 # side of the last loss, +1 late, -1 early, when the servo was correcting it
        self._pursued = 0
        self._pursuit = 0               # cycles left in this lock's pursuit
        self._offset_seen = False
        self.excused = 0
        self._track = None
        self.difference = 0
        self._counting = False
        self._counted = 0
        self.frame_cycles = 0
        self.frame_late = 0
        self.frame_early = 0
        self.frames = 0
        self.record = Record() if record else None

    # CALIBRATION

    def _search(self, calsel, chop):
        """Five binary steps of one decision a period; yields the code under test."""
        code = 0
        for bit in range(4, -1, -1):
            trial = code | (1 << bit)
            yield trial, calsel
            output = self.plant.comparator(trial, calsel, chop)
            rise = not output if chop else output
            if rise:
                code = trial
        self._last_code = code

    def _end_code(self, calsel, chop):
        # The search ends on the first code that reads low. One at either end still pointing
        # outward marks the calibration failed.
        code = self._last_code
        output = self.plant.comparator(code, calsel, chop)
        rise = not output if chop else output
        if rise and code < NCODES - 1:
            code += 1
            output = self.plant.comparator(code, calsel, chop)
            rise = not output if chop else output
        if (code == NCODES - 1 and rise) or (code == 0 and not rise):
            self.cal_fail = True
        return code

    def _calibration(self):
        codes = {}
        for calsel in (True, False):
            ends = []
            for chop in (False, True):
                yield from self._search(calsel, chop)
                ends.append(self._end_code(calsel, chop))
            codes[calsel] = (ends[0] + ends[1] + 1) // 2
        self.controls.ncode = codes[True]
        self.difference = codes[True] - codes[False]
        self.cal_done = True

    # BAND SEARCH

    def _count(self, band):
        self.controls.band = band
        for _ in range(SETTLE_CYCLES):
            yield
        self._counted = 0
        for _ in range(COUNT_CYCLES):
            yield "count"

    def _band_search(self, override):
        if override is not None:
            self.controls.band = override
            return
        counts = {}
        band = 0
        for bit in range(4, -1, -1):
            trial = band | (1 << bit)
            yield from self._count(trial)
            counts[trial] = self._counted
            # a higher code is slower, so a count above the target keeps the bit
            if self._counted > COUNT_CYCLES:
                band = trial
        for candidate in (band, band + 1):
            if candidate < BAND_CODES and candidate not in counts:
                yield from self._count(candidate)
                counts[candidate] = self._counted
        choices = [code for code in (band, band + 1) if code in counts]
        best = min(choices, key=lambda code: (abs(counts[code] - COUNT_CYCLES), code))
        if abs(counts[best] - COUNT_CYCLES) > COUNT_CYCLES // 8:
            self.band_fail = True
        self.controls.band = best
        self.search_counts = counts

    # TRACKER

    def _tracker(self):
        """Direct and swapped decisions on the replica; one code step per TRACK_PAIRS pairs.

        Pairs alternate between a test at the present code (both rise: step up) and a test one
        code down (both fall: step down), because the present code reads low in balance and a single
        test there only confirms it.
        """
        while True:
            rises = falls = 0
            for pair in range(TRACK_PAIRS):
                upward = pair % 2 == 0
                code = self.controls.ncode - self.difference - (0 if upward else 1)
                code = min(max(code, 0), NCODES - 1)
                direct = self.plant.comparator(code, False, False)
                yield
                swapped = not self.plant.comparator(code, False, True)
                yield
                if upward and direct and swapped:
                    rises += 1
                if not upward and not direct and not swapped:
                    falls += 1
            if rises > TRACK_PAIRS // 4 and self.controls.ncode < NCODES - 1:
                self.controls.ncode += 1
            elif falls > TRACK_PAIRS // 4 and self.controls.ncode > 0:
                self.controls.ncode -= 1

    # NULL SERVO

    def _null(self, cycle):
        """Count one locked cycle's sign; at a frame's end move LCODE one step toward balance.

        Returns None within a frame, and at its end the step taken (+1, -1 or 0).
        """
        if cycle.late0 and not cycle.early0:
            self.frame_late += 1
        elif cycle.early0 and not cycle.late0:
            self.frame_early += 1
        self.frame_cycles += 1
        if self.frame_cycles < FRAME_CYCLES:
            return None
        balance = self.frame_late - self.frame_early
        direction = 1 if balance > FRAME_MARGIN else -1 if balance < -FRAME_MARGIN else 0
        step = 0
        if direction:
            code = self.controls.lcode + direction
            if abs(code) > LCODE_LIMIT:
                self.null_fail = self.cal_fail = True
            else:
                self.controls.lcode = code
                step = direction
        self.frames += 1
        self.frame_cycles = self.frame_late = self.frame_early = 0
        return step

    def correcting(self, cycle):
        """(late, early): the servo's running count, this cycle's vote included, leans that way and it can still step so."""
        if not self.servo or self.null_fail:
            return False, False
        vote = 1 if cycle.late0 and not cycle.early0 else -1 if cycle.early0 and not cycle.late0 else 0
        total = self.frame_late - self.frame_early + vote
        code = self.controls.lcode
        return total > 0 and code < LCODE_LIMIT, total < 0 and code > -LCODE_LIMIT

    # LOCK DETECTOR

    def _locked_cycle(self, cycle, correcting, step):
        """One cycle with LOCK high; True when it drops LOCK.

        A lock lost on the side the servo is correcting arms the next lock. After that lock's
        hold, out-of-window cycles on the armed side are excused while the servo still corrects
        that side: they neither count toward the drop nor break a run of the other side. The
        pursuit ends at the first frame end without a step that way, once LOCK_CYCLES cycles in
        a row lie in the window after an excused one, or after PURSUIT_CYCLES.
        """
        if self._hold > 0:
            self._hold -= 1
            return False
        outside = cycle.early or cycle.late
        side = 1 if cycle.late and not cycle.early else -1 if cycle.early and not cycle.late else 0
        servo_side = side if (side > 0 and correcting[0]) or (side < 0 and correcting[1]) else 0
        pursuing = self._pursuit > 0
        self._in_window = 0 if outside else self._in_window + 1
        dropped = False
        if not outside:
            self._out_window = 0
        elif pursuing and servo_side == self._pursued:
            self._offset_seen = True
            self.excused += 1
        elif self._out_window == DROP_CYCLES - 1:
            dropped = True
            self._armed = servo_side
        else:
            self._out_window += 1
        if pursuing:
            self._pursuit -= 1
            if (step is not None and step != self._pursued) or (self._offset_seen and self._in_window >= LOCK_CYCLES):
                self._pursuit = 0
        return dropped

    # ONE CYCLE

    def _sequence(self, cycle, correcting=(False, False), step=None):
        c = self.controls
        if self.state == "search":
            if self._cal is not None:
                try:
                    c.ncode, c.calsel = next(self._cal)
                except StopIteration:
                    self._cal = None
                    c.calsel = False
            if self._band is not None:
                try:
                    self._counting = next(self._band) == "count"
                except StopIteration:
                    self._band = None
                    self._counting = False
            if self._cal is None and self._band is None:
                self.state = "acquire"
                c.preset, c.pump_on, c.mult, c.calsel = False, True, False, False
                self._in_window = 0
            return
        if self.state == "acquire":
            if cycle is not None and not (cycle.early or cycle.late):
                self._in_window += 1
            else:
                self._in_window = 0
            if self._in_window >= LOCK_CYCLES:
                self.state = "locked"
                self.lock = True
                c.mult = True
                self._hold = HOLD_CYCLES - 1    # the 256th cycle after MULT rises is the first one judged
                self._pursuit = PURSUIT_CYCLES if self._armed else 0
                self._pursued = self._armed
                self._armed = 0
                self._offset_seen = False
                self._out_window = 0
                self._in_window = 0
                if self.track:
                    self._track = self._tracker()
            return
        if self.state == "locked":
            if self._locked_cycle(cycle, correcting, step):
                self.state = "acquire"
                self.lock = False
                self.lock_losses += 1
                c.mult = False
                self._in_window = 0
                self._out_window = 0
                self._pursuit = 0
                self._track = None
                return
            if self._track is not None:
                next(self._track)

    def step(self):
        """Run the plant one reference period under the present controls, then apply the rules."""
        band = self.controls.band
        locked = self.lock
        cycle = self.plant.step(self.controls)
        if self._counting:
            self._counted += len(cycle.fb_times)
        record = self.record
        if record is not None:
            record.time.append(self.plant.time - self.plant.params.period)
            record.phase_error.append(cycle.phase_error)
            record.vctrl.append(cycle.vctrl)
            record.band.append(band)
            record.mult.append(self.controls.mult)
            record.lock.append(locked)
            record.ncode.append(self.controls.ncode)
            record.lcode.append(self.controls.lcode)
        # the servo's side is read before its frame end, as the logic reads it on the same edge
        correcting = self.correcting(cycle) if locked else (False, False)
        step = self._null(cycle) if locked and self.servo else None
        self._sequence(cycle, correcting, step)
        if self.lock and band != self.controls.band:
            self.band_changes += 1
        return cycle


# RUNS

SETTLED_SHARE = 0.0225          # of T


def settle_time(times, errors, mult, period, share=SETTLED_SHARE):
    """Time of the first REF edge from which every error is within share of T with MULT high; None if never."""
    if not (len(times) == len(errors) == len(mult)) or not times:
        raise ValueError("times, errors and mult must pair up, one or more")
    bound = share * period
    first = None
    for k in range(len(times) - 1, -1, -1):
        if abs(errors[k]) > bound or not mult[k]:
            break
        first = k
    return None if first is None else times[first]


def cold_start(params, divide=16, cycles=2000, phase_error=0.0, track=True):
    """Reset release to a settled phase error with the logic's sequence; returns (seconds or None, controller)."""
    plant = Plant(params, divide=divide, phase_error=phase_error, vctrl=params.vmid)
    controller = Controller(plant, divide=divide, track=track)
    for _ in range(cycles):
        controller.step()
    record = controller.record
    return settle_time(record.time, record.phase_error, record.mult, params.period), controller


@dataclass
class NullResult:
    before: float               # s, static phase error with LCODE held at 0
    after: float                # s, the worse static error of the codes the servo settles between
    codes: tuple                # the codes it settles between
    settled: bool               # False: the servo was still moving, or LOCK never held a frame
    cal_fail: bool
    lock_losses: int
    frames: int
    ncode: int                  # NCODE at the end of the servo's run


def _final_error(controller, cycles):
    """Static error at the end of a run: the last error if locked throughout the last cycles, else the worst."""
    record = controller.record
    tail = record.phase_error[-cycles:]
    if all(record.lock[-cycles:]):
        return tail[-1]
    return max(tail, key=abs)


def null_settling(params, divide=16, phase_error=0.0, before_cycles=3000, frames=32):
    """Static phase error of a part before the null servo acts and at the codes it settles among.

    The first run holds LCODE at 0. The second runs the servo until its codes repeat: no step in
    a frame, two codes alternating, or a cycle of four frames over three codes, which a code
    whose residual is a small fraction of a step gives, because each frame there still holds the
    drift from the code before. The first frame after LOCK rises holds the drift from the
    acquisition offset and can step the wrong way, so a code that only returns once is not taken
    as settled. The error at the end of a frame is the static error at that frame's code, and the
    worst over one period of the repeat is reported. An end code that still points outward stops
    there with CAL_FAIL. A run that never repeats within the frame count reports its worst error
    over the last frame.
    """
    plant = Plant(params, divide=divide, phase_error=phase_error, vctrl=params.vmid)
    held = Controller(plant, divide=divide, servo=False)
    for _ in range(before_cycles):
        held.step()
    before = _final_error(held, 256)

    plant = Plant(params, divide=divide, phase_error=phase_error, vctrl=params.vmid)
    controller = Controller(plant, divide=divide)
    ends = []                   # (code during the frame, error at its end)
    period = None
    for _ in range(before_cycles + 2 * frames * FRAME_CYCLES):
        done = controller.frames
        code = controller.controls.lcode
        cycle = controller.step()
        if controller.frames == done:
            continue
        ends.append((code, cycle.phase_error))
        codes = [frame_code for frame_code, _ in ends] + [controller.controls.lcode]
        period = next((length for length in (1, 2, 4)
                       if len(codes) >= 2 * length and codes[-length:] == codes[-2 * length:-length]), None)
        if period is not None or len(ends) >= frames:
            break
    if period is not None:
        last = ends[-period:]
    else:
        last = [(controller.controls.lcode, max(controller.record.phase_error[-FRAME_CYCLES:], key=abs))]
    worst = max(last, key=lambda end: abs(end[1]))
    return NullResult(before=before, after=worst[1], codes=tuple(sorted({code for code, _ in last})),
                      settled=period is not None, cal_fail=controller.cal_fail,
                      lock_losses=controller.lock_losses, frames=controller.frames, ncode=controller.controls.ncode)


@dataclass
class RampResult:
    vctrl_min: float
    vctrl_max: float
    band_changes: int
    lock_losses: int
    band: int
    locked_at_start: bool
    search_counts: dict = field(default_factory=dict)


def blended_tuning(cold, hot, temperature):
    """Ring frequency from the tables at both temperature ends, linear in temperature (a function of time)."""
    low, high = -40.0, 125.0

    def tuning(band, vctrl, moment):
        weight = (temperature(moment) - low) / (high - low)
        return (1 - weight) * cold.frequency_at(band, vctrl) + weight * hot.frequency_at(band, vctrl)
    return tuning


def temperature_ramp(params, cold, hot, start="cold", ramp_time=0.5e-3, warm_up=1500, divide=16):
    """Lock at one temperature end, ramp to the other end and back, each way in ramp_time.

    params gives the pump, filter and multiplier; cold and hot give the ring's tables at -40 and
    125 C. The band is searched at the starting end, as the logic would after reset.
    """
    if start not in ("cold", "hot"):
        raise ValueError("start is cold or hot")
    first, second = (-40.0, 125.0) if start == "cold" else (125.0, -40.0)
    begin = warm_up * params.period

    def temperature(moment):
        if moment <= begin:
            return first
        into = moment - begin
        if into <= ramp_time:
            return first + (second - first) * into / ramp_time
        if into <= 2 * ramp_time:
            return second + (first - second) * (into - ramp_time) / ramp_time
        return first

    plant = Plant(params, divide=divide, vctrl=params.vmid, tuning=blended_tuning(cold, hot, temperature))
    controller = Controller(plant, divide=divide, record=False)
    for _ in range(warm_up):
        controller.step()
    locked = controller.lock
    band = controller.controls.band
    losses, changes = controller.lock_losses, controller.band_changes
    low = high = plant.vctrl
    for _ in range(int(round(2 * ramp_time / params.period))):
        cycle = controller.step()
        low = min(low, cycle.vctrl)
        high = max(high, cycle.vctrl)
    return RampResult(vctrl_min=low, vctrl_max=high, band_changes=controller.band_changes - changes,
                      lock_losses=controller.lock_losses - losses, band=band, locked_at_start=locked,
                      search_counts=dict(getattr(controller, "search_counts", {})))


# PHASE STEP

def phase_step_response(params, band, phase_error, cycles, mult=False, ncode=None, divide=16, lock_rule=False):
    """Phase error at each REF edge after the loop starts at its lock point with phase_error.

    With lock_rule, MULT starts low and rises after LOCK_CYCLES cycles in the window, as the
    logic raises it.
    """
    code = params.calibrated_code() if ncode is None else ncode
    vctrl = params.lock_vctrl(band, divide / params.period)
    plant = Plant(params, divide=divide, phase_error=phase_error, vctrl=vctrl)
    controls = Controls(band=band, pump_on=True, preset=False, mult=mult and not lock_rule, ncode=code, divide=divide)
    errors, quiet = [], 0
    for _ in range(cycles):
        cycle = plant.step(controls)
        errors.append(cycle.phase_error)
        if lock_rule and not controls.mult:
            quiet = 0 if cycle.early or cycle.late else quiet + 1
            controls.mult = quiet >= LOCK_CYCLES
    return errors


def model_error(model, measured, step):
    """Worst |model - measured| over the paired REF edges, as a share of the step."""
    if len(model) != len(measured) or not model:
        raise ValueError("the model and the measured errors must pair up, one or more")
    if not (math.isfinite(step) and step != 0):
        raise ValueError("the step must be finite and not zero")
    worst = 0.0
    for ours, theirs in zip(model, measured):
        if not (math.isfinite(ours) and math.isfinite(theirs)):
            raise ValueError("an error that is not finite")
        worst = max(worst, abs(ours - theirs))
    return worst / abs(step)
