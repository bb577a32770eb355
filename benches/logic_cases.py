import json
import math
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import logic_reference as reference  # noqa: E402
from model import params as model_params  # noqa: E402
from model.timedomain import COUNT_CYCLES, FRAME_CYCLES, HOLD_CYCLES, SETTLE_CYCLES, Controls, Plant  # noqa: E402

PERIOD_PS = 4000
FB_WIDTH_PS = 500
DETECTOR_PS = 300           # lockwin's decision after the REF edge
REGISTER_PS = 1000          # register port and reset change mid-period
COMPARATOR_PS = 2050        # comparator output after REF falls
LOCK_LIMIT = 3000           # cycles from a (re)start to LOCK
SKIPPED_LIMIT = 100         # cycles from a restart to the end of preset when the search is skipped
SEARCH_CYCLES = 5 * (SETTLE_CYCLES + COUNT_CYCLES)
VCTRL_RANGE = (0.15, 0.55)  # the specification's control voltage range
TRACK_FRAME = 512           # cycles a tracker update
SETTLED = 0.0225            # of T
DIVIDE_CODES = {14: 0b00, 16: 0b01, 18: 0b10}
OUTPUTS = ["BAND", "NCODE", "RCODE", "MULT", "CALSEL", "PRESET", "EN", "START", "RSTN", "NSEL", "DIV",
           "CHOP", "LSIGN", "LMAG", "LOCK", "CAL_DONE", "CAL_FAIL", "BAND_FAIL", "REG_ERR"]
LCODE_END = 15
NULL_LEAK = -0.35e-6        # A into VX after the step, between DAC codes 3 and 4
NULL_SETTLE_FRAMES = 8      # frames from the leak step to the check of the settled codes


def log(text):
    print(text, file=sys.stderr, flush=True)


# BENCH

