#!/usr/bin/env python3
import copy
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import cal_netlist  # noqa: E402
import measure  # noqa: E402
from measure import signed_worst  # noqa: E402
import null  # noqa: E402
import pfd  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402
from model import params as model_params  # noqa: E402
from model.loop import figures_from_params  # noqa: E402
from model.timedomain import Controller, Plant, cold_start, null_settling, temperature_ramp  # noqa: E402

PERIOD = 4e-9
DIVIDE = 16
VMID = 0.35
C2 = 1.28e-12
R1 = 2.5e3
RC_TARGET = 960e-9
SELECT_16 = "0 vdd 0"                      # NSEL2 NSEL1 NSEL0
PUMP_STEP = 0.05
SINGLE_BITS = [0, 1, 2, 4, 8, 16]
CHECK_CODES = [12, 31]
WINDOW_LAG_PS = list(range(40, 150, 10))      # requested at the FB source
WINDOW_LEAD_PS = list(range(45, 100, 10))     # at the pins
PROBE_BANDS = [16, 8, 24]
LOCK_VCTRLS = [0.15, 0.25, 0.35, 0.45, 0.55]
NEAR = 0.06                                # of the target, where the band search needs a measured band
COLD, HOT = -40.0, 125.0
COLDSTART_CYCLES = 2000                    # 8 us
COLDSTART_PHASES = [0.0, 1e-9, -1e-9, 1.9e-9]   # FB after REF at reset release, s
RAMP_TIME = 0.5e-3                         # each way, so the round trip takes 1 ms
WORKERS = int(os.environ.get("BLOCKS_WORKERS", 2))
BENCH = "blocks"                           # run folders and log lines; the seeds bench sets its own
SEEDS = [1, 2, 3, 4, 5]
SEEDED_CELLS = ("bias", "cp")
GAIN_VCTRLS = (0.30, 0.40)
IP_R1_PLAN = 72e-6 * R1                    # V, at N = 16
SEEDED_DIVIDES = (16, 14)
LEAK_CODES = (0, 1, 2, 4, 8, 16)
LEAK_RUN_CODES = LEAK_CODES + tuple(CHECK_CODES)
LEAK_TOLERANCE = 10e-9                     # A, plus 2 % of the leak, between a simulated and a superposed code


def log(text):
    print(text, file=sys.stderr, flush=True)


def folder(name):
    return spicerun.work_folder(f"{BENCH}/{name}")


def output_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or spicerun.work_folder(BENCH))


def timed(name, function, *args):
    began = time.time()
    result = function(*args)
    log(f"{name}: {time.time() - began:.0f} s")
    return result


# PUMP FROM THE BIAS BLOCK

def pump_deck(up, down, netlist=None):
    """The pump's DC sweep; netlist is the bias and cp text, the merged leaf cells unless given.

    A given netlist is a seeded part, whose bias holds its control input at VMID: near VDD the
    sweep of a flat bias stalled on its reference loop (xbias.y) at ss and -40 C, and IREF does
    not depend on that input.
    """
    bias_control = "VCTRL" if netlist is None else "vbias"
    return (spicerun.header_at_temperature() + (netlist or ring.netlist_text(["bias", "cp"]))
            + "VDD vdd 0 {vdd}\n"
            + f"VCTRL vctrl 0 {VMID}\n"
            + "VM out vctrl 0\n"
            + ("" if netlist is None else f"VBIAS vbias 0 {VMID}\n")
            + spicerun.bias_instance(bias_control) + "\n"
            + f"XCP {'vdd' if up else '0'} {'0' if up else 'vdd'} {'vdd' if down else '0'} {'0' if down else 'vdd'}"
            + f" iref {SELECT_16} vdd out vdd 0 cp\n"
            + ".option rshunt=1e12\n"
            + spicerun.BIAS_ITERATIONS
            + f".dc VCTRL 0 {{vdd}} {PUMP_STEP}\n")


def pump_sweep(up, down, netlist=None, label=""):
    """Current out of the pump into VCTRL (A, signed) against VCTRL, with IREF from the bias block."""
    name = f"pump{label}_up{int(up)}_dn{int(down)}"
    _, data = spicerun.run_deck(pump_deck(up, down, netlist), folder("pump"), name, signals=["v(vctrl)", "i(vm)"])
    vctrl, current = data["v(vctrl)"], data["i(vm)"]
    if vctrl.size < 10 or vctrl[-1] < spicerun.corner_param("vdd") - PUMP_STEP - 1e-6:
        raise spicerun.SimulationError(f"{name}: the sweep did not reach VDD")
    return vctrl, current


PUMP_CASES = (("up", True, False), ("down", False, True), ("idle", False, False))


def seeded_pump_deck(netlist):
    """One seeded part's three pump cases in one DC sweep: three copies of its pump on its bias.

    The copies share the seed's offsets, and IREF feeds only their mirror gates, so each copy
    gives what the part gives alone, while the large seeded bias is solved once instead of three
    times.
    """
    pumps = "".join(
        f"XCP{name} {'vdd' if up else '0'} {'0' if up else 'vdd'} {'vdd' if down else '0'} {'0' if down else 'vdd'}"
        f" iref {SELECT_16} vdd out{name} vdd 0 cp\nVM{name} out{name} vctrl 0\n"
        for name, up, down in PUMP_CASES)
    return (spicerun.header_at_temperature() + netlist
            + "VDD vdd 0 {vdd}\n"
            + f"VCTRL vctrl 0 {VMID}\n"
            + f"VBIAS vbias 0 {VMID}\n"
            + spicerun.bias_instance("vbias") + "\n"
            + pumps
            + ".option rshunt=1e12\n"
            + spicerun.BIAS_ITERATIONS
            + f".dc VCTRL 0 {{vdd}} {PUMP_STEP}\n")


def seeded_pump_sweeps(netlist, label):
    """The up, down and idle sweeps of one seeded part, as pump_sweep gives them."""
    name = f"pump{label}"
    signals = ["v(vctrl)"] + [f"i(vm{case})" for case, _, _ in PUMP_CASES]
    _, data = spicerun.run_deck(seeded_pump_deck(netlist), folder("pump"), name, signals=signals)
    vctrl = data["v(vctrl)"]
    if vctrl.size < 10 or vctrl[-1] < spicerun.corner_param("vdd") - PUMP_STEP - 1e-6:
        raise spicerun.SimulationError(f"{name}: the sweep did not reach VDD")
    return tuple((vctrl, data[f"i(vm{case})"]) for case, _, _ in PUMP_CASES)


def pump_tables(up_sweep, down_sweep, idle_sweep):
    """ip_up and ip_dn as the model takes them, with the sign the transistors gave.

    UP must push current into VCTRL and DN pull it out, so a pump with its inputs swapped gives
    negative tables here, and the model's loop runs away.
    """
    vctrl, up = up_sweep
    _, down = down_sweep
    _, idle = idle_sweep
    if not (vctrl.shape == up.shape == down.shape == idle.shape):
        raise measure.MeasureError("the pump sweeps differ in length")
    ip_up = [(float(v), float(i - i0)) for v, i, i0 in zip(vctrl, up, idle)]
    ip_dn = [(float(v), float(-(i - i0))) for v, i, i0 in zip(vctrl, down, idle)]
    return ip_up, ip_dn, float(np.interp(VMID, vctrl, idle))


