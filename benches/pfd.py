#!/usr/bin/env python3
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import cal_netlist
import spicerun
from measure import MeasureError, _checked, edges, phase_errors

PERIOD = 4e-9
START = 1e-9  # first reference edge
FB_HIGH = 1e-9  # short FB pulse, so FB edges keep their order however far the offsets jump
SWITCH_LOADS = 9
SWEEP = [0, 2, -2, 5, -5, 10, -10, 30, -30, 50, -50, 60, -60, 80, -80, 100, -100, 300, -300,
         1000, -1000]
SCAN_POINTS = 7
SCAN_START = (20.0, 140.0)
SCAN_ROUNDS = 3
FREQUENCY_PERIODS = {"slow": 4.4e-9, "fast": 3.6e-9}
FREQUENCY_CYCLES = 8
MAX_STEP = "20p"
GUARD = 1.0  # ps either side of a threshold left unjudged
ZERO_SWEEP = [-16.0, -8.0, -4.0, -2.0, -1.0, 0.0, 1.0, 2.0, 4.0, 8.0, 16.0]  # ps at the pins
ZERO_ROUNDS = 2
ZERO_POINTS = 3  # inside each bracket, a round
FUZZ = 0.5  # ps over which a decision may come out either way
SEEDS = [1, 2, 3, 4, 5]
DECK_CELLS = ["refbuf", "pfd", "lockwin"]


def log(text):
    print(text, file=sys.stderr, flush=True)


# MEASUREMENTS

def high_time(time_axis, value, level, start, stop):
    """Time that value spends above level between start and stop, from interpolated crossings."""
    time_axis, value = _checked(time_axis, value)
    if not time_axis[0] <= start < stop <= time_axis[-1]:
        raise MeasureError("the high-time window is empty or runs off the waveform")
    crossings = edges(time_axis, value, level, "both")
    inside = crossings[(crossings > start) & (crossings < stop)]
    high = np.interp(start, time_axis, value) >= level
    total, since = 0.0, start
    for crossing in inside:
        if high:
            total += crossing - since
        high, since = not high, crossing
    if high:
        total += stop - since
    return total


def levels_at(time_axis, value, times, vdd):
    """Logic levels at the given times; a value between 30 % and 70 % of VDD is an error."""
    time_axis, value = _checked(time_axis, value)
    times = np.asarray(times, dtype=float)
    if not np.all((times >= time_axis[0]) & (times <= time_axis[-1])):
        raise MeasureError("a read time lies outside the waveform")
    sampled = np.interp(times, time_axis, value)
    if np.any(np.abs(sampled - vdd / 2) < 0.2 * vdd):
        raise MeasureError("a decision output is between logic levels when read")
    return sampled > vdd / 2


def rise_time(time_axis, value, vdd):
    """Mean 20 % to 80 % rise time over every rising edge."""
    low = edges(time_axis, value, 0.2 * vdd, "rise")
    high = edges(time_axis, value, 0.8 * vdd, "rise")
    if low.size == 0 or low.size != high.size or np.any(high < low):
        raise MeasureError("rising edges do not pair up between 20 % and 80 %")
    return float(np.mean(high - low))


def worst_skew(time_axis, true_value, complement, level):
    """Largest distance from a crossing of true_value to the nearest crossing of its complement."""
    true_edges = edges(time_axis, true_value, level, "both")
    complement_edges = edges(time_axis, complement, level, "both")
    if true_edges.size == 0 or complement_edges.size == 0:
        raise MeasureError("no edges to compare")
    return float(max(np.min(np.abs(complement_edges - edge)) for edge in true_edges))


# BENCH DECK

def load_lines():
    """Pump switch gates: one bench device stands for the nine nfin=2 switches on each line.

    Each switch sits between a 0.55 V or 0.15 V supply and 0.35 V, as in the pump. A device with
    drain and source on one node would make the matrix singular in ngspice.
    """
    fins = 2 * SWITCH_LOADS
    return ["VSWP swp 0 0.55", "VSWN swn 0 0.15",
            f"NLU vsw up swp vdd pmos_slvt nfin={fins} l=20n",
            f"NLUB vsw upb swp vdd pmos_slvt nfin={fins} l=20n",
            f"NLD vsw dn swn 0 nmos_slvt nfin={fins} l=20n",
            f"NLDB vsw dnb swn 0 nmos_slvt nfin={fins} l=20n"]