class Bench:
    """One run of the logic around a fresh plant, with its named checks."""

    def __init__(self, dut, case, params=None, divide=16, ring_scale=None):
        self.dut = dut
        self.case = case
        self.params = params or model_params.nominal()
        self.plant = Plant(self.params, divide=divide, vctrl=self.params.vmid, temperature_scale=ring_scale)
        self.decide = self.plant.comparator
        self.divide = divide
        self.writes = []
        self.reads = []
        self.read_back = {}
        self.release = False
        self.cycle = 0
        self.now = None
        self.ramp = None            # (code, calsel) of the ramp charged in the last period
        self.fb_fall = None
        self.fb_high = False
        self.last_cycle = None
        self.violations = {}
        self.last_step = None
        self.last_null_step = None
        self.vctrl_range = [self.params.vmid, self.params.vmid]
        log(f"NOTE {case}: N = {divide}, comparator offset {self.params.comparator_offset * 1e3:+.1f} mV, "
            f"ring frequency scale {ring_scale or 1.0}")

    # CHECKS

    def check(self, name, ok, detail=""):
        record = {"case": self.case, "check": name, "ok": bool(ok), "detail": str(detail)}
        path = os.environ.get("LOGIC_CHECKS")
        if not path:
            raise RuntimeError("LOGIC_CHECKS is not set")
        with open(path, "a") as handle:
            handle.write(json.dumps(record) + "\n")
        log(f"{'PASS' if ok else 'FAIL'} {self.case}.{name}: {detail}")
        return ok

    def violate(self, name, detail):
        self.violations.setdefault(name, f"cycle {self.cycle}: {detail}")

    def finish(self):
        for name in ("known_outputs", "mult_with_lock", "pump_against_preset", "ring_and_divider_free",
                     "tracker_single_step", "band_with_lock", "servo_single_step"):
            self.check(name, name not in self.violations, self.violations.get(name, "held every cycle"))

    # ONE REFERENCE PERIOD

    def snapshot(self):
        values = {}
        for name in OUTPUTS:
            handle = getattr(self.dut, name).value
            if handle.is_resolvable:
                values[name] = int(handle)
            else:
                values[name] = 0
                if self.release:
                    self.violate("known_outputs", f"{name} is {handle}")
        return values

    def invariants(self, now, before):
        if before is not None and lcode(now) != lcode(before):
            step = lcode(now) - lcode(before)
            if abs(step) > 1 or not before["LOCK"]:
                self.violate("servo_single_step", f"LCODE moved {lcode(before)} to {lcode(now)} with LOCK {before['LOCK']}")
            elif self.last_null_step is not None and self.cycle - self.last_null_step < FRAME_CYCLES:
                self.violate("servo_single_step", f"LCODE moved again {self.cycle - self.last_null_step} cycles after its last step")
            self.last_null_step = self.cycle
        if now["LSIGN"] and not now["LMAG"]:
            self.violate("servo_single_step", "LSIGN set with LMAG 0")
        if now["MULT"] != now["LOCK"]:
            self.violate("mult_with_lock", f"MULT {now['MULT']} with LOCK {now['LOCK']}")
        if now["EN"] == now["PRESET"]:
            self.violate("pump_against_preset", f"EN {now['EN']} with PRESET {now['PRESET']}")
        if now["EN"] and (now["START"] or not now["RSTN"]):
            self.violate("ring_and_divider_free", f"START {now['START']} RSTN {now['RSTN']} with the pump on")
        if before is not None and before["LOCK"] and now["LOCK"] and now["BAND"] != before["BAND"]:
            self.violate("band_with_lock", f"BAND moved {before['BAND']} to {now['BAND']} with LOCK held")
        if before is not None and before["LOCK"] and now["LOCK"] and now["NCODE"] != before["NCODE"]:
            step = now["NCODE"] - before["NCODE"]
            if abs(step) > 1:
                self.violate("tracker_single_step", f"NCODE moved {before['NCODE']} to {now['NCODE']}")
            elif self.last_step is not None and self.cycle - self.last_step < TRACK_FRAME:
                self.violate("tracker_single_step", f"NCODE moved again {self.cycle - self.last_step} cycles after its last step")
            self.last_step = self.cycle

    async def step(self):
        dut = self.dut
        await RisingEdge(dut.REF)
        await ReadOnly()
        before = self.now
        now = self.snapshot()
        self.now = now
        self.cycle += 1
        if self.release:
            self.invariants(now, before)
        controls = Controls(band=now["BAND"], pump_on=bool(now["EN"]), preset=bool(now["PRESET"]),
                            mult=bool(now["MULT"]), ncode=now["NCODE"], calsel=bool(now["CALSEL"]),
                            divide=reference.DIVIDES.get(now["DIV"], 16), lcode=lcode(now))
        result = self.plant.step(controls)
        self.last_cycle = result
        self.vctrl_range = [min(self.vctrl_range[0], result.vctrl), max(self.vctrl_range[1], result.vctrl)]
        ramp = self.ramp
        self.ramp = (now["NCODE"] if now["CALSEL"] else now["RCODE"], bool(now["CALSEL"]))
        await Timer(1, unit="ps")

        events = []
        if self.fb_fall is not None:
            events.append((self.fb_fall, "fb", 0))
            self.fb_fall = None
        for moment in result.fb_times:
            rise = min(max(2, round(moment * 1e12)), PERIOD_PS - 3)
            events.append((rise, "fb", 1))
            if rise + FB_WIDTH_PS < PERIOD_PS - 2:
                events.append((rise + FB_WIDTH_PS, "fb", 0))
            else:
                self.fb_fall = max(2, rise + FB_WIDTH_PS - PERIOD_PS)
        events.append((DETECTOR_PS, "detector", (result.early, result.late, result.early0, result.late0)))
        events.append((REGISTER_PS, "register", None))
        events.append((COMPARATOR_PS, "comparator", ramp))
        events.sort(key=lambda event: event[0])

        offset = 1
        for moment, kind, value in events:
            if moment > offset:
                await Timer(moment - offset, unit="ps")
                offset = moment
            if kind == "fb":
                if value and self.fb_high:
                    # a rise that finds FB still high: drop it for one picosecond first
                    dut.FB.value = 0
                    await Timer(1, unit="ps")
                    offset += 1
                dut.FB.value = value
                self.fb_high = bool(value)
            elif kind == "detector":
                dut.EARLY.value = int(value[0])
                dut.LATE.value = int(value[1])
                dut.EARLY0.value = int(value[2])
                dut.LATE0.value = int(value[3])
            elif kind == "register":
                offset += await self.register_port()
            elif kind == "comparator" and value is not None and self.comparator_clocked():
                code, calsel = value
                dut.CMPOUT.value = int(bool(self.decide(code, calsel, bool(now["CHOP"]))))

    def comparator_clocked(self):
        handle = self.dut.CMPEN.value
        return handle.is_resolvable and int(handle) == 1

    async def register_port(self):
        dut = self.dut
        if self.release:
            dut.rst_n.value = 1
        if self.writes:
            address, data = self.writes.pop(0)
            dut.REG_WE.value = 1
            dut.REG_ADDR.value = address
            dut.REG_WDATA.value = data
            return 0
        dut.REG_WE.value = 0
        if self.reads:
            address = self.reads.pop(0)
            dut.REG_ADDR.value = address
            await Timer(1, unit="ps")
            handle = dut.REG_RDATA.value
            self.read_back[address] = int(handle) if handle.is_resolvable else None
            return 1
        return 0

    # SEQUENCES

    async def start(self):
        """Reset for three cycles, release in the middle of a period, and wait out the synchroniser."""
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("FB", "EARLY", "LATE", "EARLY0", "LATE0", "CMPOUT", "REG_WE"):
            getattr(dut, name).value = 0
        dut.REG_ADDR.value = 0
        dut.REG_WDATA.value = 0
        self.fb_high = False
        for _ in range(3):
            await self.step()
        self.release = True
        for _ in range(3):
            await self.step()

    async def run(self, cycles, until=None, watch=None):
        """Step up to cycles periods; with until, stop when it holds and return the count, else None."""
        for count in range(1, cycles + 1):
            await self.step()
            if watch is not None:
                watch(self.now)
            if until is not None and until(self.now):
                return count
        return None

    def write(self, address, data):
        self.writes.append((address, data))

    async def read(self, address):
        self.reads.append(address)
        while address in self.reads:
            await self.step()
        await self.step()
        return self.read_back.get(address)

    async def lock(self, name="locks"):
        cycles = await self.run(LOCK_LIMIT, until=lambda now: now["LOCK"] == 1)
        self.check(name, cycles is not None, f"LOCK after {cycles} cycles" if cycles else f"no LOCK in {LOCK_LIMIT} cycles")
        return cycles

    async def restart(self, address, data, label):
        """Write one register while locked and check that the edge taking it restarts the sequence."""
        self.write(address, data)
        await self.run(1)
        before = self.now
        await self.run(1)
        now = self.now
        return self.check(f"restarted_{label}",
                          before["LOCK"] and before["MULT"] and not now["LOCK"] and not now["MULT"]
                          and now["START"] and now["PRESET"] and not now["EN"],
                          f"LOCK {before['LOCK']} MULT {before['MULT']} before the edge, then LOCK {now['LOCK']} "
                          f"MULT {now['MULT']} START {now['START']} PRESET {now['PRESET']} EN {now['EN']}")

    async def relock(self, label, band=None):
        """Follow a restart to lock and settling, on the override band given or on a searched band."""
        restart = self.cycle
        visited, held = set(), set()
        free = await self.run(LOCK_LIMIT, until=lambda now: now["PRESET"] == 0,
                              watch=lambda now: visited.add(now["BAND"]))
        preset = self.cycle - restart
        if band is None:
            self.check(f"searched_{label}", free is not None and preset >= SEARCH_CYCLES and len(visited) >= 5,
                       f"preset held {preset} cycles over bands {sorted(visited)}")
        else:
            self.check(f"search_skipped_{label}", free is not None and preset < SKIPPED_LIMIT,
                       f"preset released {preset} cycles after the restart")
        cycles = await self.run(LOCK_LIMIT, until=lambda now: now["LOCK"] == 1, watch=lambda now: held.add(now["BAND"]))
        if not self.check(f"relocks_{label}", cycles is not None, f"LOCK after {cycles} cycles of acquisition"):
            return
        if band is None:
            self.band_ok(f"band_{label}")
            self.check(f"no_band_fail_{label}", self.now["BAND_FAIL"] == 0, f"BAND_FAIL {self.now['BAND_FAIL']}")
        else:
            self.check(f"band_held_{label}", held == {band}, f"bands {sorted(held)} against {band}")
        await self.run(600)
        self.check(f"holds_lock_{label}", self.now["LOCK"] == 1, f"LOCK {self.now['LOCK']} 600 cycles on")
        self.settled_ok(f"settled_{label}")
        self.reaches_ok(f"reaches_{label}")

    # EXPECTED RESULTS

    def best_band(self):
        counts = reference.band_counts(self.params.frequency_at, self.params.vmid, self.divide, self.params.period)
        return min(counts, key=lambda code: abs(counts[code] - reference.WINDOW))

    def band_ok(self, name="band"):
        counts = reference.band_counts(self.params.frequency_at, self.params.vmid, self.divide, self.params.period)
        band = self.now["BAND"]
        best = min(counts, key=lambda code: abs(counts[code] - reference.WINDOW))
        return self.check(name, reference.band_acceptable(band, counts),
                          f"band {band} counts {counts[band]:.2f}, best band {best} counts {counts[best]:.2f}")

    def ncode_ok(self, name="ncode"):
        code, _, _ = reference.calibrated(self.decide, True)
        right = self.params.calibrated_code()
        got = self.now["NCODE"]
        self.check(name + "_rule", got == code, f"NCODE {got}, the search rule gives {code}")
        return self.check(name + "_near_model", abs(got - right) <= 1, f"NCODE {got}, the model's code {right}")

    def reaches_ok(self, name="reaches"):
        band = self.now["BAND"]
        target = self.divide / self.params.period
        covered, low, high = reference.band_reaches(self.params.frequency_at, band, target, VCTRL_RANGE)
        return self.check(name, covered, f"band {band} runs {low / 1e9:.3f} to {high / 1e9:.3f} GHz "
                          f"over VCTRL {VCTRL_RANGE[0]} to {VCTRL_RANGE[1]} V, target {target / 1e9:.3f} GHz")

    def settled_ok(self, name="settled"):
        error = self.last_cycle.phase_error
        return self.check(name, abs(error) <= SETTLED * self.params.period,
                          f"phase error {error * 1e12:.1f} ps, VCTRL {self.last_cycle.vctrl:.3f} V")