# MULTIPLIER AND FILTER

def code_lines(code, mult):
    bits = [(code >> (4 - k)) & 1 for k in range(5)]
    lines = [f"VNC{4 - k} nc{4 - k} 0 {{vdd*{bit}}}" for k, bit in enumerate(bits)]
    lines.append(f"VMULT mult 0 {{vdd*{int(mult)}}}")
    return "\n".join(lines) + "\n"


def vcm_deck(code, mult, analysis):
    return (spicerun.header_at_temperature() + ring.netlist_text(["bias", "vcm"])
            + "VDD vdd 0 {vdd}\n"
            + f"VCTRL vctrl 0 {VMID}\n"
            + spicerun.bias_instance() + "\n"
            + code_lines(code, mult)
            + "VCALSEL calsel 0 0\n"
            + "XVCM vx nc4 nc3 nc2 nc1 nc0 mult calsel ibv vdd 0 vcm\n"
            + spicerun.BIAS_ITERATIONS
            + analysis)


def series_rc(frequency, current, at=1e6):
    """Series R and C of the impedance 1 V / current at frequency at."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at:g} Hz lies outside the AC sweep")
    impedance = 1.0 / np.asarray(current, dtype=complex)
    if not np.all(np.isfinite(impedance)):
        raise measure.MeasureError("the impedance is not finite")
    reactance = np.interp(at, frequency, impedance.imag)
    if reactance >= 0:
        raise measure.MeasureError("the multiplier's impedance is not capacitive")
    return float(np.interp(at, frequency, impedance.real)), float(-1.0 / (2 * np.pi * at * reactance))


def vcm_capacitance(code, mult):
    name = f"ac_code{code}_mult{int(mult)}"
    deck = vcm_deck(code, mult, f"VX vx 0 dc {VMID} ac 1\n.ac dec 10 100k 10meg\n")
    _, data = spicerun.run_deck(deck, folder("vcm"), name, signals=["real(i(vx))", "imag(i(vx))"])
    current = -(data["real(i(vx))"] + 1j * data["imag(i(vx))"])
    return series_rc(data["frequency"], current)


def vcm_leak(code):
    """Current that the multiplier drives into VX held at VMID (A, positive raises VX)."""
    deck = vcm_deck(code, True, f"VX vx 0 {VMID}\n.dc VX {VMID} {VMID + 0.001} 0.001\n")
    _, data = spicerun.run_deck(deck, folder("vcm"), f"leak_code{code}", signals=["i(vx)"])
    return float(data["i(vx)"][0])


def superposed(single):
    """A bank quantity at every code from code 0 and the five one-bit codes: the bank's legs add."""
    base = single[0]
    return [base + sum(single[1 << bit] - base for bit in range(5) if code >> bit & 1)
            for code in range(model_params.NCODES)]


def superposed_ratios(single, ca):
    """n for every code from code 0 and the five one-bit codes."""
    return [value / ca for value in superposed(single)]


def r1_effective():
    """R1 with the calibration switch in series, from 10 mV across the filter."""
    deck = (spicerun.header_at_temperature() + spicerun.netlist_text(["lpf"]) + "VDD vdd 0 {vdd}\n"
            + "XLPF vctrl vx vmid 0 0 vdd 0 lpf\n"
            + f"VMID vmid 0 {VMID}\nVC vctrl 0 {VMID + 0.005}\nVX vx 0 {VMID - 0.005}\n"
            + f".dc VC {VMID + 0.005} {VMID + 0.006} 0.001\n")
    _, data = spicerun.run_deck(deck, folder("lpf"), "r1", signals=["i(vx)"])
    current = float(data["i(vx)"][0])
    if not current > 0:
        raise spicerun.SimulationError("no current through R1")
    return 0.01 / current


# LOCK WINDOW

def window_run(name, errors_ps, seed=None):
    """Detector and lock window for one cycle at each requested error; returns the judged rows and the pin offset."""
    wanted = np.array([0.0] + list(errors_ps)) * 1e-12
    references = pfd.START + PERIOD * np.arange(wanted.size)
    stop = references[-1] + PERIOD / 2 + 0.2e-9
    deck = pfd.deck(references + wanted, stop)
    if seed is not None:
        deck = seeded_detector(deck, seed)
    _, data = spicerun.run_deck(deck, folder("lockwin"), name, signals=pfd.SIGNALS)
    rows = pfd.judge_cycles(data, spicerun.corner_param("vdd"))
    if len(rows) != len(errors_ps):
        raise measure.MeasureError(f"{name}: {len(rows)} judged cycles for {len(errors_ps)} errors")
    offset = float(np.mean([row["error_ps"] - error for row, error in zip(rows, errors_ps)]))
    return rows, offset


DETECTOR_INSTANCE = "XPFD ref fb up upb dn dnb vdd 0 pfd\n"
LATCH_NODES = (("xpfd.xup.x", "xpfd.xup_x"), ("xpfd.xdn.x", "xpfd.xdn_x"))


def seeded_detector(deck, seed):
    """The detector bench's deck with its pfd flattened under one seed's offsets.

    The flat copy gets a name of its own, because the library in the deck defines pfd as well,
    and the start conditions follow its latches' flat node names.
    """
    flat, _ = cal_netlist.flat_cell(cal_netlist.leaf_text(["pfd"]), "pfd", (seed, spicerun.LEAF_CELLS.index("pfd")))
    flat = flat.replace(".subckt pfd ", ".subckt pfd_seeded ", 1).replace(".ends pfd\n", ".ends pfd_seeded\n", 1)
    if deck.count(DETECTOR_INSTANCE) != 1 or ".subckt pfd_seeded " not in flat:
        raise measure.MeasureError("the detector deck does not hold one pfd to replace")
    deck = deck.replace(DETECTOR_INSTANCE, flat + DETECTOR_INSTANCE.replace(" pfd\n", " pfd_seeded\n"))
    for hierarchical, flat_name in LATCH_NODES:
        if deck.count(hierarchical) != 1:
            raise measure.MeasureError(f"the detector deck does not start {hierarchical} once")
        deck = deck.replace(hierarchical, flat_name)
    return deck


def seeded_reset_pulse(seed, offset):
    """One seed's reset pulse (s) and UP minus DN pulse width (ps) in a cycle at zero error at the pins."""
    rows, _ = window_run(f"pulse_seed{seed}", [-offset], seed)
    pulse = pfd.reset_pulse(rows)
    zero = rows[0]
    log(f"seed {seed}: detector offsets from stream {(seed, spicerun.LEAF_CELLS.index('pfd'))}; reset pulse "
        f"{pulse:.1f} ps at {zero['error_ps']:+.2f} ps of error, UP {zero['up_ps']:.1f} ps, DN {zero['dn_ps']:.1f} ps")
    return pulse * 1e-12, zero["up_ps"] - zero["dn_ps"]