def pwl(points):
    return "PWL(" + " ".join(f"{moment:.6e} {level}" for moment, level in points) + ")"


def deck(fb_edges, stop, netlist=None):
    """The bench deck; netlist replaces the leaf cells' text (a seeded part)."""
    source = [(0.0, "{vdd}")]
    for edge in fb_edges:
        source += [(edge - 10e-12, "{vdd}"), (edge + 10e-12, 0), (edge + FB_HIGH - 10e-12, 0),
                   (edge + FB_HIGH + 10e-12, "{vdd}")]
    lines = [
        "VDD vdd 0 {vdd}",
        "VSW vsw 0 0.35",

        f"VREF refsrc 0 PULSE(0 {{vdd}} {START - 10e-12:.6e} 20p 20p {PERIOD / 2 - 20e-12:.6e} "
        f"{PERIOD:.6e})",
        "RREF refsrc refin 50",
        "CPAD refin 0 100f",
        "XREFBUF refin ref vdd 0 refbuf",
        "CREF ref 0 20f",

        f"VFB fbsrc 0 {pwl(source)}",
        "NFBP fb fbsrc vdd vdd pmos_lvt nfin=4 l=20n",
        "NFBN fb fbsrc 0 0 nmos_lvt nfin=4 l=20n",

        "XPFD ref fb up upb dn dnb vdd 0 pfd",
        "XLOCKWIN up dn early late early0 late0 vdd 0 lockwin",
        "CEARLY early 0 1f",
        "CLATE late 0 1f",
        "CEARLY0 early0 0 1f",
        "CLATE0 late0 0 1f",
        "CWUP up 0 0.5f",
        "CWUPB upb 0 0.5f",
        "CWDN dn 0 0.5f",
        "CWDNB dnb 0 0.5f",
    ]
    lines += load_lines()
    # Start with the latches and the window idle. Otherwise the operating point settles on the
    # unstable balance of the reset loop or the window hold loop, and the step that resolves it is
    # too small for ngspice.
    # The default chgtol (10 fC) is far above the charge on a node of this kit, so the step
    # control would ignore the edges.
    # A flattened netlist names the latches' inner nodes with an underscore.
    inner = "." if netlist is None else "_"
    lines += [f".ic v(xpfd.xup{inner}x)={{vdd}} v(xpfd.upy)={{vdd}} v(xpfd.xdn{inner}x)={{vdd}} v(xpfd.dny)={{vdd}}"
              " v(xlockwin.anyb)={vdd}",
              ".options abstol=1e-13 chgtol=1e-18", f".tran 0.5p {stop:.6e} 0 {MAX_STEP}"]
    return (spicerun.header_at_temperature() + (netlist or spicerun.netlist_text(DECK_CELLS))
            + "\n".join(lines) + "\n")


def seeded_netlist(seed, seeded=("lockwin",)):
    """The deck's cells flattened, those in seeded with the offsets of seed, each from its own stream."""
    text = cal_netlist.leaf_text(DECK_CELLS)
    cells = []
    for cell in DECK_CELLS:
        stream = (seed, spicerun.LEAF_CELLS.index(cell)) if cell in seeded else None
        cells.append(cal_netlist.flat_cell(text, cell, stream)[0])
    return "".join(cells)


SIGNALS = ["v(refin)", "v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(early)", "v(late)",
           "v(early0)", "v(late0)"]


def simulate(name, fb_edges, stop, netlist=None):
    folder = spicerun.work_folder("pfd")
    _, data = spicerun.run_deck(deck(fb_edges, stop, netlist), folder, name, signals=SIGNALS)
    log(f"ran {name}")
    return data


# CYCLE-BY-CYCLE RESULTS