def lcode(values):
    """Signed LCODE from a snapshot's LSIGN and LMAG."""
    return -values["LMAG"] if values["LSIGN"] else values["LMAG"]


def replica_params(ratio=1.03):
    """Nominal loop whose replica bank runs a few percent off the loop's multiplier."""
    params = model_params.nominal()
    params.replica_n_of_code = [n * ratio for n in params.n_of_code]
    return params


def scale_ratios(params, base_loop, base_replica, scale):
    params.n_of_code[:] = [n * scale for n in base_loop]
    params.replica_n_of_code[:] = [n * scale for n in base_replica]


async def clock(dut):
    Clock(dut.REF, PERIOD_PS, unit="ps").start(start_high=False)


# CASES

async def cold_start(dut, divide):
    await clock(dut)
    bench = Bench(dut, f"cold_start_{divide}", divide=divide)
    await bench.start()
    if divide != 16:
        bench.write(0, DIVIDE_CODES[divide])
    if await bench.lock():
        bench.band_ok()
        bench.ncode_ok()
        now = bench.now
        bench.check("status", now["CAL_DONE"] and not now["CAL_FAIL"] and not now["BAND_FAIL"],
                    f"CAL_DONE {now['CAL_DONE']} CAL_FAIL {now['CAL_FAIL']} BAND_FAIL {now['BAND_FAIL']}")
        cells = {14: 0b001, 16: 0b011, 18: 0b111}[divide]
        bench.check("divide_outputs", now["DIV"] == DIVIDE_CODES[divide] and now["NSEL"] == cells,
                    f"DIV {now['DIV']:02b} NSEL {now['NSEL']:03b}")
        await bench.run(600)
        bench.check("holds_lock", bench.now["LOCK"] == 1, f"LOCK {bench.now['LOCK']} 600 cycles on")
        bench.settled_ok()
    bench.finish()


@cocotb.test()
async def cold_start_14(dut):
    await cold_start(dut, 14)


@cocotb.test()
async def cold_start_16(dut):
    await cold_start(dut, 16)


@cocotb.test()
async def cold_start_18(dut):
    await cold_start(dut, 18)