def lock_window():
    """Window thresholds, the detector's reset pulse in s and the FB pin offset in ps.

    The lagging side runs first over a wide sweep, and its pin offset then places the leading
    side's errors and one cycle at zero error for the reset pulse.
    """
    lag_rows, offset = window_run("window_lag", WINDOW_LAG_PS)
    log(f"lock window: FB reaches the detector {offset:+.1f} ps from where the source puts it")
    lead_rows, _ = window_run("window_lead", [-offset] + [-error - offset for error in WINDOW_LEAD_PS])
    zero, lead_rows = lead_rows[0], lead_rows[1:]
    pulse = pfd.reset_pulse([zero])
    log(f"reset pulse: UP and DN both high for {pulse:.1f} ps at {zero['error_ps']:+.2f} ps of error "
        f"({zero['up_ps']:.1f} ps UP, {zero['dn_ps']:.1f} ps DN)")
    return window_threshold(lag_rows, 1), window_threshold(lead_rows, -1), pulse * 1e-12, offset


def window_threshold(rows, sign):
    """Midpoint between the largest in-window error and the smallest flagged one on one side."""
    flag = "late" if sign > 0 else "early"
    side = [row for row in rows if np.sign(row["error_ps"]) == sign]
    flagged = [abs(row["error_ps"]) for row in side if row[flag]]
    quiet = [abs(row["error_ps"]) for row in side if not (row["early"] or row["late"])]
    wrong = [row for row in side if row["early" if sign > 0 else "late"]]
    if wrong:
        raise measure.MeasureError(f"the window flags {len(wrong)} cycles on the wrong side")
    if not flagged or not quiet:
        raise measure.MeasureError("the error sweep does not bracket the lock window")
    low, high = max(quiet), min(flagged)
    if low > high:
        raise measure.MeasureError("the lock window is not a single threshold on this side")
    return (low + high) / 2 * 1e-12


# RING

def tune(points, temperature, name):
    """Ring frequency at {band: [vctrl, ...]} at a temperature (C); returns {band: [(vctrl, Hz)]}.

    Points with the same VCTRL list go in one ngspice run, and two runs go at once.
    """
    if not points:
        return {}
    groups = sorted({tuple(v) for v in points.values()})
    saved = os.environ.get("SIGNOFF_TEMP")
    # the ring's decks take the temperature from here, so no other ring run may start meanwhile
    os.environ["SIGNOFF_TEMP"] = f"{temperature:g}"
    ring.PROCESSES = 1
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(ring.tuning_curve, sorted(b for b, v in points.items() if tuple(v) == group),
                                list(group), folder(f"ring_{name}_{k}")) for k, group in enumerate(groups)]
            curves = [job.result() for job in jobs]
    finally:
        if saved is None:
            os.environ.pop("SIGNOFF_TEMP", None)
        else:
            os.environ["SIGNOFF_TEMP"] = saved
    result = {}
    for curve in curves:
        result.update({band: [(float(v), float(f)) for v, f in pairs] for band, pairs in curve.items()})
    return result


def merge(tables, more):
    merged = {band: list(points) for band, points in tables.items()}
    for band, points in more.items():
        known = dict(merged.get(band, []))
        known.update(dict(points))
        merged[band] = sorted(known.items())
    return merged


def search_path(params, divide=DIVIDE):
    """Bands the band search visits and the band it ends on, from the model's own search."""
    plant = Plant(params, divide=divide, vctrl=params.vmid)
    controller = Controller(plant, divide=divide, record=False)
    while controller.state == "search":
        controller.step()
    return sorted(controller.search_counts), controller.controls.band


def with_bands(base, bands):
    data = copy.copy(base.__dict__)
    data = {name: data[name] for name in model_params.Params.__dataclass_fields__}
    data["bands"] = bands
    return model_params.Params(**data)


def tune_for_search(base, temperature, name, start=None, divide=DIVIDE):
    """Tables at one temperature for the bands the search visits and the whole lock band."""
    tables = dict(start or {})
    if not tables:
        tables = tune({band: [VMID] for band in PROBE_BANDS}, temperature, f"{name}_probe")
    for round_index in range(3):
        estimate = with_bands(base, tables)
        visited, chosen = search_path(estimate, divide)
        # A band far from the target gives a clear count from the interpolated table
        target = divide / PERIOD
        wanted = {band: [VMID] for band in visited if band not in tables
                  and abs(estimate.frequency_at(band, VMID) / target - 1) < NEAR}
        if len(tables.get(chosen, [])) < len(LOCK_VCTRLS):
            wanted[chosen] = [v for v in LOCK_VCTRLS if v not in dict(tables.get(chosen, []))]
        if not wanted:
            return tables, visited, chosen
        log(f"ring at {temperature:g} C, round {round_index}: {sorted(wanted)}")
        tables = merge(tables, tune(wanted, temperature, f"{name}_{round_index}"))
    visited, chosen = search_path(with_bands(base, tables), divide)
    if len(tables.get(chosen, [])) < len(LOCK_VCTRLS):
        raise measure.MeasureError(f"the band search at {temperature:g} C keeps moving; band {chosen} has no table")
    return tables, visited, chosen


# PUMP AND BIAS UNDER MISMATCH

def seeded_netlist(seed, names=SEEDED_CELLS):
    """Cells (bias and cp unless named) flattened with the offsets of one seed, each from its own stream; None is nominal."""
    text = cal_netlist.leaf_text(list(names))
    cells, streams = [], {}
    for cell in names:
        stream = None if seed is None else (seed, spicerun.LEAF_CELLS.index(cell))
        flat, _ = cal_netlist.flat_cell(text, cell, stream)
        cells.append(flat)
        streams[cell] = stream
    return "".join(cells), streams


def gain_deck(netlist):
    """The bias's ring current at the two VCTRL points, read through a nominal 16-fin copy of the IRING diode.

    A nominal copy of the vcm's IBV mirror device reads the current that the IBV line sets.
    """
    low, high = GAIN_VCTRLS
    return (spicerun.header_at_temperature() + netlist
            + "VDD vdd 0 {vdd}\n"
            + f"VCTRL vctrl 0 {low}\n"
            + spicerun.bias_instance() + "\n"
            + "VCOPY copy 0 0.35\n"
            + "NCOPY copy iring 0 0 nmos_lvt nfin=16 l=40n\n"
            + f"VCOPYB copyb 0 {VMID}\n"
            + "NCOPYB copyb ibv 0 0 nmos_lvt nfin=2 l=40n\n"
            + spicerun.BIAS_ITERATIONS
            + f".dc VCTRL {low} {high + 1e-3} {high - low}\n")


def ring_gain(netlist, label):
    """d IRING / d VCTRL (A/V) between the two VCTRL points, and the IBV line's current (A), through the copies."""
    _, data = spicerun.run_deck(gain_deck(netlist), folder("pump"), f"gain{label}",
                                signals=["v(vctrl)", "i(vcopy)", "i(vcopyb)"])
    return current_slope(data["v(vctrl)"], -data["i(vcopy)"]), line_current(-data["i(vcopyb)"])


