#!/usr/bin/env python3
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import cal_netlist
import null
import spicerun
from measure import MeasureError, _checked, print_figures, signed_worst, worst_abs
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
FLOOR_PUMP = 55e-6  # N = 14 with Ip*R1 at -12 %
CODES = 32
# Starting point of the seeded parts' operating points (nominal part at tt): without it the
# operating point at ff and -40 C fell through gmin and source stepping into a transient
# operating point that ran for minutes.
START = ".nodeset v(IBV)=0.3 v(xvcm.pb)=0.43 v(xvcm.g)=0.28 v(xvcm.y)=0.48 v(xvcm.s)=0.25 v(xvcm.vb1)=0.46 v(xvcm.sr)=0.25\n"
SOLVED_CODES = (0, 1, 2, 4, 8, 16, 31)
SUM_TOLERANCE = 2e-9
# Leak DAC inputs and signed codes (LSIGN 0 sources into VX)
DAC_BITS = ["LSIGN", "LMAG3", "LMAG2", "LMAG1", "LMAG0"]
LCODES = null.CODES
NULL_SHUNT = 1e9  # ohm from every node, the null deck's form for points that fail without
SHUNT_TOLERANCE = 5e-9  # spread of the shunts' current at VX between two reference points
N_FIXED = 10.5
N_STEP = 0.75
N_TARGET = 19.5  # n that puts R1*C1 at T/(2K) with nominal passives
# Codes judged either side of the corner's own code: the temperature ends, the seeds' own ratio,
# the calibration's half code and the tracker
CODE_SPAN = 5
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


def failed_run(problem):
    """A failed run named by its log alone, because ngspice's messages in the bench's output would void its run."""
    text = str(problem)
    return text.split(".log: ", 1)[0] + ".log" if ".log: " in text else text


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

def ncode_bits(code):
    """NCODE4 to NCODE0 of a code."""
    return [(code >> (4 - index)) & 1 for index in range(5)]


def bench_lines(code, mult, calsel, mult_wave=None):
    bits = ncode_bits(code)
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


def corner_code(rscale, cscale):
    """Code whose n = 10.5 + 0.75*code brings R1*C1 back to T/(2K) with the corner's passives."""
    if not (rscale > 0 and cscale > 0):
        raise MeasureError("the passive scales must be positive")
    code = round((N_TARGET / (rscale * cscale) - N_FIXED) / N_STEP)
    return int(min(max(code, 0), CODES - 1))


def code_range(code):
    """Codes judged around a corner's own code, first and last, inside 0 to 31."""
    if not 0 <= code < CODES:
        raise MeasureError(f"code {code} lies outside 0 to {CODES - 1}")
    return max(code - CODE_SPAN, 0), min(code + CODE_SPAN, CODES - 1)


def leak_table(leaks):
    """Leak at each code 0 to 31 and with MULT low, from the leaks at SOLVED_CODES and with MULT low.

    At DC the banks do not load G or PB, so each group adds its own current, on or off, and
    every code is the code-0 leak plus the change of each bit that is set. The solved code 31
    must agree with that sum.
    """
    leaks = np.asarray(leaks, dtype=float)
    if leaks.shape != (len(SOLVED_CODES) + 1,):
        raise MeasureError(f"{leaks.size} leaks, not {len(SOLVED_CODES) + 1}")
    if not np.all(np.isfinite(leaks)):
        raise MeasureError("a leak is not finite")
    solved = dict(zip(SOLVED_CODES, leaks))
    change = np.array([solved[1 << bit] - solved[0] for bit in range(5)])
    codes = np.arange(CODES)
    table = solved[0] + ((codes[:, None] >> np.arange(5)) & 1) @ change
    if abs(table[-1] - solved[CODES - 1]) > SUM_TOLERANCE:
        raise MeasureError(f"code 31 reads {solved[CODES - 1] * 1e9:+.2f} nA solved and "
                           f"{table[-1] * 1e9:+.2f} nA as the sum of its bits")
    return table, float(leaks[-1])


def worst_offset(leaks, codes, pump):
    """Static offset of the largest leak over seeds (rows) and the codes first to last, signed."""
    leaks = np.asarray(leaks, dtype=float)
    first, last = codes
    if leaks.ndim != 2 or leaks.shape[1] != CODES or leaks.shape[0] == 0:
        raise MeasureError(f"the leaks need a row of {CODES} codes for each seed")
    if not 0 <= first <= last < CODES:
        raise MeasureError(f"codes {first} to {last} lie outside 0 to {CODES - 1}")
    inside = leaks[:, first:last + 1]
    return static_offset(inside.flat[np.argmax(np.abs(inside))], pump)