@cocotb.test()
async def band_override(dut):
    await clock(dut)
    bench = Bench(dut, "band_override")
    counts = reference.band_counts(bench.params.frequency_at, bench.params.vmid, 16, bench.params.period)
    chosen = min(counts, key=lambda code: abs(counts[code] - reference.WINDOW)) + 1
    await bench.start()
    bench.write(1, 0x20 | chosen)
    bench.write(0, DIVIDE_CODES[16])
    await bench.run(3)
    bench.check("read_back", await bench.read(1) == 0x20 | chosen, f"register 1 reads {bench.read_back.get(1)}")
    restart = bench.cycle
    free = await bench.run(LOCK_LIMIT, until=lambda now: now["PRESET"] == 0)
    bench.check("search_skipped", free is not None and bench.cycle - restart < 100,
                f"preset released {bench.cycle - restart} cycles after the restart")
    bands = set()
    cycles = await bench.run(LOCK_LIMIT, until=lambda now: now["LOCK"] == 1, watch=lambda now: bands.add(now["BAND"]))
    bench.check("locks", cycles is not None, f"LOCK after {cycles} cycles of acquisition")
    bench.check("band_held", bands == {chosen}, f"bands {sorted(bands)} against {chosen}")
    bench.check("no_band_fail", bench.now["BAND_FAIL"] == 0, f"BAND_FAIL {bench.now['BAND_FAIL']}")
    bench.finish()


@cocotb.test()
async def override_set_locked(dut):
    await clock(dut)
    bench = Bench(dut, "override_set_locked")
    chosen = bench.best_band() + 2
    await bench.start()
    if await bench.lock("first_lock"):
        bench.band_ok("searched_band")
        await bench.run(300)
        if await bench.restart(1, 0x20 | chosen, "set"):
            await bench.relock("set", chosen)
        if await bench.restart(1, 0x20 | chosen, "same_value"):
            await bench.relock("same_value", chosen)
    bench.finish()


@cocotb.test()
async def override_change_locked(dut):
    await clock(dut)
    bench = Bench(dut, "override_change_locked")
    first, second = bench.best_band() + 2, bench.best_band() - 2
    await bench.start()
    bench.write(1, 0x20 | first)
    if await bench.lock("first_lock"):
        bench.check("first_band", bench.now["BAND"] == first, f"band {bench.now['BAND']} against {first}")
        await bench.run(300)
        if await bench.restart(1, 0x20 | second, "change"):
            await bench.relock("change", second)
    bench.finish()


@cocotb.test()
async def override_clear_locked(dut):
    await clock(dut)
    bench = Bench(dut, "override_clear_locked")
    first = bench.best_band() - 2
    await bench.start()
    bench.write(1, 0x20 | first)
    if await bench.lock("first_lock"):
        bench.check("first_band", bench.now["BAND"] == first, f"band {bench.now['BAND']} against {first}")
        await bench.run(300)
        if await bench.restart(1, first, "clear"):
            await bench.relock("clear")
    bench.finish()


@cocotb.test()
async def band_fail(dut):
    await clock(dut)
    # every band too slow, then every band too fast
    for scale, end in ((0.5, 0), (3.0, 31)):
        bench = Bench(dut, "band_fail", ring_scale=scale)
        label = f"ring_x{scale}"
        await bench.start()
        done = await bench.run(LOCK_LIMIT, until=lambda now: now["PRESET"] == 0)
        now = bench.now
        bench.check(f"search_ends_{label}", done is not None and now["BAND"] == end,
                    f"band {now['BAND']} when preset fell, end band {end}")
        status = await bench.read(3)
        bench.check(f"flagged_{label}", now["BAND_FAIL"] == 1 and status is not None and status & 0b01000,
                    f"BAND_FAIL {now['BAND_FAIL']}, status reads {status}")
        bench.finish()


@cocotb.test()
async def divide_write_locked(dut):
    await clock(dut)
    bench = Bench(dut, "divide_write_locked")
    await bench.start()
    if await bench.lock("first_lock"):
        await bench.run(300)
        bench.write(0, DIVIDE_CODES[18])
        await bench.run(1)
        before = bench.now
        await bench.run(1)
        now = bench.now
        bench.check("mult_cleared_at_once", before["MULT"] == 1 and now["MULT"] == 0 and now["LOCK"] == 0,
                    f"MULT {before['MULT']} then {now['MULT']} on the edge that took the write")
        bench.check("restarted", now["PRESET"] == 1 and now["EN"] == 0 and now["DIV"] == DIVIDE_CODES[18],
                    f"PRESET {now['PRESET']} EN {now['EN']} DIV {now['DIV']:02b}")
        bench.divide = 18
        if await bench.lock("relocks"):
            bench.band_ok()
            bench.check("nsel", bench.now["NSEL"] == 0b111, f"NSEL {bench.now['NSEL']:03b}")
            await bench.run(600)
            bench.settled_ok()
    bench.finish()


@cocotb.test()
async def divide_write_searching(dut):
    await clock(dut)
    bench = Bench(dut, "divide_write_searching")
    await bench.start()
    await bench.run(120)
    bench.check("searching", bench.now["PRESET"] == 1 and bench.now["CAL_DONE"] == 1,
                f"PRESET {bench.now['PRESET']} CAL_DONE {bench.now['CAL_DONE']} at the write")
    bench.write(0, DIVIDE_CODES[14])
    await bench.run(2)
    bench.check("restarted", bench.now["CAL_DONE"] == 0 and bench.now["START"] == 1,
                f"CAL_DONE {bench.now['CAL_DONE']} START {bench.now['START']}")
    bench.divide = 14
    if await bench.lock():
        bench.band_ok()
        bench.ncode_ok()
    bench.finish()


