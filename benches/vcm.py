#!/usr/bin/env python3
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import cal_netlist
import spicerun
from measure import MeasureError, _checked, worst_abs
from spicerun import SimulationError, corner_param, header_text, netlist_text, run_deck, work_folder

CA = 19.2e-12
C2 = 1.28e-12
VMID = 0.35
PUMP = 72e-6
PULSE_WIDTH = 100e-12
EDGE = 20e-12
PERIOD = 4e-9
PULSES = 5
SETTLE_BAND = 5e-3
RING_BAND = 1e-3
SMOOTHING = 2e-9
RING_WINDOW = (2e-9, 10e-9)
RING_PULSES = ((1e-9, 100e-12), (21e-9, 1e-9))
RING_STOP = 41e-9
CODE_BITS = ["NCODE4", "NCODE3", "NCODE2", "NCODE1", "NCODE0"]
OFFSET_SEEDS = (1, 2, 3, 4, 5)
OFFSET_CODES = (12, 31)
SMALLEST_PUMP = 7 * 9e-6  # N = 14, before the 1/rscale of the replica
# Acquisition runs with MULT low carry the current through R1 after a 1 ns phase error
HOLD_CURRENT = 20e-6
HOLD_STEPS = ((10e-9, 50e-9, 1), (110e-9, 150e-9, -1))
HOLD_STEP_STOP = 210e-9
HOLD_SETTLE = 20e-9                  # the current into VX settles with R1*C2, about 4 ns at ss
HOLD_RAMPS = ((10e-9, 210e-9, 1), (260e-9, 460e-9, -1))
HOLD_RAMP_STOP = 510e-9
SWITCH_TIMES = (20e-9, 120e-9)       # MULT rises, then falls
SWITCH_STOP = 160e-9
SWITCH_WINDOW = 5e-9
SWITCH_SETTLE = 25e-9


def note(text):
    print(text, file=sys.stderr)


# MEASUREMENTS

def series_model(frequency, voltage, current, at):
    """Series R and C of an impedance V/I, interpolated at frequency at."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(voltage, dtype=complex) / np.asarray(current, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    if not np.all(np.isfinite(impedance)):
        raise ValueError("the impedance is not finite")
    resistance = np.interp(at, frequency, impedance.real)
    reactance = np.interp(at, frequency, impedance.imag)
    if reactance >= 0:
        raise ValueError("the impedance is not capacitive")
    return resistance, -1.0 / (2 * np.pi * at * reactance)


def settle_time(time_points, value, target, band, start):
    """Time from start until value last enters target +- band and stays there."""
    time_points, value = _checked(time_points, value)
    after = time_points >= start
    if not np.any(after) or abs(value[-1] - target) > band:
        raise ValueError("the waveform does not end inside the band")
    outside = np.nonzero(after & (np.abs(value - target) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    return time_points[last + 1] - start


def ripple(time_points, value, smoothing, begin, end, step=1e-12):
    """Peak-to-peak of value minus its centred moving average, between begin and end."""
    time_points, value = _checked(time_points, value)
    if begin - smoothing / 2 < time_points[0] or end + smoothing / 2 > time_points[-1]:
        raise ValueError("the ripple window runs off the waveform")
    grid = np.arange(begin - smoothing / 2, end + smoothing / 2 + step / 2, step)
    sampled = np.interp(grid, time_points, value)
    width = int(round(smoothing / step)) | 1
    smooth = np.convolve(sampled, np.ones(width) / width, mode="same")
    inside = (grid >= begin) & (grid <= end)
    residual = (sampled - smooth)[inside]
    return float(residual.max() - residual.min())


def window_mean(time_points, value, begin, end):
    time_points, value = _checked(time_points, value)
    inside = (time_points >= begin) & (time_points <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {begin:g} and {end:g} s")
    return float(np.mean(value[inside]))


def pwl_charge(points, time_points):
    """Charge a PWL current of (time, amps) points has delivered at each of time_points."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 2 or not np.all(np.isfinite(points)):
        raise ValueError("the current needs two (time, amps) points or more")
    knots, amps = points.T
    if np.any(np.diff(knots) <= 0):
        raise ValueError("the current's times must rise")
    delivered = np.concatenate([[0.0], np.cumsum(np.diff(knots) * (amps[1:] + amps[:-1]) / 2)])
    time_points = np.asarray(time_points, dtype=float)
    index = np.clip(np.searchsorted(knots, time_points, side="right") - 1, 0, knots.size - 2)
    step = np.clip(time_points - knots[index], 0.0, None)
    slope = (amps[index + 1] - amps[index]) / (knots[index + 1] - knots[index])
    inside = np.where(time_points < knots[0], 0.0, delivered[index] + step * (amps[index] + slope * step / 2))
    return np.where(time_points > knots[-1], delivered[-1] + (time_points - knots[-1]) * amps[-1], inside)


