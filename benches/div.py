import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import spicerun

VDD = spicerun.corner_param("vdd")
RING_GHZ = 4.0
CODES = {"00": 7, "01": 8, "10": 9, "11": 8}  # code 11 must count as 8
RESET_EDGES = 2
FMIN_GHZ = 1.0
DIV2_SWEEP_GHZ = (4.0, 24.0)
DIVN_SWEEP_GHZ = (2.76, 16.0)
RESOLUTION_GHZ = 0.25
PROCESSES = 2
FINE = "--fine" in sys.argv[1:]  # 1 ps steps, to check the coarse default

FOLDER = spicerun.work_folder("div")


def note(text):
    print(text, file=sys.stderr, flush=True)


# MEASUREMENTS

def causing_edges(effects, causes):
    """The last cause edge before each effect edge."""
    effects = np.asarray(effects, dtype=float)
    causes = np.asarray(causes, dtype=float)
    if not (np.all(np.isfinite(effects)) and np.all(np.diff(causes) > 0)):
        raise measure.MeasureError("edges must be finite times and the cause edges must rise")
    index = np.searchsorted(causes, effects) - 1
    if effects.size == 0 or np.any(index < 0):
        raise measure.MeasureError("an effect edge has no cause edge before it")
    return causes[index]


def full_swing_rises(time_points, value, start):
    """Rising edges after start, or None when a period between them misses 20 % or 80 % of VDD."""
    rises = measure.edges(time_points, value, VDD / 2, "rise")
    rises = rises[rises > start]
    for first, second in zip(rises[:-1], rises[1:]):
        period = value[(time_points >= first) & (time_points <= second)]
        if period.max() < 0.8 * VDD or period.min() > 0.2 * VDD:
            return None
    return rises


def high_times(time_points, value):
    rises = measure.edges(time_points, value, VDD / 2, "rise")
    falls = measure.edges(time_points, value, VDD / 2, "fall")
    pulses = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not pulses:
        raise measure.MeasureError("no complete high pulse")
    return np.array(pulses)


# DECK PARTS

def max_step(period):
    return 1e-12 if FINE else min(2e-12, period / 50)


def clock_source(name, node, period, delay=0.0):
    """A pulse through an inverter sized like a ring stage output, with the ring node load."""
    edge = min(20e-12, period / 5)
    return f"""
V{name} {name}_src 0 pulse(0 {{vdd}} {delay} {edge} {edge} {period / 2 - edge} {period})
N{name}N {node} {name}_src 0 0 nmos_lvt nfin=4 l=20n
N{name}P {node} {name}_src vdd vdd pmos_lvt nfin=4 l=20n
C{name} {node} 0 4f
"""


def clock_load(node):
    return f"""
NL{node}N {node}_load {node} 0 0 nmos_lvt nfin=3 l=20n
NL{node}P {node}_load {node} vdd vdd pmos_lvt nfin=3 l=20n
CW{node} {node} 0 {{cwire}}
"""


def deck(cells, body, stop, step):
    # Ramp the supplies from zero and skip the operating point, which fails on the flops.
    supplies = "VDD vdd 0 pwl(0 0 50p {vdd})\nVDDD vddd 0 pwl(0 0 50p {vdd})\n"
    return (spicerun.header_text() + spicerun.netlist_text(cells) + supplies + body
            + f".tran {step} {stop} 0 {step} uic\n")


def level(bit):
    return "vddd" if bit == "1" else "0"


# DIV2 ALONE

def div2_run(ghz, name):
    period = 1e-9 / ghz
    body = clock_source("S", "ckd", period) + f"""
VCIN ckd ck 0
XDIV2 ck q qb vddd 0 div2
CWQB qb 0 {{cwire}}
""" + clock_load("q")
    _, data = spicerun.run_deck(deck(["div2"], body, 44 * period, max_step(period)), FOLDER, name,
                                signals=["v(ck)", "v(q)", "i(vcin)"])
    return data, period


def div2_divides(ghz):
    data, period = div2_run(ghz, f"div2_{ghz:.3f}")
    start = 4 * period
    clock = full_swing_rises(data["time"], data["v(ck)"], start)
    output = full_swing_rises(data["time"], data["v(q)"], start)
    if clock is None:
        note(f"div2 at {ghz:.3f} GHz: the bench clock no longer swings rail to rail")
        return False
    if output is None or output.size < 20:
        return False
    return bool(np.all(measure.counts_between(output, clock) == 2))


def div2_input_capacitance():
    data, period = div2_run(RING_GHZ, "div2_cin")
    rises = measure.edges(data["time"], data["v(ck)"], VDD / 2, "rise")[4:-1]
    windows = np.ravel(np.column_stack([rises - period / 4, rises + period / 4]))
    charge = measure.charges(data["time"], data["i(vcin)"], windows)[::2]
    return float(np.mean(charge)) / VDD


# DIVN ALONE

def divn_counts(ghz):
    period = 1e-9 / ghz
    reset = 1.5 * period
    body = f"VRSTN rstn 0 pwl(0 0 {reset} 0 {reset + 20e-12} {{vdd}})\n"
    for code in ("00", "01", "10"):
        body += clock_source(f"S{code}", f"ck{code}", period, period / 2)
        body += f"""
XDIVN{code} ck{code} {level(code[0])} {level(code[1])} rstn fb{code} vddd 0 divn
CFB{code} fb{code} 0 {{2f+cwire}}
"""
    signals = [f"v({node}{code})" for code in ("00", "01", "10") for node in ("ck", "fb")]
    _, data = spicerun.run_deck(deck(["divn"], body, reset + 34 * period, max_step(period)), FOLDER,
                                f"divn_{ghz:.3f}", signals=signals)
    for code in ("00", "01", "10"):
        clock = full_swing_rises(data["time"], data[f"v(ck{code})"], reset)
        output = full_swing_rises(data["time"], data[f"v(fb{code})"], reset)
        if clock is None or output is None or output.size < 4:
            return False
        if np.sum((clock > reset) & (clock < output[0])) != RESET_EDGES:
            return False
        if np.any(measure.counts_between(output, clock) != CODES[code]):
            return False
    return True