@cocotb.test()
async def tracker_noise(dut):
    await clock(dut)
    bench = Bench(dut, "tracker_noise")
    clean = bench.plant.comparator
    generator = random.Random(7)

    # one decision in eight comes out wrong once the loop is locked
    def noisy(code, calsel, chop):
        answer = clean(code, calsel, chop)
        return not answer if bench.now["LOCK"] and generator.random() < 0.125 else answer

    bench.decide = noisy
    await bench.start()
    if await bench.lock():
        held = bench.now["NCODE"]
        codes = set()
        await bench.run(8 * TRACK_FRAME, watch=lambda now: codes.add(now["NCODE"]))
        bench.check("holds_code", codes == {held}, f"NCODE {sorted(codes)} under noisy decisions, locked at {held}")
    bench.finish()


@cocotb.test()
async def divide_refused(dut):
    await clock(dut)
    bench = Bench(dut, "divide_refused")
    await bench.start()
    if await bench.lock("first_lock"):
        await bench.run(300)
        bench.write(0, 0b11)
        await bench.run(2)
        now = bench.now
        bench.check("error_set", now["REG_ERR"] == 1, f"REG_ERR {now['REG_ERR']}")
        bench.check("value_kept", now["DIV"] == DIVIDE_CODES[16] and await bench.read(0) == DIVIDE_CODES[16],
                    f"DIV {now['DIV']:02b}, register 0 reads {bench.read_back.get(0)}")
        status = await bench.read(3)
        bench.check("status_bits", status == 0b10011, f"status reads {status}")
        bench.check("lock_kept", bench.now["LOCK"] == 1 and bench.now["MULT"] == 1,
                    f"LOCK {bench.now['LOCK']} MULT {bench.now['MULT']}")
        bench.write(0, DIVIDE_CODES[16])
        await bench.run(2)
        bench.check("error_cleared", bench.now["REG_ERR"] == 0, f"REG_ERR {bench.now['REG_ERR']} after a good write")
        await bench.lock("relocks")
    bench.finish()


@cocotb.test()
async def track_enable(dut):
    await clock(dut)
    params = replica_params()
    bench = Bench(dut, "track_enable", params=params)
    base_loop, base_replica = list(params.n_of_code), list(params.replica_n_of_code)
    _, _, loop_sum = reference.calibrated(bench.decide, True)
    _, _, replica_sum = reference.calibrated(bench.decide, False)
    await bench.start()
    if await bench.lock():
        bench.write(2, 0)
        await bench.run(2)
        bench.check("read_back", await bench.read(2) == 0, f"register 2 reads {bench.read_back.get(2)}")
        held = bench.now["NCODE"]
        scale_ratios(params, base_loop, base_replica, 0.955)
        codes = set()
        await bench.run(4 * TRACK_FRAME, watch=lambda now: codes.add(now["NCODE"]))
        expected = reference.tracked_code(bench.decide, loop_sum, replica_sum)
        bench.check("held_while_off", codes == {held} and expected != held,
                    f"NCODE {sorted(codes)} while off, tracker target {expected}")
        bench.write(2, 1)
        await bench.run(8 * TRACK_FRAME)
        bench.check("follows_when_on", bench.now["NCODE"] == expected,
                    f"NCODE {bench.now['NCODE']}, tracker target {expected}")
    bench.finish()


@cocotb.test()
async def tracker_drift(dut):
    await clock(dut)
    params = replica_params()
    bench = Bench(dut, "tracker_drift", params=params)
    base_loop, base_replica = list(params.n_of_code), list(params.replica_n_of_code)
    _, _, loop_sum = reference.calibrated(bench.decide, True)
    _, _, replica_sum = reference.calibrated(bench.decide, False)
    await bench.start()
    if await bench.lock():
        start_code = bench.now["NCODE"]
        drift_cycles = 12 * TRACK_FRAME
        steps = 0
        for k in range(drift_cycles):
            scale_ratios(params, base_loop, base_replica, 1.0 - 0.07 * k / drift_cycles)
            code = bench.now["NCODE"]
            await bench.step()
            steps += bench.now["NCODE"] != code
        await bench.run(6 * TRACK_FRAME)
        expected = reference.tracked_code(bench.decide, loop_sum, replica_sum)
        final = bench.now["NCODE"]
        bench.check("followed", final == expected and final - start_code >= 2,
                    f"NCODE {start_code} to {final} in {steps} steps during the drift, tracker target {expected}")
        bench.check("held_lock", bench.now["LOCK"] == 1, f"LOCK {bench.now['LOCK']}")
    bench.finish()


@cocotb.test()
async def lock_loss(dut):
    await clock(dut)
    bench = Bench(dut, "lock_loss")
    await bench.start()
    if await bench.lock("first_lock"):
        await bench.run(400)
        plant = bench.plant
        # a quarter period of FB delay, or of advance when FB has just risen
        if plant.fb_phase >= 0.25:
            plant.fb_phase -= 0.25
        else:
            plant.fb_phase += 0.25
        bench.vctrl_range = [bench.last_cycle.vctrl] * 2
        lost = await bench.run(20, until=lambda now: now["LOCK"] == 0)
        bench.check("drops", lost is not None and bench.now["MULT"] == 0,
                    f"LOCK fell {lost} cycles after the hit, MULT {bench.now['MULT']}")
        cycles = await bench.lock("relocks")
        low, high = bench.vctrl_range
        log(f"NOTE lock_loss: VCTRL {low:.3f} to {high:.3f} V from the hit to relock ({cycles} cycles)")
        if cycles:
            await bench.run(400)
            bench.settled_ok()
    bench.finish()