def seen_capacitance(time_points, vx, vctrl, charge, c2, begin, end):
    """Capacitance at VX between begin and end: the charge into VCTRL less C2's share, over the move of VX."""
    time_points, vx = _checked(time_points, vx)
    _, vctrl = _checked(time_points, vctrl)
    _, charge = _checked(time_points, charge)
    if not time_points[0] <= begin < end <= time_points[-1]:
        raise ValueError(f"{begin:g} to {end:g} s lies outside the run")
    if not c2 >= 0:
        raise ValueError("C2 must not be negative")
    at = np.array([begin, end])
    moved = np.diff(np.interp(at, time_points, vx))[0]
    into_vx = np.diff(np.interp(at, time_points, charge))[0] - c2 * np.diff(np.interp(at, time_points, vctrl))[0]
    if moved == 0 or into_vx == 0:
        raise ValueError("VX or its charge did not move")
    return into_vx / moved


def switch_step(time_points, vx, at, settle, window):
    """Move of VX at a switch: its mean from settle after at, less its mean over the window before at."""
    time_points, vx = _checked(time_points, vx)
    if at - window < time_points[0] or at + settle + window > time_points[-1]:
        raise ValueError(f"the windows around {at:g} s run off the waveform")
    after = window_mean(time_points, vx, at + settle, at + settle + window)
    return after - window_mean(time_points, vx, at - window, at)


# DECKS

def bench_lines(code, mult, calsel, mult_wave=None):
    bits = [(code >> (4 - index)) & 1 for index in range(5)]
    lines = ["VDD VDD 0 {vdd}",
             "IBV 0 IBV 2u",
             "NBIAS IBV IBV 0 0 nmos_lvt nfin=2 l=40n",
             f"VMULT MULT 0 {mult_wave or f'{{vdd*{mult}}}'}",
             f"VCALSEL CALSEL 0 {{vdd*{calsel}}}"]
    lines += [f"V{name} {name} 0 {{vdd*{bit}}}" for name, bit in zip(CODE_BITS, bits)]
    lines.append("XVCM VX " + " ".join(CODE_BITS) + " MULT CALSEL IBV VDD 0 vcm")
    return "\n".join(lines) + "\n"


def ac_run(label, code, mult, calsel=0):
    # The bias diode starts near its operating point, because with MULT low at ff gmin stepping
    # otherwise ends in "trouble with node ibv". The transient runs go without it, because it moves
    # the operating point of their floating filter nodes.
    deck = (header_text() + netlist_text(["vcm"]) + bench_lines(code, mult, calsel)
            + f".nodeset v(IBV)=0.3\nVX VX 0 dc {VMID} ac 1\n.ac dec 20 10k 100meg\n")
    _, data = run_deck(deck, work_folder(f"vcm_ac_{label}"), "ac",
                       signals=["real(i(vx))", "imag(i(vx))"])
    current = -(data["real(i(vx))"] + 1j * data["imag(i(vx))"])
    resistance, capacitance = series_model(data["frequency"], np.ones_like(current), current, 1e6)
    return {"resistance": resistance, "capacitance": capacitance}


def leak_run(label, mult):
    deck = (header_text() + netlist_text(["vcm"]) + bench_lines(12, mult, 0)
            + f"VX VX 0 {VMID}\n.dc VX 0.15 0.55 0.01\n")
    _, data = run_deck(deck, work_folder(f"vcm_leak_{label}"), "dc", signals=["i(vx)", "i(vdd)"])
    if data["v-sweep"].size != 41:
        raise SimulationError("the leak sweep is incomplete")
    return worst_abs(data["i(vx)"]), -float(np.interp(VMID, data["v-sweep"], data["i(vdd)"]))


def operating_current(log, name):
    """A current that ngspice printed as 'name = value'; missing or repeated is an error."""
    found = [line for line in log.splitlines() if line.strip().lower().startswith(f"{name} = ")]
    if len(found) != 1:
        raise SimulationError(f"{name} was printed {len(found)} times, not once")
    value = float(found[0].split("=", 1)[1])
    if not np.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    return value


def static_offset(leak, pump):
    """Phase offset that makes the pump supply the leak once a reference period."""
    if not pump > 0:
        raise ValueError("the pump current must be positive")
    return leak * PERIOD / pump