def worst_step(leaks):
    """Largest change of leak between adjacent codes over seeds (rows), signed from the lower code up."""
    leaks = np.asarray(leaks, dtype=float)
    if leaks.ndim != 2 or leaks.shape[1] != CODES or leaks.shape[0] == 0:
        raise MeasureError(f"the leaks need a row of {CODES} codes for each seed")
    if not np.all(np.isfinite(leaks)):
        raise MeasureError("a leak is not finite")
    steps = np.diff(leaks, axis=1)
    return float(steps.flat[np.argmax(np.abs(steps))])


def null_codes(total):
    """Codes that the servo settles between from its reset code 0, for the total current into VX at each LCODE.

    A total out of VX (negative) makes the pump source more, so UP leads and the servo raises LCODE,
    and a total into VX lowers it. The servo then toggles between the last code of the starting sign
    and the first code past the turn, or stops at an end code that still points outward. The
    residual is the total at the worse of the two codes, A into VX.
    """
    total = np.asarray(total, dtype=float)
    if total.shape != (len(LCODES),):
        raise MeasureError(f"{total.size} totals, not one for each of the {len(LCODES)} codes")
    if not np.all(np.isfinite(total)):
        raise MeasureError("a total current is not finite")
    index = LCODES.index(0)
    sign = np.sign(total[index])
    if sign == 0:
        return null.Settled(0, 0, 0.0, False)
    step = 1 if sign < 0 else -1
    while 0 <= index + step < len(LCODES) and np.sign(total[index + step]) == sign:
        index += step
    following = index + step
    if not 0 <= following < len(LCODES):
        return null.Settled(LCODES[index], LCODES[index], float(total[index]), True)
    if total[following] == 0:
        return null.Settled(LCODES[following], LCODES[following], 0.0, False)
    low, high = sorted((index, following))
    worse = max((low, high), key=lambda point: abs(total[point]))
    return null.Settled(LCODES[low], LCODES[high], float(total[worse]), False)


def null_points(own, codes):
    """(NCODE, LCODE) points of a seed's null deck in solving order.

    Every LCODE at NCODE own, then the code of codes farthest from own at the first LCODE, which
    checks the sum of null_totals.
    """
    first, last = codes
    if not first <= own <= last or first == last:
        raise MeasureError(f"code {own} is not inside codes {first} to {last}")
    farthest = first if own - first >= last - own else last
    return [(own, lcode) for lcode in LCODES] + [(farthest, LCODES[0])]


def printed_totals(log, points, partial=False):
    """{(NCODE, LCODE): A into VX} of the lines 'null NCODE LCODE AMPS' of a run, each point exactly once.

    With partial, a point whose operating point failed (printed with no value) is left out rather
    than refused, and so is a point never printed.
    """
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "null":
            continue
        if partial and len(words) == 3:
            continue
        try:
            if len(words) != 4:
                raise ValueError
            point, amps = (int(words[1]), int(words[2])), float(words[3])
        except ValueError as problem:
            raise MeasureError(f"a garbled total: {line.strip()}") from problem
        if point in found:
            raise MeasureError(f"point {point} was printed twice")
        if point not in points or not np.isfinite(amps):
            raise MeasureError(f"point {point} is not one of the run's or not finite")
        found[point] = amps
    if not partial and len(found) != len(points):
        raise MeasureError(f"the run printed {len(found)} of {len(points)} totals")
    return found


def shunt_references(points, solved):
    """Two solved points for the shunted form to repeat: the nearest before the first unsolved point
    and after the last, in solving order, or else the first solved ones."""
    pending = [index for index, point in enumerate(points) if point not in solved]
    if not pending:
        raise MeasureError("every point is solved")
    before = [point for point in points[:pending[0]] if point in solved][-1:]
    after = [point for point in points[pending[-1] + 1:] if point in solved][:1]
    references = before + after
    references += [point for point in points if point in solved and point not in references][:2 - len(references)]
    if len(references) < 2:
        raise MeasureError(f"{len(references)} points were solved without shunts, and the shunts' current needs two")
    return references