async def stuck(dut, case, answer):
    await clock(dut)
    bench = Bench(dut, case)
    bench.decide = lambda code, calsel, chop: answer
    await bench.start()
    done = await bench.run(LOCK_LIMIT, until=lambda now: now["CAL_DONE"] == 1)
    bench.check("cal_done", done is not None, f"CAL_DONE after {done} cycles")
    if await bench.lock("still_locks"):
        now = bench.now
        code, failed, _ = reference.calibrated(bench.decide, True)
        bench.check("cal_fail", now["CAL_FAIL"] == 1 and failed, f"CAL_FAIL {now['CAL_FAIL']}")
        bench.check("status_read", (await bench.read(3) or 0) & 0b00110 == 0b00110,
                    f"status reads {bench.read_back.get(3)}")
        bench.check("end_codes_kept", now["NCODE"] == code, f"NCODE {now['NCODE']}, the rule gives {code}")
        codes = set()
        await bench.run(3 * TRACK_FRAME, watch=lambda now: codes.add(now["NCODE"]))
        bench.check("tracker_idle", codes == {code}, f"NCODE {sorted(codes)} while locked")
        bench.check("holds_lock", bench.now["LOCK"] == 1, f"LOCK {bench.now['LOCK']}")
    bench.finish()


@cocotb.test()
async def cal_stuck_high(dut):
    await stuck(dut, "cal_stuck_high", True)


@cocotb.test()
async def cal_stuck_low(dut):
    await stuck(dut, "cal_stuck_low", False)


@cocotb.test()
async def cal_offset(dut):
    await clock(dut)
    for offset in (0.030, -0.021):
        params = model_params.nominal()
        clean = Plant(params).comparator
        clean_code, _, _ = reference.calibrated(clean, True)
        params.comparator_offset = offset
        bench = Bench(dut, "cal_offset", params=params)
        label = f"{offset * 1e3:+.0f}mV"
        direct, _ = reference.search_end(lambda code: bench.decide(code, True, False))
        bench.check(f"offset_moves_one_search_{label}", abs(direct - clean_code) >= 2,
                    f"direct search alone ends on {direct}, without offset {clean_code}")
        await bench.start()
        done = await bench.run(LOCK_LIMIT, until=lambda now: now["CAL_DONE"] == 1)
        if bench.check(f"cal_done_{label}", done is not None, f"CAL_DONE after {done} cycles"):
            code, _, total = reference.calibrated(bench.decide, True)
            got = bench.now["NCODE"]
            bench.check(f"rule_{label}", got == code, f"NCODE {got}, the rule gives {code}")
            bench.check(f"cancelled_{label}", abs(total / 2 - clean_code) <= 0.5 and got - clean_code in (0, 1),
                        f"NCODE {got}, mean of the end codes {total / 2}, without offset {clean_code}")
            bench.check(f"no_fail_{label}", bench.now["CAL_FAIL"] == 0, f"CAL_FAIL {bench.now['CAL_FAIL']}")
        bench.finish()


# OFFSET NULL

def dac_step_ps(bench):
    """Phase offset of one DAC step at the present pump current, in ps."""
    params, vctrl = bench.params, bench.last_cycle.vctrl
    pump = (params.pump_up(vctrl, bench.divide) + params.pump_down(vctrl, bench.divide)) / 2
    return model_params.DAC_STEP * params.period / pump * 1e12


def settled_codes(leak):
    """The two codes a noiseless loop settles between for a narrow-mode leak into VX."""
    ideal = -leak / model_params.DAC_STEP
    return {math.floor(ideal), math.ceil(ideal)}


async def null_leak_step(bench, label=""):
    """Step the narrow-mode leak while locked and check that the servo balances it with LOCK held."""
    start = lcode(bench.now)
    bench.params.leak_narrow = [NULL_LEAK] * model_params.NCODES
    codes, locks = [], set()

    def watch(now):
        codes.append(lcode(now))
        locks.add(now["LOCK"])

    await bench.run(NULL_SETTLE_FRAMES * FRAME_CYCLES, watch=watch)
    expected = settled_codes(NULL_LEAK)
    last = set(codes[-3 * FRAME_CYCLES:])
    walked = bench.check(f"walks_to_balance{label}", last <= expected and max(codes) - start >= min(expected) - start,
                         f"LCODE {start} before the step, {sorted(last)} over the last three frames, "
                         f"balance between {sorted(expected)}")
    bench.check(f"lock_held_during_null{label}", locks == {1}, f"LOCK took {sorted(locks)} over the walk")
    error, step = bench.last_cycle.phase_error * 1e12, dac_step_ps(bench)
    bench.check(f"offset_nulled{label}", abs(error) <= step,
                f"phase error {error:+.1f} ps, one DAC step {step:.1f} ps, {NULL_LEAK * 1e6:+.2f} uA leak")
    bench.check(f"no_fail_during_null{label}", bench.now["CAL_FAIL"] == 0, f"CAL_FAIL {bench.now['CAL_FAIL']}")
    return walked


@cocotb.test()
async def null_leak(dut):
    await clock(dut)
    bench = Bench(dut, "null_leak")
    await bench.start()
    if await bench.lock("first_lock"):
        await bench.run(300)
        await null_leak_step(bench)
    bench.finish()