def seeded_leak_run(seed, code):
    """Current that the vcm draws from VX at VMID in narrow mode, with the offsets of one seed."""
    text, _ = cal_netlist.flat_cell(cal_netlist.leaf_text(["vcm"]), "vcm", (seed, 3))
    deck = header_text() + text + bench_lines(code, 1, 0) + f"VX VX 0 {VMID}\n.op\n"
    log, _ = run_deck(deck, work_folder(f"vcm_leak_seed{seed}_code{code}"), "op", commands=["print i(vx)"])
    return -operating_current(log, "i(vx)")


def r1_run():
    deck = (header_text() + netlist_text(["lpf"]) + "VDD VDD 0 {vdd}\n"
            + "XLPF VCTRL VX VMID 0 0 VDD 0 lpf\n"
            + f"VMID VMID 0 {VMID}\nVC VCTRL 0 {VMID + 0.005}\nVX VX 0 {VMID - 0.005}\n"
            + f".dc VC {VMID + 0.005} {VMID + 0.006} 0.001\n")
    _, data = run_deck(deck, work_folder("vcm_r1"), "dc", signals=["i(vx)"])
    current = data["i(vx)"][0]
    if not current > 0:
        raise SimulationError("no current through R1")
    return 0.01 / current


def preset_run():
    deck = (header_text() + netlist_text(["lpf"]) + "VDD VDD 0 {vdd}\n"
            + "XLPF VCTRL VX VMID PRESET CALSEL VDD 0 lpf\n"
            + f"VMID VMID 0 {VMID}\nVX VX 0 {VMID}\nVCALSEL CALSEL 0 {{vdd}}\n"
            + f"VPRESET PRESET 0 pulse(0 {{vdd}} 1n {EDGE} {EDGE} 1u 2u)\n"
            + ".ic v(vctrl)=0\n.options abstol=1e-13 chgtol=1e-18\n.tran 2p 60n uic\n")
    _, data = run_deck(deck, work_folder("vcm_preset"), "tran", signals=["v(vctrl)"])
    return settle_time(data["time"], data["v(vctrl)"], VMID, SETTLE_BAND, 1e-9 + EDGE / 2)


def step_run(label, pumped):
    """Pump pulses through R1 into the vcm at code 12: a train up, then a train down."""
    up_start, down_start = 2e-9, 42e-9
    if pumped:
        pump = (f"IUP 0 VCTRL pulse(0 {PUMP} {up_start} {EDGE} {EDGE} {PULSE_WIDTH} {PERIOD} {PULSES})\n"
                f"IDN VCTRL 0 pulse(0 {PUMP} {down_start} {EDGE} {EDGE} {PULSE_WIDTH} {PERIOD} {PULSES})\n")
    else:
        pump = ""
    deck = (header_text() + netlist_text(["vcm", "lpf"]) + bench_lines(12, 1, 0)
            + "XLPF VCTRL VX VCTRL 0 0 VDD 0 lpf\n" + pump
            + ".options abstol=1e-13 chgtol=1e-18\n.tran 2p 82n 0 10p\n")
    _, data = run_deck(deck, work_folder(f"vcm_step_{label}"), "tran", signals=["v(vx)", "v(vctrl)"])
    t, vx = data["time"], data["v(vx)"]
    if t[-1] < 81.9e-9:
        raise SimulationError("the step run stopped early")
    return [window_mean(t, vx, begin, begin + 2e-9) for begin in (0.0, 38e-9, 78e-9)]


def ring_run():
    """Single pump pulses into VCTRL with VX behind R1, as the closed loop drives it."""
    # VMID is tied to VCTRL in the pumped runs, because a VMID source beside an open preset switch
    # stops the step control at chgtol=1e-18 with "timestep too small"
    pump = "IUP 0 VCTRL pwl(0 0"
    for start, width in RING_PULSES:
        pump += f" {start} 0 {start + EDGE} {PUMP} {start + EDGE + width} {PUMP} {start + 2 * EDGE + width} 0"
    deck = (header_text() + netlist_text(["vcm", "lpf"]) + bench_lines(12, 1, 0)
            + "XLPF VCTRL VX VCTRL 0 0 VDD 0 lpf\n" + pump + ")\n"
            + f".ic v(vctrl)={VMID} v(vx)={VMID}\n"
            + ".options abstol=1e-13 chgtol=1e-18\n"
            + f".tran 1p {RING_STOP + 1e-9} 0 10p\n")
    _, data = run_deck(deck, work_folder("vcm_ring"), "tran", signals=["v(vx)", "v(vctrl)"])
    t, vx = data["time"], data["v(vx)"]
    if t[-1] < RING_STOP:
        raise SimulationError("the ring run stopped early")
    rings, settles = [], []
    following = [start for start, _ in RING_PULSES[1:]] + [RING_STOP]
    for (start, width), after in zip(RING_PULSES, following):
        end = start + 2 * EDGE + width
        rings.append(ripple(t, vx, SMOOTHING, end + RING_WINDOW[0], end + RING_WINDOW[1]))
        segment = (t >= end) & (t <= after - 1e-9)
        final = window_mean(t, vx, after - 3e-9, after - 1e-9)
        settles.append(settle_time(t[segment], vx[segment], final, RING_BAND, end))
    return max(rings), max(settles)