def line_current(current):
    """The IBV line's current at the first point of the gain sweep, which must be positive."""
    current = np.asarray(current, dtype=float)
    if current.size == 0 or not np.isfinite(current[0]) or not current[0] > 0:
        raise measure.MeasureError("the IBV copy draws no current")
    return float(current[0])


def current_slope(vctrl, current):
    """Slope between the first and last point of a two-point sweep, which must rise."""
    vctrl, current = np.asarray(vctrl, dtype=float), np.asarray(current, dtype=float)
    if vctrl.shape != current.shape or vctrl.size < 2 or not np.all(np.isfinite(current)):
        raise measure.MeasureError("the gain sweep holds no two finite points")
    if not vctrl[-1] > vctrl[0]:
        raise measure.MeasureError("the gain sweep does not rise in VCTRL")
    gain = (current[-1] - current[0]) / (vctrl[-1] - vctrl[0])
    if not gain > 0:
        raise measure.MeasureError(f"the ring current falls with VCTRL ({gain:.3g} A/V)")
    return float(gain)


def seeded_part(seed, fb_offset=0.0, null=True):
    """One seed's pump tables, ring gain and IBV current, its vcm leaks and DAC on that IBV, and its detector.

    None gives the nominal part's gain and IBV alone, through the same flat netlist. fb_offset (ps)
    is where the detector bench's FB source puts zero error at the pins. With null false the
    multiplier, DAC and detector runs are left out.
    """
    netlist, streams = seeded_netlist(seed)
    if seed is None:
        gain, ibv = ring_gain(netlist, "_nominal")
        return {"gain": gain, "ibv": ibv}
    log(f"seed {seed}: bias offsets from stream {streams['bias']}, cp offsets from stream {streams['cp']}")
    label = f"_seed{seed}"
    tables = pump_tables(*seeded_pump_sweeps(netlist, label))
    gain, ibv = ring_gain(netlist, label)
    if not null:
        return {"tables": tables, "gain": gain, "ibv": ibv}
    acquisition, narrow = seeded_leaks(seed, ibv)
    pulse, skew = seeded_reset_pulse(seed, fb_offset)
    return {"tables": tables, "gain": gain, "ibv": ibv, "leak": acquisition, "leak_narrow": narrow,
            "dac": seeded_dac(seed, ibv), "reset_pulse": pulse, "skew_ps": skew}


# MULTIPLIER UNDER MISMATCH

def ibv_lines(ibv):
    """A seed's IBV line current into a nominal diode, copied onto IBV by an ideal buffer."""
    return (f"IBV 0 ibvref {ibv:.6e}\n"
            "NBIAS ibvref ibvref 0 0 nmos_lvt nfin=2 l=40n\n"
            "EIBV ibv 0 ibvref 0 1\n")


def seeded_leak_deck(netlist, ibv):
    """One seeded vcm at an operating point, VX held at VMID, MULT low at code 12 first.

    IBV is the seed's own line current into a nominal diode, because the seeded bias in the deck
    made each operating point take seconds. The diode sits on a node of its own behind an ideal
    buffer, as in the DAC's deck, because on IBV itself one seed's operating point ended in
    "trouble with node ibv" at tt and -40 C.
    """
    return (spicerun.header_at_temperature() + netlist
            + "VDD vdd 0 {vdd}\n"
            + ibv_lines(ibv)
            + code_lines(12, False)
            + "VCALSEL calsel 0 0\n"
            + "XVCM vx nc4 nc3 nc2 nc1 nc0 mult calsel ibv vdd 0 vcm\n"
            + f"VX vx 0 {VMID}\n"
            + ".op\n")


def seeded_leak_commands(vdd, codes=LEAK_RUN_CODES):
    """Control lines after the first operating point: MULT high, then each code in turn, each leak printed."""
    commands = ["let leak_mult0 = i(vx)", "print leak_mult0", f"alter vmult dc = {vdd:g}"]
    for code in codes:
        commands += [f"alter vnc{bit} dc = {vdd * (code >> bit & 1):g}" for bit in range(5)]
        commands += ["op", f"let leak_code{code} = i(vx)", f"print leak_code{code}"]
    return commands