@cocotb.test()
async def null_end_code(dut):
    await clock(dut)
    bench = Bench(dut, "null_end_code")
    await bench.start()
    if await bench.lock("first_lock"):
        await bench.run(300)
        # The leak rises by one DAC step a frame up to 1.8 uA into VX, beyond the DAC's 1.5 uA,
        # slowly enough for the servo to follow without losing LOCK.
        locks, codes, failed_at = set(), [], None
        for frame in range(1, 22):
            leak = min(frame, 18) * model_params.DAC_STEP
            bench.params.leak_narrow = [leak] * model_params.NCODES
            for _ in range(FRAME_CYCLES):
                await bench.step()
                locks.add(bench.now["LOCK"])
                codes.append(lcode(bench.now))
                if failed_at is None and bench.now["CAL_FAIL"]:
                    failed_at = len(codes) - 1
        now = bench.now
        bench.check("end_code_kept", lcode(now) == -LCODE_END and min(codes) == -LCODE_END
                    and set(codes[-2 * FRAME_CYCLES:]) == {-LCODE_END},
                    f"LCODE {lcode(now)}, lowest {min(codes)}, last two frames {sorted(set(codes[-2 * FRAME_CYCLES:]))}")
        bench.check("cal_fail_at_end", failed_at is not None and codes[failed_at] == -LCODE_END and now["CAL_FAIL"] == 1,
                    f"CAL_FAIL {now['CAL_FAIL']}, first set at LCODE {codes[failed_at] if failed_at is not None else None}")
        status = await bench.read(3)
        bench.check("status_read", status is not None and status & 0b00101 == 0b00101, f"status reads {status}")
        bench.check("lock_held", locks == {1} and bench.now["LOCK"] == 1, f"LOCK took {sorted(locks)} over the ramp")
    bench.finish()


async def nulled(dut, case):
    """A bench locked with the servo settled on a stepped leak, or None."""
    await clock(dut)
    bench = Bench(dut, case)
    await bench.start()
    if not await bench.lock("first_lock"):
        return bench, False
    await bench.run(300)
    return bench, await null_leak_step(bench)


async def code_kept_to_lock(bench, label):
    """Follow a restart or a lock loss to the next LOCK, checking that LCODE holds throughout."""
    held = lcode(bench.now)
    codes = set()
    cycles = await bench.run(LOCK_LIMIT, until=lambda now: now["LOCK"] == 1, watch=lambda now: codes.add(lcode(now)))
    bench.check(f"relocks_{label}", cycles is not None, f"LOCK after {cycles} cycles")
    bench.check(f"code_kept_{label}", codes == {held}, f"LCODE {sorted(codes)} until LOCK, {held} before")
    return cycles


@cocotb.test()
async def null_divide_write(dut):
    bench, settled = await nulled(dut, "null_divide_write")
    if settled:
        bench.write(0, DIVIDE_CODES[14])
        await bench.run(2)
        bench.check("restarted", bench.now["LOCK"] == 0 and bench.now["PRESET"] == 1,
                    f"LOCK {bench.now['LOCK']} PRESET {bench.now['PRESET']}")
        bench.divide = 14
        if await code_kept_to_lock(bench, "divide_write"):
            await bench.run(2 * FRAME_CYCLES)
            bench.check("holds_lock", bench.now["LOCK"] == 1, f"LOCK {bench.now['LOCK']} two frames on")
            bench.check("balance_kept", lcode(bench.now) in settled_codes(NULL_LEAK),
                        f"LCODE {lcode(bench.now)}, balance between {sorted(settled_codes(NULL_LEAK))}")
    bench.finish()


@cocotb.test()
async def null_lock_loss(dut):
    bench, settled = await nulled(dut, "null_lock_loss")
    if settled:
        plant = bench.plant
        if plant.fb_phase >= 0.25:
            plant.fb_phase -= 0.25
        else:
            plant.fb_phase += 0.25
        lost = await bench.run(20, until=lambda now: now["LOCK"] == 0)
        bench.check("drops", lost is not None, f"LOCK fell {lost} cycles after the hit")
        if await code_kept_to_lock(bench, "lock_loss"):
            await bench.run(2 * FRAME_CYCLES)
            bench.check("holds_lock", bench.now["LOCK"] == 1, f"LOCK {bench.now['LOCK']} two frames on")
            bench.check("balance_kept", lcode(bench.now) in settled_codes(NULL_LEAK),
                        f"LCODE {lcode(bench.now)}, balance between {sorted(settled_codes(NULL_LEAK))}")
    bench.finish()


# STATIC OFFSET PAST THE WINDOW

PURSUIT_WINDOW = 55e-12         # s, the smallest lock window
PURSUIT_LEAK = 1.35e-6          # A, about 75 ps of narrow-mode offset, four DAC steps past that window
PURSUIT_FRAMES = 8              # frames the lock detector may hold LOCK in one pursuit
WEAK_DAC_STEP = 5e-9            # A a code, too little to bring that offset inside


class RingScale:
    """Ring frequency scale that a case can step while the loop runs."""

    def __init__(self):
        self.value = 1.0

    def __call__(self, moment):
        return self.value

    def __str__(self):
        return f"{self.value:g}, stepped by the case"


def offset_params(sign, dac_step=None):
    """Nominal loop with the smallest window and a narrow-mode leak past it, FB late for sign +1."""
    params = model_params.nominal()
    params.tau_w = PURSUIT_WINDOW
    params.leak_narrow = [-sign * PURSUIT_LEAK] * model_params.NCODES
    if dac_step is not None:
        params.dac = [dac_step * code for code in range(-LCODE_END, LCODE_END + 1)]
    return params


class LockWatch:
    """LOCK falls, LCODE and out-of-window cycles held with LOCK high, over a run."""

    def __init__(self, bench):
        self.bench = bench
        self.falls = []
        self.held_outside = 0
        self.before = None

    def __call__(self, now):
        cycle = self.bench.last_cycle
        if cycle is None:
            raise RuntimeError("LOCK watched before any reference cycle ran")
        if self.before is not None and self.before["LOCK"] and not now["LOCK"]:
            self.falls.append((self.bench.cycle, lcode(now)))
        if now["LOCK"] and (cycle.early or cycle.late):
            self.held_outside += 1
        self.before = now