def run_cycles(name, errors_ps, offset, netlist=None):
    """One warm-up cycle at zero error, then one cycle for each requested error at the pfd pins."""
    wanted = [0.0] + list(errors_ps)
    references = START + PERIOD * np.arange(len(wanted))
    fb_edges = references + np.array(wanted) * 1e-12 - offset
    stop = references[-1] + PERIOD / 2 + 0.2e-9
    return name, references, simulate(name, fb_edges, stop, netlist)


def judge_cycles(data, vdd):
    """Per cycle after the warm-up: pin error, pump pulse widths, UP and DN overlap, and the decisions.

    The pump pulses are the times its current switches are on: UPB low for the source, DN high
    for the sink. Each is driven into the load of its own switch type, so the pair matches
    where UP against DN, with PMOS against NMOS gate loads, would not.
    """
    time_axis = data["time"]
    level = vdd / 2
    ref_edges = edges(time_axis, data["v(ref)"], level, "rise")
    fb_edges = edges(time_axis, data["v(fb)"], level, "rise")
    paired, errors = phase_errors(ref_edges, fb_edges)
    if paired.size != ref_edges.size:
        raise MeasureError("a reference edge has no feedback edge")
    both = np.minimum(data["v(up)"], data["v(dn)"])
    rows = []
    for reference, error in zip(paired[1:], errors[1:]):
        start, stop = reference - PERIOD / 2 + 0.1e-9, reference + PERIOD / 2 - 0.1e-9
        read = reference + PERIOD / 2 - 0.2e-9
        early = levels_at(time_axis, data["v(early)"], read, vdd)
        late = levels_at(time_axis, data["v(late)"], read, vdd)
        early0 = levels_at(time_axis, data["v(early0)"], read, vdd)
        late0 = levels_at(time_axis, data["v(late0)"], read, vdd)
        rows.append({
            "error_ps": error * 1e12,
            "up_ps": high_time(time_axis, vdd - data["v(upb)"], level, start, stop) * 1e12,
            "dn_ps": high_time(time_axis, data["v(dn)"], level, start, stop) * 1e12,
            "overlap_ps": high_time(time_axis, both, level, start, stop) * 1e12,
            "early": bool(early), "late": bool(late),
            "early0": bool(early0), "late0": bool(late0),
        })
    return rows


def reset_pulse(rows, within=1.0):
    """UP and DN overlap (ps) in the judged cycle nearest zero error, which must lie within `within` ps."""
    if not rows:
        raise MeasureError("no judged cycles for the reset pulse")
    try:
        pairs = [(float(row["error_ps"]), float(row["overlap_ps"])) for row in rows]
    except (KeyError, TypeError, ValueError) as problem:
        raise MeasureError(f"a judged cycle lacks its error or overlap: {problem}") from problem
    if not all(np.isfinite(error) and np.isfinite(overlap) for error, overlap in pairs):
        raise MeasureError("a judged cycle holds an error or overlap that is not finite")
    error, overlap = min(pairs, key=lambda pair: abs(pair[0]))
    if abs(error) > within:
        raise MeasureError(f"no judged cycle within {within:g} ps of zero error (nearest {error:+.2f} ps)")
    # Both pulses rise together at zero error, so a detector that resets at all shows an overlap
    if not overlap > 0:
        raise MeasureError("UP and DN do not overlap at zero error")
    return overlap


def calibrate(vdd):
    """FB source offset that puts the FB pin edge on the REF pin edge, and the refbuf figures."""
    _, _, data = run_cycles("calibrate", [0.0, 0.0], 0.0)
    rows = judge_cycles(data, vdd)
    time_axis = data["time"]
    inputs = edges(time_axis, data["v(refin)"], vdd / 2, "rise")
    outputs = edges(time_axis, data["v(ref)"], vdd / 2, "rise")
    if inputs.size != outputs.size:
        raise MeasureError("REFIN and REF edges do not pair up")
    refbuf = {"ref_delay_ps": float(np.mean(outputs - inputs)) * 1e12,
              "ref_rise_ps": rise_time(time_axis, data["v(ref)"], vdd) * 1e12}
    return float(np.mean([row["error_ps"] for row in rows])) * 1e-12, refbuf