def printed_currents(log, wanted):
    """{name: value} of the lines 'name = value' that a run printed, each wanted name exactly once."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in wanted:
            continue
        name = match[1]
        if name in found:
            raise measure.MeasureError(f"{name} was printed twice")
        try:
            found[name] = float(match[2])
        except ValueError as problem:
            raise measure.MeasureError(f"{name} is not a number: {match[2]}") from problem
    missing = [name for name in wanted if name not in found]
    if missing:
        raise measure.MeasureError(f"the run printed no {', '.join(missing[:3])}")
    if not all(np.isfinite(value) for value in found.values()):
        raise measure.MeasureError("a printed current is not finite")
    return found


def leak_currents(log, codes=LEAK_RUN_CODES):
    """The leak into VX with MULT low and {code: leak} with MULT high, from the printed lines of the run."""
    found = printed_currents(log, ["leak_mult0"] + [f"leak_code{code}" for code in codes])
    return found["leak_mult0"], {code: found[f"leak_code{code}"] for code in codes}


def leak_by_code(single, checks):
    """The leak at every code from the one-bit codes, held against the simulated check codes."""
    every = superposed(single)
    for code, simulated in checks.items():
        if abs(every[code] - simulated) > LEAK_TOLERANCE + 0.02 * abs(simulated):
            raise measure.MeasureError(f"the bank's leaks do not add at code {code}: {simulated * 1e9:.1f} nA "
                                       f"simulated, {every[code] * 1e9:.1f} nA from the bits")
    return every


def seeded_leaks(seed, ibv):
    """Leak into VX (A) of one seed's vcm on its IBV current: MULT low, and the 32 codes with MULT high.

    The run takes code 0 and the one-bit codes, and the banks' legs add for the rest, checked at
    two codes.
    """
    netlist, streams = seeded_netlist(seed, ("vcm",))
    commands = seeded_leak_commands(spicerun.corner_param("vdd"))
    log_text, _ = spicerun.run_deck(seeded_leak_deck(netlist, ibv), folder("vcm"), f"leak_seed{seed}",
                                    commands=commands)
    acquisition, found = leak_currents(log_text)
    narrow = leak_by_code({code: found[code] for code in LEAK_CODES}, {code: found[code] for code in CHECK_CODES})
    log(f"seed {seed}: vcm offsets from stream {streams['vcm']}, IBV {ibv * 1e6:.3f} uA; leak into VX "
        f"{acquisition * 1e9:+.1f} nA with MULT low, with MULT high by code (nA): "
        + " ".join(f"{leak * 1e9:+.0f}" for leak in narrow))
    return acquisition, narrow


# NULL DAC UNDER MISMATCH

DAC_CONTROLS = ("lsign", "lmag3", "lmag2", "lmag1", "lmag0")
# Every code is run, because the units of a seeded DAC did not add to within 3 % at its end code
DAC_RUN_CODES = tuple(range(-15, 16))


def dac_code_lines(code):
    return "".join(f"V{name} {name} 0 {{vdd*{bit}}}\n" for name, bit in zip(DAC_CONTROLS, null.code_bits(code)))


DAC_SHUNT = 1e9                     # ohm from every node, the last form of the seeded DAC's deck


def seeded_dac_deck(netlist, ibv, buffered=False, shunt=None):
    """One seeded leakdac at an operating point, enabled by MULT, VX held at VMID, the first run code set.

    The seed's line current sets a nominal diode on IBV, started near its operating point, or with
    buffered a diode on a node of its own copied onto IBV by an ideal buffer. Each form lost one
    seed's operating point at one code with "trouble with node ibv" where the other converged (the
    plain form at tt and -40 C, the buffered one at ss and -40 C), so seeded_dac falls back to the
    buffered form. One seed at ff and -40 C failed in both, and solved with every node shunted by
    shunt ohms (1e9); that adds the same 0.35 nA at every code, well under a step.
    """
    if buffered:
        line = ibv_lines(ibv) + ".nodeset v(ibvref)=0.3\n"
    else:
        line = f"IBV 0 ibv {ibv:.6e}\nNBIAS ibv ibv 0 0 nmos_lvt nfin=2 l=40n\n.nodeset v(ibv)=0.3\n"
    return (spicerun.header_at_temperature() + netlist
            + "VDD vdd 0 {vdd}\n"
            + line
            + dac_code_lines(DAC_RUN_CODES[0])
            + "VMULT mult 0 {vdd}\nVCALSEL calsel 0 0\n"
            + "XDAC vx lsign lmag3 lmag2 lmag1 lmag0 mult calsel ibv vdd 0 leakdac\n"
            + f"VX vx 0 {VMID}\n"
            + (f".option rshunt={shunt:g}\n" if shunt else "")
            + ".op\n")


def dac_name(code):
    return f"dac_{'minus' if code < 0 else 'plus'}{abs(code)}"


def seeded_dac_commands(vdd, codes=DAC_RUN_CODES):
    """Control lines after the first operating point: each code in turn, each current into VX printed."""
    commands = []
    for index, code in enumerate(codes):
        if index:
            commands += [f"alter v{name} dc = {vdd * bit:g}" for name, bit in zip(DAC_CONTROLS, null.code_bits(code))]
            commands.append("op")
        commands += [f"let {dac_name(code)} = i(vx)", f"print {dac_name(code)}"]
    return commands


def dac_currents(log, codes=DAC_RUN_CODES):
    """{LCODE: current into VX} of the run codes, from the printed lines of the run."""
    found = printed_currents(log, [dac_name(code) for code in codes])
    return {code: found[dac_name(code)] for code in codes}


def seeded_dac(seed, ibv):
    """The null DAC's 31 currents into VX (A) for one seed on its IBV current, VX at VMID."""
    netlist = null.part_netlist(seed)
    commands = seeded_dac_commands(spicerun.corner_param("vdd"))
    try:
        log_text, _ = spicerun.run_deck(seeded_dac_deck(netlist, ibv), folder("leakdac"), f"dac_seed{seed}",
                                        commands=commands)
    except spicerun.SimulationError:
        # The failed run's own messages stay in its log: quoted here they would void the bench's run.
        log(f"seed {seed}: the DAC's operating point failed with the diode on IBV (dac_seed{seed}.log), "
            f"so the run is repeated with the diode behind a buffer")
        try:
            log_text, _ = spicerun.run_deck(seeded_dac_deck(netlist, ibv, buffered=True), folder("leakdac"),
                                            f"dac_seed{seed}_buffered", commands=commands)
        except spicerun.SimulationError:
            log(f"seed {seed}: the buffered form failed too (dac_seed{seed}_buffered.log), so the run is "
                f"repeated with rshunt {DAC_SHUNT:g}")
            log_text, _ = spicerun.run_deck(seeded_dac_deck(netlist, ibv, shunt=DAC_SHUNT), folder("leakdac"),
                                            f"dac_seed{seed}_shunted", commands=commands)
    found = dac_currents(log_text)
    dac = [found[code] for code in range(-model_params.LCODE_LIMIT, model_params.LCODE_LIMIT + 1)]
    steps = np.diff(dac)
    log(f"seed {seed}: leakdac offsets from stream {(seed, spicerun.LEAF_CELLS.index('leakdac'))}; DAC into VX "
        f"{dac[0] * 1e9:+.1f} nA at LCODE -15, {dac[15] * 1e9:+.1f} nA at 0, {dac[-1] * 1e9:+.1f} nA at 15, "
        f"steps {steps.min() * 1e9:.1f} to {steps.max() * 1e9:.1f} nA")
    return dac


def with_kv_scale(params, scale, pivot):
    """params with every measured band's slope multiplied by scale about VCTRL pivot."""
    bands = {}
    for band, points in params.bands.items():
        if len(points) < 2:
            bands[band] = list(points)
            continue
        centre = params.frequency_at(band, pivot)
        bands[band] = [(v, centre + scale * (f - centre)) for v, f in points]
    return with_bands(params, bands)


def seed_figures(params, tables, kv_scale, band, ncode):
    """The model's small-signal figures with one seed's pump tables and Kv scale."""
    ip_up, ip_dn, _ = tables
    pivot = figures_from_params(params, band, DIVIDE, ncode)["vctrl_lock_v"]
    seeded = with_kv_scale(params, kv_scale, pivot)
    seeded.ip_up = sorted(ip_up)
    seeded.ip_dn = sorted(ip_dn)
    figures = figures_from_params(seeded.check(), band, DIVIDE, ncode)
    ip = (seeded.pump_up(VMID) + seeded.pump_down(VMID)) / 2
    figures["ip_r1_error_pct"] = 100 * (ip * params.replica_resistance() / IP_R1_PLAN - 1)
    return figures


def seeds_worst(per_seed):
    """Worst of the seeds' model figures, each in the direction its limit faces."""
    if not per_seed:
        raise measure.MeasureError("no seeded figures")
    names = ("bw_narrow_mhz", "peaking_db", "bw_acq_mhz", "pm_acq_deg", "ip_r1_error_pct")
    columns = {}
    for name in names:
        values = [figures.get(name) for figures in per_seed]
        if any(value is None for value in values):
            raise measure.MeasureError(f"a seed has no {name}")
        values = np.asarray(values, dtype=float)
        if not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"a seed's {name} is not finite")
        columns[name] = values
    return {
        "bw_narrow_seeds_min_mhz": float(columns["bw_narrow_mhz"].min()),
        "bw_narrow_seeds_max_mhz": float(columns["bw_narrow_mhz"].max()),
        "peaking_seeds_db": float(columns["peaking_db"].max()),
        "bw_acq_seeds_mhz": float(columns["bw_acq_mhz"].max()),
        "pm_acq_seeds_deg": float(columns["pm_acq_deg"].min()),
        "ip_r1_seeds_error_pct": signed_worst(columns["ip_r1_error_pct"]),
    }


def mismatch_runs(fb_offset, null=True):
    """The nominal flat part's ring gain and IBV, then every seed's runs; two ngspice runs at a time."""
    count = len(SEEDS) + 1
    with ThreadPoolExecutor(max_workers=min(WORKERS, 2)) as pool:
        return list(pool.map(seeded_part, [None, *SEEDS], [fb_offset] * count, [null] * count))