# DIV2 DRIVING DIVN

def chain_run(code, periods=5):
    ratio = CODES[code]
    period = 1e-9 / RING_GHZ
    reset = 1.94e-9
    stop = reset + (2 * RESET_EDGES + 2 * ratio * (periods + 0.6)) * period
    body = clock_source("S", "ck", period) + f"""
VRSTN rstn 0 pwl(0 0 {reset} 0 {reset + 20e-12} {{vdd}})
XDIV2 ck q qb vddd 0 div2
XDIVN q {level(code[0])} {level(code[1])} rstn fb vddd 0 divn
CWCK ck 0 {{cwire}}
CWQ q 0 {{cwire}}
CWQB qb 0 {{cwire}}
CFB fb 0 {{2f+cwire}}
"""
    _, data = spicerun.run_deck(deck(["div2", "divn"], body, stop, max_step(period)), FOLDER,
                                f"chain_{code}", signals=["v(ck)", "v(q)", "v(fb)", "i(vddd)"])
    time_points = data["time"]
    clock = measure.edges(time_points, data["v(ck)"], VDD / 2, "rise")
    half = measure.edges(time_points, data["v(q)"], VDD / 2, "rise")
    output = measure.edges(time_points, data["v(fb)"], VDD / 2, "rise")
    output = output[output > reset]
    if output.size < 2:
        raise measure.MeasureError(f"code {code}: fewer than two FB edges")

    wrong = int(np.sum(measure.counts_between(output, clock) != 2 * ratio))
    in_reset = (time_points > 0.2e-9) & (time_points < reset)
    wrong += int(data["v(fb)"][in_reset].max() > 0.2 * VDD)
    missing = max(0, periods - (output.size - 1))
    setup = half[half > reset][0] - reset
    if not 100e-12 < setup < 2 * period - 100e-12:
        raise measure.MeasureError(f"code {code}: RSTN rises {setup * 1e12:.0f} ps before a divn clock edge")
    reset_edges = int(np.sum((half > reset) & (half < output[0])))
    latency = output - causing_edges(causing_edges(output, half), clock)
    power = measure.supply_power(time_points, data["i(vddd)"], VDD, output[0], output[-1])
    note(f"code {code}: {output.size} FB edges, {wrong} wrong and {missing} missing periods, "
         f"RSTN {setup * 1e12:.0f} ps before the next divn clock, first FB after {reset_edges} edges, "
         f"latency {latency.min() * 1e12:.1f} to {latency.max() * 1e12:.1f} ps, "
         f"{power * 1e6:.0f} uW")
    return {"errors": wrong + missing, "reset_edges": reset_edges, "latency": latency,
            "high": high_times(time_points, data["v(fb)"]).min(), "power": power}


# SWEEPS

def highest(check, low, high, label):
    """Highest passing frequency by bisection. An end is simulated only if the search closes on it."""
    bottom, top = low, high
    while high - low > RESOLUTION_GHZ:
        middle = (low + high) / 2
        passed = check(middle)
        note(f"{label}: {'passes' if passed else 'fails'} at {middle:.3f} GHz")
        low, high = (middle, high) if passed else (low, middle)
    if high == top and check(top):
        note(f"{label}: still passes at the sweep top, {top:.3f} GHz")
        return top
    if low == bottom and not check(bottom):
        note(f"{label}: fails at {bottom:.3f} GHz")
        if bottom / 2 < FMIN_GHZ / 2:
            raise measure.MeasureError(f"{label}: fails down to {bottom:.3f} GHz")
        return highest(check, bottom / 2, bottom, label)
    return low


def div2_lane():
    fmin_ok = div2_divides(FMIN_GHZ)
    fmax = highest(div2_divides, *DIV2_SWEEP_GHZ, "div2")
    return fmin_ok, fmax, div2_input_capacitance()


def main():
    started = time.monotonic()
    with ThreadPoolExecutor(PROCESSES) as pool:
        divn_job = pool.submit(highest, divn_counts, *DIVN_SWEEP_GHZ, "divn")
        div2_job = pool.submit(div2_lane)
        chain_jobs = {code: pool.submit(chain_run, code) for code in CODES}
        fmin_ok, div2_fmax, cin = div2_job.result()
        divn_fmax = divn_job.result()
        chains = {code: job.result() for code, job in chain_jobs.items()}

    latency = np.concatenate([chain["latency"] for chain in chains.values()])
    reset_edges = {chain["reset_edges"] for chain in chains.values()}
    if len(reset_edges) != 1:
        raise measure.MeasureError(f"the reset latency differs between codes: {sorted(reset_edges)}")
    figures = {
        "div2_fmax_ghz": div2_fmax,
        "div2_fmin_ok": int(fmin_ok),
        "div2_cin_ff": cin * 1e15,
        "divn_fmax_ghz": divn_fmax,
        "ratio_errors": sum(chain["errors"] for chain in chains.values()),
        "latency_ps": float(np.mean(latency)) * 1e12,
        "reset_edges": reset_edges.pop(),
        "fb_high_ps": min(chain["high"] for chain in chains.values()) * 1e12,
        "power_uw": chains["01"]["power"] * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    note(f"div bench at {spicerun.corner_name()}: {time.monotonic() - started:.0f} s wall")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as failure:
        note(f"div bench failed: {failure}")
        sys.exit(1)