def shunt_current(plain, shunted, references):
    """Current that the shunts add at VX: the mean change at the reference points, which must agree."""
    moved = [shunted[point] - plain[point] for point in references]
    if len(moved) < 2 or not np.all(np.isfinite(moved)):
        raise MeasureError("the shunts' current needs two finite reference points")
    if max(moved) - min(moved) > SHUNT_TOLERANCE:
        raise MeasureError(f"the shunts move the current at VX by {min(moved) * 1e9:+.2f} to {max(moved) * 1e9:+.2f} nA "
                           "between the reference points")
    return float(np.mean(moved))


def null_totals(found, leaks, own, codes):
    """Total current into VX (A) at every LCODE for each NCODE of codes first to last, as rows.

    found holds a seed's null deck points, and leaks its multiplier's leak at each of the 32 codes.
    The multiplier and the DAC meet only at held nodes, so each row is the row at NCODE own moved by
    the multiplier's change of leak. The check point of null_points must agree with that sum within
    SUM_TOLERANCE.
    """
    leaks = np.asarray(leaks, dtype=float)
    if leaks.shape != (CODES,) or not np.all(np.isfinite(leaks)):
        raise MeasureError(f"the leaks need {CODES} finite codes")
    points = null_points(own, codes)
    missing = [point for point in points if point not in found]
    if missing:
        raise MeasureError(f"{len(missing)} of the null deck's points are missing")
    first, last = codes
    base = np.array([found[(own, lcode)] for lcode in LCODES])
    rows = np.array([base + leaks[code] - leaks[own] for code in range(first, last + 1)])
    check, lcode = points[-1]
    summed = rows[check - first][LCODES.index(lcode)]
    if abs(summed - found[points[-1]]) > SUM_TOLERANCE:
        raise MeasureError(f"NCODE {check} at LCODE {lcode} reads {found[points[-1]] * 1e9:+.2f} nA solved and "
                           f"{summed * 1e9:+.2f} nA as the sum")
    return rows


def code_commands(vdd, fresh):
    """Control lines that solve the operating point at SOLVED_CODES and then with MULT low, printing the VX current.

    With fresh, every point starts from scratch (reset) rather than from the previous point's solution.
    """
    commands = []
    for point, code in enumerate(SOLVED_CODES + (0,)):
        bits = ncode_bits(code)
        mult = point < len(SOLVED_CODES)
        commands += ["reset"] if fresh else []
        commands += [f"alter V{name} dc={vdd * bit:.4f}" for name, bit in zip(CODE_BITS, bits)]
        commands += [f"alter VMULT dc={vdd * mult:.4f}", "op", f"echo leak {point} $&vx#branch"]
    return commands


def printed_leaks(log):
    """The leaks that the code commands printed as 'leak POINT AMPS', each exactly once, in order."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "leak":
            point = int(words[1])
            if point in found:
                raise MeasureError(f"point {point} was printed twice")
            found[point] = float(words[2])
    if sorted(found) != list(range(len(SOLVED_CODES) + 1)):
        raise MeasureError(f"the run printed {len(found)} of {len(SOLVED_CODES) + 1} leaks")
    return np.array([found[point] for point in range(len(SOLVED_CODES) + 1)])


def seeded_lines(seed, cell="vcm"):
    """A cell with the offsets of one seed, from the cell's own stream; None is nominal."""
    stream = None if seed is None else (seed, spicerun.LEAF_CELLS.index(cell))
    text, _ = cal_netlist.flat_cell(cal_netlist.leaf_text([cell]), cell, stream)
    return text


def seeded_sweep_run(seed):
    """Current that a seeded vcm puts into VX at VMID at every code in narrow mode, then with MULT low."""
    deck = header_text() + seeded_lines(seed) + bench_lines(0, 1, 0) + START + f"VX VX 0 {VMID}\n.op\n"
    folder = work_folder(f"vcm_sweep_seed{seed}")
    # Each point starts from the previous one's solution, which halves the CPU time, and the
    # part is solved again from scratch at every point if that fails (seen at code 31 at tt).
    try:
        log, _ = run_deck(deck, folder, "op", commands=code_commands(corner_param("vdd"), False))
    except SimulationError as problem:
        note(f"seed {seed}: code sweep solved again from scratch at every point after {failed_run(problem)}")
        log, _ = run_deck(deck, folder, "fresh", commands=code_commands(corner_param("vdd"), True))
    # vx#branch flows from VX through the source, so it is the current that the vcm puts into VX
    return leak_table(printed_leaks(log))