def mismatch_figures(params, runs, band, ncode):
    nominal_gain = runs[0]["gain"]
    log(f"mismatch: bias, cp and vcm at seeds {SEEDS[0]} to {SEEDS[-1]}, delvtrand of {cal_netlist.SIGMA * 1e3:g} mV "
        f"one sigma on every transistor; ring gain {nominal_gain * 1e3:.4f} mA/V nominal, "
        f"VCTRL {GAIN_VCTRLS[0]:g} to {GAIN_VCTRLS[1]:g} V; IBV {runs[0]['ibv'] * 1e6:.3f} uA nominal")
    per_seed = []
    for seed, part in zip(SEEDS, runs[1:]):
        tables, gain = part["tables"], part["gain"]
        figures = seed_figures(params, tables, gain / nominal_gain, band, ncode)
        ip_up, ip_dn = dict(tables[0]), dict(tables[1])
        up, down = np.interp(VMID, *zip(*sorted(ip_up.items()))), np.interp(VMID, *zip(*sorted(ip_dn.items())))
        log(f"seed {seed}: Ip up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA at {VMID} V, Kv scale {gain / nominal_gain:.4f}; "
            f"bw_narrow {figures['bw_narrow_mhz']:.3f} MHz, peaking {figures['peaking_db']:.3f} dB, "
            f"bw_acq {figures['bw_acq_mhz']:.3f} MHz, PM {figures['pm_acq_deg']:.1f} deg, "
            f"Ip*R1 {figures['ip_r1_error_pct']:+.2f} %, "
            f"locked phase moved {-params.reset_pulse * (up - down) / down * 1e12:+.2f} ps by the reset pulse")
        per_seed.append(figures)
    return seeds_worst(per_seed)


# SEEDED PARTS IN THE MODEL

def seeded_params(params, part, kv_scale, pivot):
    """params with one seed's pump tables, Kv scale about pivot, leaks (idle pump included) and DAC."""
    seeded = with_kv_scale(params, kv_scale, pivot)
    ip_up, ip_dn, idle = part["tables"]
    seeded.ip_up = sorted(ip_up)
    seeded.ip_dn = sorted(ip_dn)
    seeded.leak = part["leak"] + idle
    seeded.leak_narrow = [leak + idle for leak in part["leak_narrow"]]
    seeded.dac = list(part["dac"])
    seeded.reset_pulse = part["reset_pulse"]
    return seeded.check()


def seed_model(job):
    """Cold starts, the null and, given both temperature ends, the ramps of one seeded part at one ratio."""
    seed, divide, params, ends = job
    began = time.process_time()
    starts = [cold_start(params, divide=divide, cycles=COLDSTART_CYCLES, phase_error=phase)[0]
              for phase in COLDSTART_PHASES]
    null = null_settling(params, divide=divide)
    ramps = []
    if ends is not None:
        cold, hot = ends
        ramps = [temperature_ramp(params, cold, hot, start=side, ramp_time=RAMP_TIME, divide=divide)
                 for side in ("cold", "hot")]
    return {"seed": seed, "divide": divide, "starts": starts, "null": null, "ramps": ramps,
            "cpu": time.process_time() - began}


def seeded_jobs(parts, nominal_gain, by_divide, ends=None):
    """One model job a seed and ratio; by_divide maps N to (params, lock band), ends to the ramp's (cold, hot) at N."""
    jobs = []
    for seed, part in zip(SEEDS, parts):
        scale = part["gain"] / nominal_gain
        for divide, (params, band) in by_divide.items():
            pivot = params.lock_vctrl(band, divide / PERIOD)
            seeded = seeded_params(params, part, scale, pivot)
            seeded_ends = None
            if ends and divide in ends:
                seeded_ends = tuple(with_kv_scale(end, scale, VMID).check() for end in ends[divide])
            jobs.append((seed, divide, seeded, seeded_ends))
    return jobs


def log_seed_model(result, run_length):
    null = result["null"]
    starts = ", ".join("never" if start is None else f"{start * 1e6:.2f}" for start in result["starts"])
    text = (f"seed {result['seed']} at N = {result['divide']}: cold starts {starts} us; static offset "
            f"{null.before * 1e12:+.2f} ps with LCODE 0, {null.after * 1e12:+.2f} ps at the worse of LCODE "
            f"{' and '.join(str(code) for code in null.codes)} after {null.frames} frames at NCODE {null.ncode}")
    if not null.settled:
        text += ", the servo had not settled"
    if null.cal_fail:
        text += ", CAL_FAIL at the end code"
    if null.lock_losses:
        text += f", {null.lock_losses} lock losses on the way"
    for side, ramp in zip(("cold", "hot"), result["ramps"]):
        text += (f"; ramp from the {side} end in band {ramp.band}: {ramp.lock_losses} lock losses, "
                 f"{ramp.band_changes} band changes, VCTRL {ramp.vctrl_min:.3f} to {ramp.vctrl_max:.3f} V"
                 + ("" if ramp.locked_at_start else ", not locked at the start"))
    log(text + f" ({result['cpu']:.0f} s of Python CPU)")


def seeded_worst(results, run_length):
    """Worst of the seeded model runs over seeds and ratios; a start that never settled counts as the run length."""
    if not results:
        raise measure.MeasureError("no seeded model runs")
    starts = [run_length if start is None else start for result in results for start in result["starts"]]
    if not starts:
        raise measure.MeasureError("no seeded cold starts")
    figures = {
        "cold_start_seeded_us": max(starts) * 1e6,
        "offset_before_null_ps": signed_worst([result["null"].before for result in results]) * 1e12,
        "offset_after_null_ps": signed_worst([result["null"].after for result in results]) * 1e12,
        "null_end_codes_seeded": sum(result["null"].cal_fail or not result["null"].settled for result in results),
    }
    ramped = [result for result in results if result["ramps"]]
    if ramped:
        figures["ramp_lock_losses_seeded"] = max(
            sum(ramp.lock_losses + (not ramp.locked_at_start) for ramp in result["ramps"]) for result in ramped)
        figures["ramp_band_changes_seeded"] = max(
            sum(ramp.band_changes for ramp in result["ramps"]) for result in ramped)
    return figures


def seeded_model_figures(jobs, run_length):
    """Every job in two processes, each seed's lines in the log, then the worst over seeds and ratios."""
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(seed_model, jobs))
    for result in results:
        log_seed_model(result, run_length)
    log(f"seeded model runs: {sum(result['cpu'] for result in results):.0f} s of Python CPU")
    return seeded_worst(results, run_length)


# BENCH

def ring_probe(temperature):
    saved = os.environ.get("SIGNOFF_TEMP")
    os.environ["SIGNOFF_TEMP"] = f"{temperature:g}"
    ring.PROCESSES = 1
    try:
        curve = ring.tuning_curve(PROBE_BANDS, [VMID], folder("ring_probe"))
    finally:
        if saved is None:
            os.environ.pop("SIGNOFF_TEMP", None)
        else:
            os.environ["SIGNOFF_TEMP"] = saved
    return {band: [(float(v), float(f)) for v, f in pairs] for band, pairs in curve.items()}