def scan_threshold(offset, vdd, sign):
    """Pin error where the decision leaves the window, narrowed over rounds of one run each."""
    low, high = SCAN_START
    wrong = 0
    for round_index in range(SCAN_ROUNDS):
        points = np.linspace(low, high, SCAN_POINTS)
        _, _, data = run_cycles(f"scan_{'lag' if sign > 0 else 'lead'}_{round_index}",
                                sign * points, offset)
        rows = judge_cycles(data, vdd)
        outside = [abs(row["error_ps"]) for row in rows if row["early"] or row["late"]]
        inside = [abs(row["error_ps"]) for row in rows if not (row["early"] or row["late"])]
        for row in rows:
            if row["early"] and row["late"] or row["late"] and sign < 0 or row["early"] and sign > 0:
                wrong += 1
        if not outside or not inside:
            raise MeasureError(f"the scan {low:.1f} to {high:.1f} ps does not bracket the window")
        high = min(outside)
        below = [error for error in inside if error < high]
        if not below:
            raise MeasureError("no in-window point below the first out-of-window point")
        wrong += sum(1 for error in inside if error > high)
        low = max(below)
    return (low + high) / 2, wrong


# ZERO-THRESHOLD SIGN

def zero_votes(rows):
    """(error in ps, vote) of each cycle sorted by error: +1 late, -1 early, 0 for both or neither set."""
    votes = []
    for row in rows:
        try:
            error = float(row["error_ps"])
            early, late = row["early0"], row["late0"]
        except (KeyError, TypeError, ValueError) as problem:
            raise MeasureError(f"a judged cycle lacks its error or zero-threshold decisions: {problem}") from problem
        if not np.isfinite(error):
            raise MeasureError("a judged cycle's error is not finite")
        if not isinstance(early, (bool, np.bool_)) or not isinstance(late, (bool, np.bool_)):
            raise MeasureError("a zero-threshold decision is not true or false")
        votes.append((error, int(bool(late)) - int(bool(early)), "both" if early and late else
                      "neither" if not (early or late) else ""))
    return sorted(votes)


def sign_brackets(rows):
    """The two brackets (ps) that hold the edges of the dead band.

    The lower edge lies between the largest error counted early and the smallest error above the
    early side, and the upper edge between the smallest error counted late and the largest error
    below the late side. Near an edge the decision can come out either way over a few tenths of a
    ps, so a bracket may turn over by up to FUZZ. More than that, a late cycle below an early one, or
    a sweep that does not reach both sides is an error.
    """
    votes = zero_votes(rows)
    early = [error for error, vote, _ in votes if vote == -1]
    late = [error for error, vote, _ in votes if vote == 1]
    if not early or not late:
        raise MeasureError("the sweep does not reach both the early and the late side")
    not_early = [error for error, vote, _ in votes if vote != -1 and error > min(early)]
    not_late = [error for error, vote, _ in votes if vote != 1 and error < max(late)]
    if not not_early or not not_late:
        raise MeasureError("the sweep has no cycle between the early and the late side")
    lower = (max(early), min(not_early))
    upper = (max(not_late), min(late))
    for low, high in (lower, upper):
        if low - high > FUZZ:
            raise MeasureError(f"the zero-threshold decisions turn over between {high:.2f} and {low:.2f} ps")
    if max(early) - min(late) > FUZZ:
        raise MeasureError("a late cycle lies below an early one")
    return lower, upper


def sign_threshold(rows):
    """Threshold, dead band and its kind from judged cycles: the dead band's midpoint and width, in ps."""
    lower_bracket, upper_bracket = sign_brackets(rows)
    lower, upper = sum(lower_bracket) / 2, sum(upper_bracket) / 2
    kinds = sorted({kind for error, vote, kind in zero_votes(rows)
                    if vote == 0 and lower_bracket[0] < error < upper_bracket[1]})
    return {"threshold_ps": (lower + upper) / 2, "dead_band_ps": max(upper - lower, 0.0),
            "lower_ps": lower, "upper_ps": upper,
            "resolution_ps": max(abs(high - low) for low, high in (lower_bracket, upper_bracket)) / 2,
            "dead": " and ".join(kinds) or "none"}