async def pursued(dut, case, sign, dac_step=None, ring_scale=None):
    """A part whose narrow-mode offset lies past the window, run from reset until LCODE stands 4 steps out.

    Returns the bench, its watch and whether LCODE got there.
    """
    await clock(dut)
    bench = Bench(dut, case, params=offset_params(sign, dac_step), ring_scale=ring_scale)
    watch = LockWatch(bench)
    await bench.start()
    if not await bench.lock("first_lock"):
        return bench, watch, False
    cycles = await bench.run(6 * FRAME_CYCLES, until=lambda now: lcode(now) == 4 * sign, watch=watch)
    bench.check("stepped_out", cycles is not None, f"LCODE {lcode(bench.now)} after {bench.cycle} cycles, {4 * sign:+d} wanted")
    return bench, watch, cycles is not None


@cocotb.test()
async def offset_pursuit(dut):
    for sign, label in ((1, "late"), (-1, "early")):
        bench, watch, stepped = await pursued(dut, f"offset_pursuit_{label}", sign)
        if stepped:
            bench.check("one_loss_arms", [code for _, code in watch.falls] == [0],
                        f"LOCK fell at {watch.falls} (cycle, LCODE)")
            bench.check("held_past_window", watch.held_outside > 2 * FRAME_CYCLES,
                        f"{watch.held_outside} out-of-window cycles with LOCK high")
            await bench.run(3 * FRAME_CYCLES, watch=watch)
            error = bench.last_cycle.phase_error
            bench.check("keeps_lock", len(watch.falls) == 1 and bench.now["LOCK"] == 1,
                        f"LOCK fell at {watch.falls}, LOCK {bench.now['LOCK']} three frames on at LCODE {lcode(bench.now)}")
            bench.check("inside", sign * error < PURSUIT_WINDOW and sign * lcode(bench.now) >= 7,
                        f"phase error {error * 1e12:+.1f} ps against a {PURSUIT_WINDOW * 1e12:.0f} ps window "
                        f"at LCODE {lcode(bench.now)}")
            bench.check("no_fail", bench.now["CAL_FAIL"] == 0, f"CAL_FAIL {bench.now['CAL_FAIL']}")
        bench.finish()


async def ring_step(bench, ring, scale, label):
    """Move the ring's frequency by scale and check that LOCK and MULT fall within 20 cycles."""
    held = bench.now["LOCK"] == 1
    ring.value = scale
    lost = await bench.run(20, until=lambda now: now["LOCK"] == 0)
    bench.check(f"drops_{label}", held and lost is not None and bench.now["MULT"] == 0,
                f"LOCK {int(held)} at the step, fell {lost} cycles after the ring moved to x{scale}, MULT {bench.now['MULT']}")


@cocotb.test()
async def offset_frequency_error(dut):
    # a late offset pursued until the phase is inside, then a frequency error of either sign
    for scale, label in ((0.7, "slow_ring"), (1.5, "fast_ring")):
        ring = RingScale()
        bench, watch, stepped = await pursued(dut, f"offset_frequency_error_{label}", 1, ring_scale=ring)
        if stepped:
            await bench.run(FRAME_CYCLES // 2, watch=watch)
            await ring_step(bench, ring, scale, "inside")
        bench.finish()

    # a fast ring while the pursuit still holds the phase past the window: FB early, against the servo
    ring = RingScale()
    await clock(dut)
    bench = Bench(dut, "offset_frequency_error_pursuit", params=offset_params(1), ring_scale=ring)
    await bench.start()
    if await bench.lock("first_lock"):
        await bench.run(FRAME_CYCLES, until=lambda now: now["LOCK"] == 0)
        if await bench.lock("relocks"):
            await bench.run(HOLD_CYCLES + 16)
            excused = await bench.run(FRAME_CYCLES, until=lambda now: now["LOCK"] == 1 and bench.last_cycle.late)
            bench.check("held_past_window", excused is not None and bench.now["LOCK"] == 1,
                        f"LOCK {bench.now['LOCK']} with a late cycle {excused} cycles after the hold")
            await bench.run(8)
            await ring_step(bench, ring, 1.5, "pursuit")
    bench.finish()


@cocotb.test()
async def offset_end_code(dut):
    bench, watch, stepped = await pursued(dut, "offset_end_code", 1, dac_step=WEAK_DAC_STEP)
    if stepped:
        reached = await bench.run((LCODE_END + 2) * FRAME_CYCLES, until=lambda now: lcode(now) == LCODE_END,
                                  watch=watch)
        falls = list(watch.falls)
        # one loss arms the first pursuit, whose cycles run out once on the way
        bench.check("held_to_end_code", reached is not None and len(falls) == 2 and falls[1][1] == PURSUIT_FRAMES,
                    f"LCODE {lcode(bench.now)}, LOCK fell at {falls} (cycle, LCODE)")
        if reached is not None:
            error = bench.last_cycle.phase_error
            lost = await bench.run(20, until=lambda now: now["LOCK"] == 0)
            bench.check("drops_at_end_code", lost is not None and error > PURSUIT_WINDOW,
                        f"LOCK fell {lost} cycles after LCODE reached {LCODE_END}, phase error {error * 1e12:+.1f} ps")
            failed = await bench.run(3 * FRAME_CYCLES, until=lambda now: now["CAL_FAIL"] == 1)
            bench.check("cal_fail", failed is not None and lcode(bench.now) == LCODE_END,
                        f"CAL_FAIL {bench.now['CAL_FAIL']} at LCODE {lcode(bench.now)}")
    bench.finish()