def small_blocks():
    """The short DC, AC and detector runs, one after another."""
    found = {"pump": pump_tables(*(pump_sweep(*case) for case in ((True, False), (False, True), (False, False))))}
    found["single"] = {code: vcm_capacitance(code, True) for code in SINGLE_BITS + CHECK_CODES}
    found["rseries_acq"], found["ca"] = vcm_capacitance(12, False)
    found["r1"] = r1_effective()
    found["lag"], found["lead"], found["reset_pulse"], found["fb_offset"] = lock_window()
    return found


def core_params(found):
    """The model's parameters from the short block runs, without bands; runs the leak at the calibrated code."""
    rscale, cscale = spicerun.corner_param("rscale"), spicerun.corner_param("cscale")
    ip_up, ip_dn, idle = found["pump"]
    single, ca, r1, lag, lead = found["single"], found["ca"], found["r1"], found["lag"], found["lead"]
    rseries_acq = found["rseries_acq"]
    rseries = single[12][0]

    n_of_code = superposed_ratios({code: single[code][1] for code in SINGLE_BITS}, ca)
    for code in CHECK_CODES:
        error = n_of_code[code] / (single[code][1] / ca) - 1
        log(f"n at code {code}: {single[code][1] / ca:.3f} simulated, {n_of_code[code]:.3f} from the bits ({100 * error:+.2f} %)")
        if abs(error) > 0.03:
            raise measure.MeasureError(f"the bank's legs do not add at code {code} ({100 * error:+.1f} %)")
    base = model_params.Params(
        period=PERIOD, bands={}, ip_up=ip_up, ip_dn=ip_dn, leak=0.0, n_of_code=n_of_code,
        r1=r1 + rseries, r1_acq=r1 + rseries_acq, r1_replica=R1 * rscale, ca=ca, c2=C2 * cscale,
        tau_w=(lag + lead) / 2, vmid=VMID, rc_target=RC_TARGET, reset_pulse=found["reset_pulse"])
    code = base.calibrated_code()
    leak = timed("multiplier leak", vcm_leak, code) + idle
    base.leak = leak
    base.sources = {
        "ip_up, ip_dn": "bias and pump on transistors, N = 16, DC sweep of VCTRL, idle current taken off",
        "leak": "multiplier at the calibrated code with VX at VMID, plus the idle pump, on transistors",
        "n_of_code, ca": "multiplier AC at 1 MHz on transistors: MULT 0 for Ca, codes 0 and one bit each, legs added",
        "r1, r1_acq": "filter DC through R1 and the calibration switch, plus the multiplier's series resistance at 1 MHz (code 12, and MULT 0), on transistors",
        "r1_replica": "the ideal R1 at the corner, which the calibration's replica copies",
        "tau_w": "detector and lock window on transistors, one cycle a 10 ps step of error each side",
        "reset_pulse": "detector on transistors, UP and DN overlap in a cycle at zero error",
        "c2, rc_target, vmid, ip_scale, comparator_offset": "plan",
    }
    log(f"pump at {VMID} V: up {base.pump_up(VMID) * 1e6:.2f} uA, down {base.pump_down(VMID) * 1e6:.2f} uA, "
        f"idle {idle * 1e9:.2f} nA")
    log(f"Ca {ca * 1e12:.3f} pF, n at codes 0, 12, 31: "
        f"{n_of_code[0]:.3f}, {n_of_code[12]:.3f}, {n_of_code[31]:.3f}; calibrated code {code}")
    log(f"R1 {r1:.0f} ohm plus {rseries:.0f} ohm of multiplier at code 12 ({rseries_acq:.0f} ohm with MULT 0), "
        f"R1 of the calibration {R1 * rscale:.0f} ohm; leak {leak * 1e9:.2f} nA; "
        f"tau_w {lag * 1e12:.1f} ps lagging, {lead * 1e12:.1f} ps leading")
    up, down = base.pump_up(VMID), base.pump_down(VMID)
    if down > 0:
        log(f"reset pulse {base.reset_pulse * 1e12:.1f} ps; with the pump's mismatch at {VMID} V it moves the locked "
            f"phase by about {-base.reset_pulse * (up - down) / down * 1e12:+.2f} ps (FB minus REF)")
    log(f"plan values: C2 {C2 * cscale * 1e12:.3f} pF, R1 C1 target {RC_TARGET * 1e9:.0f} ns, comparator offset 0 V, "
        "Ip at N = 14 and 18 scaled by N/16")
    return base


def measure_blocks():
    """Every block's share of the model's parameters at this corner, on transistors."""
    temperature = float(os.environ.get("SIGNOFF_TEMP") or spicerun.corner_param("temp"))
    os.environ["SPICE_USERINIT_DIR"] = spicerun._environment()["SPICE_USERINIT_DIR"]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # the probe sets SIGNOFF_TEMP to the corner's own temperature, which the other decks ignore
        probe = pool.submit(timed, "ring probe", ring_probe, temperature)
        small = pool.submit(timed, "pump, multiplier, filter and lock window", small_blocks)
        probe_table = probe.result()
        found = small.result()
    base = core_params(found)

    tables, visited, chosen = tune_for_search(base, temperature, "corner", probe_table)
    params = with_bands(base, tables)
    params.sources = {"bands": f"ring, bias and phase buffers on transistors at {temperature:g} C (bands {sorted(tables)})",
                      **base.sources}
    log(f"band search visits {visited}, ends on {chosen}")
    return params.check(), tables, visited, chosen, temperature, found["fb_offset"]


def own_temperature(temperature):
    """True at the corner's own temperature, not at one of its temperature ends."""
    return temperature == float(spicerun.corner_table()[spicerun.corner_name()]["temp"])


def ramps_wanted(temperature):
    """True at the slow corner's own temperature, the one corner-end whose rows read the ramps."""
    return own_temperature(temperature) and spicerun.corner_name() == "ss"


def ramp_ends(params, tables, visited, chosen, temperature):
    """The ramp's (cold, hot) parameters, with the ring's tables at both ends at this corner."""
    target = DIVIDE / PERIOD
    start = {band: [VMID] for band in visited if abs(params.frequency_at(band, VMID) / target - 1) < NEAR}
    # two measured codes at least, so that the search can interpolate across codes
    for neighbour in (chosen + 1, chosen - 1):
        if len(start) < 2 and 0 <= neighbour < model_params.BAND_CODES and neighbour != chosen:
            start[neighbour] = [VMID]
    start[chosen] = list(LOCK_VCTRLS)
    ends, lock_bands = {}, {chosen}
    for end in (COLD, HOT):
        if end == temperature:
            ends[end] = tables
            continue
        seeded = tune(start, end, f"end{end:g}")
        ends[end], _, end_chosen = tune_for_search(params, end, f"end{end:g}", seeded)
        lock_bands.add(end_chosen)
    # each end needs the lock band of the other end too
    for end, own in list(ends.items()):
        missing = {band: list(LOCK_VCTRLS) for band in lock_bands if len(own.get(band, [])) < len(LOCK_VCTRLS)}
        if missing:
            ends[end] = merge(own, tune(missing, end, f"fill{end:g}"))
    cold = with_bands(params, ends[COLD]).check()
    hot = with_bands(params, ends[HOT]).check()
    out = output_folder()
    model_params.save(cold, out / "params_cold.json")
    model_params.save(hot, out / "params_hot.json")
    return cold, hot