def zero_threshold(seed=None, offset=None, vdd=None, seeded=("lockwin",), label=None):
    """Zero-threshold sign of one part against the FB-REF skew at the detector's pins.

    seed None is the nominal part, otherwise the cells in seeded carry that seed's offsets. offset
    is calibrate's FB source offset (s), found here when not given. Returns sign_threshold's dict.
    """
    vdd = spicerun.corner_param("vdd") if vdd is None else vdd
    if offset is None:
        offset, _ = calibrate(vdd)
    netlist = None if seed is None else seeded_netlist(seed, seeded)
    label = label or ("nominal" if seed is None else f"seed{seed}")
    points, rows = list(ZERO_SWEEP), []
    for round_index in range(ZERO_ROUNDS):
        _, _, data = run_cycles(f"zero_{label}_{round_index}", points, offset, netlist)
        rows += judge_cycles(data, vdd)
        brackets = sign_brackets(rows)
        points = [float(point) for low, high in brackets if high - low > 0.3
                  for point in np.linspace(low, high, ZERO_POINTS + 2)[1:-1]]
        if not points:
            break
    return sign_threshold(rows)


def worst_sign(results):
    """The threshold furthest from zero (signed) and the widest dead band over several parts, in ps."""
    if not results:
        raise MeasureError("no zero-threshold results")
    try:
        thresholds = [float(result["threshold_ps"]) for result in results]
        bands = [float(result["dead_band_ps"]) for result in results]
    except (KeyError, TypeError, ValueError) as problem:
        raise MeasureError(f"a zero-threshold result is garbled: {problem}") from problem
    if not all(np.isfinite(thresholds + bands)):
        raise MeasureError("a zero-threshold result is not finite")
    return max(thresholds, key=abs), max(bands)


def run_frequency(kind):
    fb_period = FREQUENCY_PERIODS[kind]
    fb_edges = START + fb_period * np.arange(FREQUENCY_CYCLES)
    stop = START + PERIOD * (FREQUENCY_CYCLES - 0.5)
    return kind, simulate(f"frequency_{kind}", fb_edges, stop)


def judge_frequency(kind, data, vdd):
    """Net pump time (UPB low minus DN high) after the first cycle, and the wrong decisions."""
    time_axis = data["time"]
    start, stop = START + PERIOD / 2, time_axis[-1]
    net = (high_time(time_axis, vdd - data["v(upb)"], vdd / 2, start, stop)
           - high_time(time_axis, data["v(dn)"], vdd / 2, start, stop))
    reads = START + PERIOD * (np.arange(1, FREQUENCY_CYCLES - 1) + 0.5) - 0.2e-9
    early = levels_at(time_axis, data["v(early)"], reads, vdd)
    late = levels_at(time_axis, data["v(late)"], reads, vdd)
    wrong = early if kind == "slow" else late
    return net * 1e12, int(np.sum(wrong | (early & late)))


# MAIN