def seeded_ratio_run(seed, code):
    """n of a seeded vcm at one code, from the capacitance at VX at 1 MHz."""
    deck = (header_text() + seeded_lines(seed) + bench_lines(code, 1, 0) + START
            + f"VX VX 0 dc {VMID} ac 1\n.ac dec 20 500k 2meg\n")
    _, data = run_deck(deck, work_folder(f"vcm_ratio_seed{seed}"), "ac",
                       signals=["real(i(vx))", "imag(i(vx))"])
    current = -(data["real(i(vx))"] + 1j * data["imag(i(vx))"])
    _, capacitance = series_model(data["frequency"], np.ones_like(current), current, 1e6)
    return capacitance / (CA * corner_param("cscale"))


def null_deck(seed, point, shunt=None):
    """The seed's multiplier and leak DAC in narrow mode at one (NCODE, LCODE) point, VX held at VMID.

    Both cells sit on one IBV, which an ideal buffer copies from its diode, because with the diode on
    IBV itself the operating point of seed 1 at LCODE 0 ended in "trouble with node ibv" at ff.
    """
    ncode, lcode = point
    bits = ncode_bits(ncode)
    lines = ["VDD VDD 0 {vdd}",
             "IBV 0 IBVREF 2u",
             "NBIAS IBVREF IBVREF 0 0 nmos_lvt nfin=2 l=40n",
             "EIBV IBV 0 IBVREF 0 1",
             "VMULT MULT 0 {vdd}",
             "VCALSEL CALSEL 0 0"]
    lines += [f"V{name} {name} 0 {{vdd*{bit}}}" for name, bit in zip(CODE_BITS, bits)]
    lines += [f"V{name} {name} 0 {{vdd*{bit}}}" for name, bit in zip(DAC_BITS, null.code_bits(lcode))]
    lines += ["XVCM VX " + " ".join(CODE_BITS) + " MULT CALSEL IBV VDD 0 vcm",
              "XDAC VX " + " ".join(DAC_BITS) + " MULT CALSEL IBV VDD 0 leakdac",
              ".nodeset v(IBVREF)=0.3",
              f"VX VX 0 {VMID}"]
    if shunt:
        lines.append(f".option rshunt={shunt:g}")
    return header_text() + seeded_lines(seed) + seeded_lines(seed, "leakdac") + "\n".join(lines) + "\n.op\n"


def null_commands(vdd, points):
    """Control lines that print the current into VX at each point, the first solved by the deck's own .op.

    The later points go without ngspice's transient operating point, so each is a DC solution, and
    one that fails fails in seconds rather than minutes.
    """
    commands = ["optran 1 1 1 0 0 0"]
    for index, (ncode, lcode) in enumerate(points):
        if index:
            bits = ncode_bits(ncode) + null.code_bits(lcode)
            commands += [f"alter V{name} dc={vdd * bit:.4f}" for name, bit in zip(CODE_BITS + DAC_BITS, bits)]
            commands.append("op")
        commands.append(f"echo null {ncode} {lcode} $&vx#branch")
    return commands