def ramp_figures(params, cold, hot):
    """Ramps from each temperature end through the nominal model."""
    results = [temperature_ramp(params, cold, hot, start=side, ramp_time=RAMP_TIME) for side in ("cold", "hot")]
    for side, result in zip(("cold", "hot"), results):
        log(f"ramp from the {side} end: band {result.band} (counts {result.search_counts}), locked at start {result.locked_at_start}, "
            f"VCTRL {result.vctrl_min:.4f} to {result.vctrl_max:.4f} V, "
            f"{result.band_changes} band changes, {result.lock_losses} lock losses")
        if not result.locked_at_start:
            log(f"the loop had not locked at the {side} end when the ramp began, which counts as a lock loss")
    return ramp_worst(results)


def ratio_ends(params, ends, tables, temperature, divide):
    """The ramp's (cold, hot) parameters for another ratio: each end gains the lock bands of both ends at it.

    ends are the ramp's ends at N = 16, and tables the ratio's own tables at this temperature.
    """
    own = {COLD: ends[0].bands, HOT: ends[1].bands}
    own[temperature] = merge(own[temperature], tables)
    lock_bands = set()
    for end in (COLD, HOT):
        own[end], _, chosen = tune_for_search(params, end, f"end{end:g}_n{divide}", own[end], divide=divide)
        lock_bands.add(chosen)
    for end in (COLD, HOT):
        missing = {band: list(LOCK_VCTRLS) for band in lock_bands if len(own[end].get(band, [])) < len(LOCK_VCTRLS)}
        if missing:
            own[end] = merge(own[end], tune(missing, end, f"fill{end:g}_n{divide}"))
    log(f"ramp at N = {divide}: lock bands {sorted(lock_bands)} at the two ends")
    return with_bands(params, own[COLD]).check(), with_bands(params, own[HOT]).check()


def ramp_worst(results):
    if not results:
        raise measure.MeasureError("no ramp results")
    return {
        "ramp_vctrl_min_v": min(r.vctrl_min for r in results),
        "ramp_vctrl_max_v": max(r.vctrl_max for r in results),
        "ramp_band_changes": sum(r.band_changes for r in results),
        "ramp_lock_losses": sum(r.lock_losses + (not r.locked_at_start) for r in results),
    }


def slowest_start(starts, run_length):
    """Worst settling time over the starting phases; a start that never settled counts as the run length."""
    if not starts:
        raise measure.MeasureError("no cold starts")
    if any(start is None for start in starts):
        log(f"a cold start did not settle in {run_length * 1e6:.0f} us, so coldstart_us is the run length")
        return run_length
    return max(starts)


def cold_starts(params, phases=COLDSTART_PHASES):
    """Settling time (None if never), lock band and NCODE of a nominal cold start from each FB phase."""
    results = []
    for phase in phases:
        settled, controller = cold_start(params, divide=DIVIDE, cycles=COLDSTART_CYCLES, phase_error=phase)
        log(f"cold start from FB {phase * 1e9:+.1f} ns: band {controller.controls.band}, NCODE {controller.controls.ncode}, "
            f"search counts {controller.search_counts}, lock losses {controller.lock_losses}, settled at "
            + ("never" if settled is None else f"{settled * 1e6:.3f} us"))
        results.append((settled, controller.controls.band, controller.controls.ncode))
    return results


def pump_forward(params):
    return params.pump_up(VMID) > 0 and params.pump_down(VMID) > 0


def log_cpu(started, cpu):
    used = os.times()
    children = used.children_user + used.children_system - cpu.children_user - cpu.children_system
    own = used.user + used.system - cpu.user - cpu.system
    log(f"{BENCH} bench at {spicerun.corner_name()}: {time.time() - started:.0f} s wall, "
        f"{children:.0f} s CPU in ngspice and the model's worker processes, {own:.0f} s Python CPU")


def main():
    started = time.time()
    cpu = os.times()
    params, tables, visited, chosen, temperature, _ = measure_blocks()
    out = output_folder()
    model_params.save(params, out / "params.json")
    log(f"parameters in {out / 'params.json'}")

    starts = cold_starts(params)
    # the small-signal figures are those of the first start, whose lock band has a whole table
    _, band, ncode = starts[0]
    figures = {"coldstart_us": slowest_start([settled for settled, _, _ in starts], COLDSTART_CYCLES * PERIOD) * 1e6}

    if not pump_forward(params):
        # The transistors ran, and the model shows a loop that pushes the error away, so the cold
        # start's figure stands and the small-signal rows are left without one.
        measure.print_figures(figures)
        log("the pump drives VCTRL the wrong way, so the loop has no small-signal figures")
        log_cpu(started, cpu)
        return
    small = figures_from_params(params, band, DIVIDE, ncode)
    log("lock point: VCTRL {vctrl_lock_v:.4f} V, Ip {ip_ua:.2f} uA, Kv {kv_ghz_per_v:.3f} GHz/V, C1 {c1_pf:.1f} pF, "
        "zeta {zeta:.2f} narrow and {zeta_acq:.2f} acquisition".format(**small))
    figures.update({name: small[name] for name in ("bw_narrow_mhz", "peaking_db", "bw_acq_mhz", "pm_acq_deg")})
    for other, other_code in sorted({(b, n) for _, b, n in starts} - {(band, ncode)}):
        if len(params.bands.get(other, [])) < 2:
            log(f"band {other}, which another start chose, has one measured point; its loop takes band {band}'s shape")
        extra = figures_from_params(params, other, DIVIDE, other_code)
        log(f"in band {other}: bw_narrow {extra['bw_narrow_mhz']:.3f} MHz, peaking {extra['peaking_db']:.3f} dB, "
            f"bw_acq {extra['bw_acq_mhz']:.3f} MHz, PM {extra['pm_acq_deg']:.1f} deg, Kv {extra['kv_ghz_per_v']:.3f} GHz/V")
    figures["kv_ghz_per_v"] = small["kv_ghz_per_v"]
    figures["ip_ua"] = small["ip_ua"]
    ip = (params.pump_up(VMID) + params.pump_down(VMID)) / 2
    log(f"nominal Ip*R1 at {VMID} V: {100 * (ip * params.replica_resistance() / IP_R1_PLAN - 1):+.2f} % "
        f"against {IP_R1_PLAN:.3f} V")
    figures["tau_w_ps"] = params.tau_w * 1e12
    figures["leak_na"] = params.leak * 1e9

    # Only the slow corner's rows at its own 125 C read the ramps, so its -40 C end and the other
    # corners skip the ring runs at the far temperature and the ramps themselves.
    if ramps_wanted(temperature):
        figures.update(ramp_figures(params, *ramp_ends(params, tables, visited, chosen, temperature)))

    measure.print_figures(figures)
    log_cpu(started, cpu)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, model_params.ParamsError, ValueError) as problem:
        log(f"blocks bench failed: {problem}")
        sys.exit(1)