def main():
    begun = time.monotonic()
    vdd = spicerun.corner_param("vdd")
    with ThreadPoolExecutor(max_workers=2) as pool:
        offset, refbuf = calibrate(vdd)
        log(f"FB source offset {offset * 1e12:.2f} ps")

        half = len(SWEEP) // 2 + 1
        sweeps = [pool.submit(run_cycles, "sweep_a", SWEEP[:half], offset),
                  pool.submit(run_cycles, "sweep_b", SWEEP[half:], offset)]
        frequencies = [pool.submit(run_frequency, kind) for kind in FREQUENCY_PERIODS]
        sweep_rows, skews = [], []
        for future in sweeps:
            _, _, data = future.result()
            sweep_rows += judge_cycles(data, vdd)
            window = data["time"] > START - PERIOD / 2
            for true_name, complement_name in (("v(up)", "v(upb)"), ("v(dn)", "v(dnb)")):
                skews.append(worst_skew(data["time"][window], data[true_name][window],
                                        data[complement_name][window], vdd / 2))
        frequency_results = {}
        for future in frequencies:
            kind, data = future.result()
            frequency_results[kind] = judge_frequency(kind, data, vdd)

        scans = [pool.submit(scan_threshold, offset, vdd, sign) for sign in (1, -1)]
        (lag_threshold, lag_wrong), (lead_threshold, lead_wrong) = [future.result() for future in scans]

        # Seeded parts only on request, so the crossings keep their run time.
        parts = [None] + (SEEDS if "--seeds" in sys.argv[1:] else [])
        signs = dict(zip(parts, pool.map(lambda seed: zero_threshold(seed, offset, vdd), parts)))

    for row in sweep_rows:
        log("error {error_ps:8.2f} ps  UP {up_ps:7.2f}  DN {dn_ps:7.2f}  both {overlap_ps:6.2f}"
            "  EARLY {early:d}  LATE {late:d}".format(**row))

    # wrong decisions over the sweep
    wrong = lag_wrong + lead_wrong
    for row in sweep_rows:
        error = row["error_ps"]
        threshold = lag_threshold if error > 0 else lead_threshold
        if row["early"] and row["late"]:
            wrong += 1
        elif abs(error) > threshold + GUARD:
            wrong += int(not (row["late"] if error > 0 else row["early"]))
        elif abs(error) < threshold - GUARD:
            wrong += int(row["early"] or row["late"])
    for kind, (_, frequency_wrong) in frequency_results.items():
        wrong += frequency_wrong

    for seed, sign in signs.items():
        log(f"zero threshold {'nominal' if seed is None else f'seed {seed}'}: {sign['threshold_ps']:+.2f} ps, "
            f"dead band {sign['lower_ps']:+.2f} to {sign['upper_ps']:+.2f} ps ({sign['dead']}), "
            f"resolution {sign['resolution_ps']:.2f} ps")

    # dead zone from the smallest errors
    dead = 0.0
    small = [row for row in sweep_rows if 0.5 < abs(row["error_ps"]) < 20]
    for row in small:
        net = row["up_ps"] - row["dn_ps"]
        if np.sign(net) != np.sign(row["error_ps"]):
            dead = max(dead, abs(row["error_ps"]))
    nets = {f"{'p' if row['error_ps'] > 0 else 'm'}{round(abs(row['error_ps']))}":
            row["up_ps"] - row["dn_ps"] for row in small}

    figures = {
        "reset_ps": reset_pulse(sweep_rows),
        "tau_w_min_ps": min(lag_threshold, lead_threshold),
        "tau_w_max_ps": max(lag_threshold, lead_threshold),
        "tau_w_ps": (lag_threshold + lead_threshold) / 2,
        "tau_w_lag_ps": lag_threshold,
        "tau_w_lead_ps": lead_threshold,
        "wrong_decisions": wrong,
        "deadzone_ps": dead,
        "skew_ps": max(skews) * 1e12,
        "zero_threshold_ps": signs[None]["threshold_ps"],
        "zero_dead_band_ps": signs[None]["dead_band_ps"],
    }
    if len(signs) > 1:
        threshold, dead_band = worst_sign([sign for seed, sign in signs.items() if seed is not None])
        figures["zero_threshold_seeds_ps"] = threshold
        figures["zero_dead_band_seeds_ps"] = dead_band
    for key in ("p2", "m2", "p5", "m5"):
        if key not in nets:
            raise MeasureError(f"no sweep cycle for the {key} ps dead-zone point")
        figures[f"net_{key}_ps"] = nets[key]
    figures.update(refbuf)
    figures["fd_slow_net_ps"] = frequency_results["slow"][0]
    figures["fd_fast_net_ps"] = frequency_results["fast"][0]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    log(f"wall time {time.monotonic() - begun:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError) as failure:
        log(f"pfd bench failed: {failure}")
        sys.exit(1)