def seeded_null_run(seed, own, codes):
    """Current into VX of a seed's multiplier and leak DAC at the points of null_points, {(NCODE, LCODE): A}.

    A point whose operating point fails is solved again with every node shunted by NULL_SHUNT, and
    the shunts' current at VX is taken out as measured at two points that both forms solved.
    """
    points = null_points(own, codes)
    vdd = corner_param("vdd")
    folder = work_folder(f"vcm_null_seed{seed}")
    try:
        log, _ = run_deck(null_deck(seed, points[0]), folder, "null", commands=null_commands(vdd, points))
        return printed_totals(log, points)
    except SimulationError:
        # The failed run's messages stay in its log, because quoted here they would void the bench's run.
        if not (folder / "null.log").exists():
            raise
        found = printed_totals((folder / "null.log").read_text(), points, partial=True)

    # At ff the model returned NaN at two points of seed 5, which solved with the shunts. In that
    # hand run (schematic) the shunts moved the current at VX by 87 nA, the same within 0.2 nA at
    # LCODE 11 and 14, so their current is measured beside the failed points and taken out.
    references = shunt_references(points, found)
    pending = [point for point in points if point not in found]
    note(f"seed {seed}: {len(pending)} points of the null deck failed ({folder / 'null.log'}), so they are "
         f"solved again with rshunt {NULL_SHUNT:g} beside {references[0]} and {references[1]}")
    again = [references[0], *pending, references[1]]
    try:
        log, _ = run_deck(null_deck(seed, again[0], NULL_SHUNT), folder, "null_shunted", commands=null_commands(vdd, again))
    except SimulationError:
        raise SimulationError(f"seed {seed}: the null deck failed with the shunts too ({folder / 'null_shunted.log'})") from None
    shunted = printed_totals(log, again)
    moved = shunt_current(found, shunted, references)
    note(f"seed {seed}: the shunts add {moved * 1e9:+.1f} nA at VX, taken out")
    found.update({point: shunted[point] - moved for point in pending})
    return found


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
    cpu = os.times()
    cscale = corner_param("cscale")
    own_code = corner_code(corner_param("rscale"), cscale)
    judged = code_range(own_code)
    # the null decks first, because they are the longest
    jobs = {f"null{seed}": (seeded_null_run, seed, own_code, judged) for seed in OFFSET_SEEDS}
    jobs |= {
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
    jobs.update({f"sweep{seed}": (seeded_sweep_run, seed) for seed in OFFSET_SEEDS})
    jobs.update({f"ratio{seed}": (seeded_ratio_run, seed, own_code) for seed in OFFSET_SEEDS})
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

    # Leaks are currents into VX, so a positive one moves FB early
    leaks = np.array([results[f"sweep{seed}"][0] for seed in OFFSET_SEEDS])
    note(f"mismatch: vcm offsets from stream (seed, {spicerun.LEAF_CELLS.index('vcm')}), seeds "
         f"{OFFSET_SEEDS[0]} to {OFFSET_SEEDS[-1]}, delvtrand of {cal_netlist.SIGMA * 1e3:g} mV on every instance")
    for seed, row in zip(OFFSET_SEEDS, leaks):
        note(f"seed {seed}: leak into VX at VX {VMID} V by code 0 to 31, nA: " + " ".join(f"{leak * 1e9:+.0f}" for leak in row))
        note(f"seed {seed}: leak with MULT low {results[f'sweep{seed}'][1] * 1e9:+.1f} nA, "
             f"n {results[f'ratio{seed}']:.3f} at code {own_code}")
    note(f"offset before the null judged over codes {judged[0]} to {judged[1]}, around code {own_code} "
         f"that the corner's passives ask for, at Ip {FLOOR_PUMP * 1e6:.0f} uA")

    # Offset after the null, by seed and code
    note(f"null: leakdac offsets from stream (seed, {spicerun.LEAF_CELLS.index('leakdac')}), both cells on one IBV, "
         f"MULT high, VX at {VMID} V, offsets at Ip {FLOOR_PUMP * 1e6:.0f} uA")
    after = []
    for seed, row in zip(OFFSET_SEEDS, leaks):
        found = results[f"null{seed}"]
        totals = null_totals(found, row, own_code, judged)
        note(f"seed {seed}: leak plus DAC into VX at code {own_code} by LCODE {LCODES[0]} to {LCODES[-1]}, nA: "
             + " ".join(f"{found[(own_code, lcode)] * 1e9:+.0f}" for lcode in LCODES))
        settled = [null_codes(total) for total in totals]
        offsets = [static_offset(settle.residual, FLOOR_PUMP) for settle in settled]
        note(f"seed {seed}: LCODE settles between, by code {judged[0]} to {judged[1]}: "
             + " ".join(f"{settle.low}/{settle.high}{' (end)' if settle.outward else ''}" for settle in settled))
        note(f"seed {seed}: offset after the null, ps: " + " ".join(f"{offset * 1e12:+.1f}" for offset in offsets)
             + f", worst {signed_worst(offsets) * 1e12:+.1f}")
        after += offsets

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
        "vcm_offset_ps": signed_worst(after) * 1e12,
        "offset_before_null_ps": worst_offset(leaks, judged, FLOOR_PUMP) * 1e12,
        "leak_step_na": worst_step(leaks) * 1e9,
        "acq_c_err_pct": hold_errors[np.argmax(np.abs(hold_errors))],
        "switch_step_mv": max(switched, key=abs) * 1e3,
    }
    print_figures(figures)
    done = os.times()
    spent = sum(done[:4]) - sum(cpu[:4])
    note(f"vcm bench at {spicerun.corner_name()}: {time.time() - started:.0f} s wall, "
         f"{spent / 60:.1f} CPU-minutes (ngspice and Python)")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, cal_netlist.NetlistError, ValueError) as problem:
        note(f"vcm bench failed: {failed_run(problem)}")
        sys.exit(1)