def filter_deck(stop, drive="", mult_wave=None):
    """The vcm at code 12 behind R1 and C2, MULT low unless mult_wave is given, with drive's lines."""
    return (header_text() + netlist_text(["vcm", "lpf"]) + bench_lines(12, 0, 0, mult_wave=mult_wave)
            + "XLPF VCTRL VX VCTRL 0 0 VDD 0 lpf\n" + drive
            + f".ic v(vctrl)={VMID} v(vx)={VMID}\n.options abstol=1e-13 chgtol=1e-18\n"
            + f".tran 2p {stop:.6e} 0 20p\n")


def hold_deck(points, stop):
    """The vcm at code 12 with MULT low, behind R1 and C2, with a PWL current into VCTRL."""
    wave = " ".join(f"{time:.6e} {amps:.6e}" for time, amps in points)
    return filter_deck(stop, drive=f"IDRIVE 0 VCTRL pwl({wave})\n")


def pulse_points(pulses, top):
    """PWL of (start, end, sign) pulses: steps with EDGE when top is False, triangles when True."""
    points = [(0.0, 0.0)]
    for start, end, sign in pulses:
        amps = sign * HOLD_CURRENT
        if top:
            points += [(start, 0.0), ((start + end) / 2, amps), (end, 0.0)]
        else:
            points += [(start, 0.0), (start + EDGE, amps), (end, amps), (end + EDGE, 0.0)]
    return points


def hold_run(label, pulses, top, stop, windows):
    """Capacitance at VX with MULT low over each window, and the worst move of the sense node S."""
    points = pulse_points(pulses, top)
    _, data = run_deck(hold_deck(points, stop), work_folder(f"vcm_hold_{label}"), "tran",
                       signals=["v(vx)", "v(vctrl)", "v(xvcm.s)"])
    t = data["time"]
    if t[-1] < stop * 0.999:
        raise SimulationError(f"the {label} run stopped early")
    charge = pwl_charge(points, t)
    c2 = C2 * corner_param("cscale")
    found = [seen_capacitance(t, data["v(vx)"], data["v(vctrl)"], charge, c2, begin, end) for begin, end in windows]
    first = pulses[0][0]
    rest = window_mean(t, data["v(xvcm.s)"], first - 5e-9, first)
    return found, worst_abs(data["v(xvcm.s)"] - rest)


def switch_run():
    """VX with no current while MULT rises and falls: the step that each switch leaves."""
    rise, fall = SWITCH_TIMES
    wave = f"pwl(0 0 {rise:.6e} 0 {rise + EDGE:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + EDGE:.6e} 0)"
    _, data = run_deck(filter_deck(SWITCH_STOP, mult_wave=wave), work_folder("vcm_switch"), "tran", signals=["v(vx)"])
    t = data["time"]
    if t[-1] < SWITCH_STOP * 0.999:
        raise SimulationError("the switch run stopped early")
    return [switch_step(t, data["v(vx)"], at, SWITCH_SETTLE, SWITCH_WINDOW) for at in SWITCH_TIMES]


# BENCH

def main():
    started = time.time()
    cscale = corner_param("cscale")
    jobs = {
        "ac0": (ac_run, "code0", 0, 1), "ac12": (ac_run, "code12", 12, 1),
        "ac31": (ac_run, "code31", 31, 1), "acm0": (ac_run, "mult0", 12, 0),
        "leak": (leak_run, "mult1", 1), "leakm0": (leak_run, "mult0", 0),
        "r1": (r1_run,), "preset": (preset_run,),
        "step": (step_run, "pumped", True), "still": (step_run, "still", False),
        "ring": (ring_run,), "accal": (ac_run, "calsel", 12, 0, 1),
        "holdstep": (hold_run, "step", HOLD_STEPS, False, HOLD_STEP_STOP,
                     [(end - HOLD_SETTLE, end) for _, end, _ in HOLD_STEPS]
                     + [(start, end) for start, end, _ in HOLD_STEPS]),
        "holdramp": (hold_run, "ramp", HOLD_RAMPS, True, HOLD_RAMP_STOP, [(start, end) for start, end, _ in HOLD_RAMPS]),
        "switch": (switch_run,),
    }
    jobs.update({f"seed{seed}_{code}": (seeded_leak_run, seed, code) for seed in OFFSET_SEEDS for code in OFFSET_CODES})
    # Pin the init folder once, because run_deck rewrites it on every call and a parallel run can read it half written
    os.environ["SPICE_USERINIT_DIR"] = spicerun._environment()["SPICE_USERINIT_DIR"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(job[0], *job[1:]) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    ca = CA * cscale
    c1 = results["ac12"]["capacitance"]
    charge = PULSES * PUMP * (PULSE_WIDTH + EDGE)
    expected = charge / (c1 + C2 * cscale)
    pumped, still = np.array(results["step"]), np.array(results["still"])
    moved = pumped - still
    errors = [(moved[1] - moved[0]) / expected - 1, (moved[1] - moved[2]) / expected - 1]

    pump = SMALLEST_PUMP / corner_param("rscale")
    offsets = []
    for seed in OFFSET_SEEDS:
        for code in OFFSET_CODES:
            leak = results[f"seed{seed}_{code}"]
            offsets.append(static_offset(leak, pump))
            note(f"seed {seed}, code {code}: leak {leak * 1e9:+.0f} nA, static offset {offsets[-1] * 1e12:+.1f} ps at Ip {pump * 1e6:.1f} uA")

    steps, step_swing = results["holdstep"]
    ramps, ramp_swing = results["holdramp"]
    note(f"acquisition at code 12 against Ca {ca * 1e12:.2f} pF: {HOLD_CURRENT * 1e6:.0f} uA steps "
         f"{steps[0] * 1e12:.2f} pF up and {steps[1] * 1e12:.2f} pF down over their last {HOLD_SETTLE * 1e9:.0f} ns, "
         f"{steps[2] * 1e12:.2f} and {steps[3] * 1e12:.2f} pF over the whole step, S within {step_swing * 1e3:.1f} mV; "
         f"triangles to {HOLD_CURRENT * 1e6:.0f} uA {ramps[0] * 1e12:.2f} pF up and {ramps[1] * 1e12:.2f} pF down, "
         f"S within {ramp_swing * 1e3:.1f} mV")
    hold_errors = 100 * (np.array(steps[:2] + ramps) / ca - 1)
    note(f"acquisition capacitance error, worst of the steps' ends and the triangles: "
         f"{hold_errors[np.argmax(np.abs(hold_errors))]:+.2f} % of Ca")
    switched = results["switch"]
    note(f"VX step at the mode switch: {switched[0] * 1e3:+.3f} mV as MULT rises, {switched[1] * 1e3:+.3f} mV as it falls")

    figures = {
        "c1_pf_code0": results["ac0"]["capacitance"] * 1e12,
        "c1_pf_code12": c1 * 1e12,
        "c1_pf_code31": results["ac31"]["capacitance"] * 1e12,
        "c1_pf_mult0": results["acm0"]["capacitance"] * 1e12,
        "n_calsel_mult0": results["accal"]["capacitance"] / ca,
        "n_code0": results["ac0"]["capacitance"] / ca,
        "n_code12": c1 / ca,
        "n_code31": results["ac31"]["capacitance"] / ca,
        "rseries_ohm": results["ac12"]["resistance"],
        "leak_na": results["leak"][0] * 1e9,
        "leak_mult0_na": results["leakm0"][0] * 1e9,
        "vx_step_err_pct": 100 * max(errors, key=abs),
        "idd_ua": results["leak"][1] * 1e6,
        "r1_ohm_eff": results["r1"],
        "preset_settle_ns": results["preset"] * 1e9,
        "vx_ring_mv": results["ring"][0] * 1e3,
        "vx_settle_ns": results["ring"][1] * 1e9,
        "vcm_offset_ps": offsets[int(np.argmax(np.abs(offsets)))] * 1e12,
        "acq_c_err_pct": hold_errors[np.argmax(np.abs(hold_errors))],
        "switch_step_mv": max(switched, key=abs) * 1e3,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    note(f"vcm bench at {spicerun.corner_name()}: {time.time() - started:.0f} s wall")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, cal_netlist.NetlistError, ValueError) as problem:
        note(f"vcm bench failed: {problem}")
        sys.exit(1)
