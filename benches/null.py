#!/usr/bin/env python3
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cal_netlist  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimulationError, header_at_temperature, run_deck, work_folder  # noqa: E402

CODES = tuple(range(-15, 16))
SMALLEST_PUMP = 55e-6  # N = 14 with Ip*R1 at -12 %
PERIOD = 4e-9
VX_LOW, VX_MID, VX_HIGH = 0.15, 0.35, 0.55
VX_STEP = 0.01
RSHUNT = 1e9  # ngspice's shunt from every node to ground
SEEDS = (1, 2, 3, 4, 5)
# The disabled DAC at both ends of the code, and the DAC enabled by CALSEL alone
OFF_CASES = (("off_source", 15, 0, 0), ("off_sink", -15, 0, 0), ("calsel", 15, 0, 1))


def note(text):
    print(text, file=sys.stderr, flush=True)


# SETTLING

class Settled(NamedTuple):
    low: int          # codes the servo settles between, low <= high
    high: int
    residual: float   # leak plus DAC at the worse of the two codes, A into VX
    outward: bool     # an end code still points outward


def settled(leak, dac):
    """Codes that the servo settles between for a leak and the 31 DAC currents (A into VX, LCODE -15..+15).

    The servo raises LCODE while the total current into VX is negative and lowers it while the
    total is positive, so it settles where the total crosses zero upward. A total that never
    crosses leaves the servo at an end code pointing outward. A DAC whose total crosses zero more
    than once, or downward, has no single answer and raises ValueError.
    """
    dac = np.asarray(dac, dtype=float)
    if dac.shape != (len(CODES),):
        raise ValueError(f"the DAC has {dac.size} currents, not {len(CODES)}")
    if not np.isfinite(leak) or not np.all(np.isfinite(dac)):
        raise ValueError("the leak or a DAC current is not finite")
    total = leak + dac
    signs = np.sign(total)
    if np.any(np.diff(signs) < 0) or np.count_nonzero(signs == 0) > 1:
        raise ValueError("the total current crosses zero more than once or downward")

    if signs[0] > 0:
        return Settled(CODES[0], CODES[0], float(total[0]), True)
    if signs[-1] < 0:
        return Settled(CODES[-1], CODES[-1], float(total[-1]), True)
    zero = np.flatnonzero(signs == 0)
    if zero.size:
        code = CODES[zero[0]]
        return Settled(code, code, 0.0, False)
    upper = int(np.flatnonzero(signs > 0)[0])
    pair = total[upper - 1:upper + 1]
    return Settled(CODES[upper - 1], CODES[upper], float(pair[np.argmax(np.abs(pair))]), False)


def offset_ps(current, ip=SMALLEST_PUMP, period=PERIOD):
    """Static phase offset in ps that makes a pump of ip supply current once a period."""
    if not ip > 0 or not period > 0:
        raise ValueError("the pump current and the period must be positive")
    if not np.isfinite(current):
        raise ValueError("the current is not finite")
    return current * period / ip * 1e12


def steps(dac):
    """The 30 steps of the DAC between adjacent codes, A."""
    dac = np.asarray(dac, dtype=float)
    if dac.shape != (len(CODES),) or not np.all(np.isfinite(dac)):
        raise ValueError(f"the DAC needs {len(CODES)} finite currents")
    return np.diff(dac)


def output_change(vx, current, at=VX_MID):
    """Largest move of a current over the VX sweep against its value at VX at, in %."""
    vx, current = np.asarray(vx, dtype=float), np.asarray(current, dtype=float)
    if vx.size < 2 or vx.shape != current.shape or np.any(np.diff(vx) <= 0):
        raise ValueError("the sweep needs rising VX points, one current each")
    if not np.all(np.isfinite(current)) or not vx[0] <= at <= vx[-1]:
        raise ValueError("the current is not finite or the sweep misses VX")
    middle = np.interp(at, vx, current)
    if middle == 0:
        raise ValueError("no current at the middle of the sweep")
    return float(100 * np.max(np.abs(current - middle)) / abs(middle))


# DECK

def code_bits(code):
    """LSIGN and LMAG3..LMAG0 of a signed code: LSIGN 0 sources into VX."""
    if not -15 <= code <= 15:
        raise ValueError(f"code {code} lies outside -15..15")
    magnitude = abs(code)
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]


CONTROLS = ("LSIGN", "LMAG3", "LMAG2", "LMAG1", "LMAG0", "MULT", "CALSEL")


def cases():
    """(label, code, MULT, CALSEL) of every sweep: the 31 codes enabled by MULT, then OFF_CASES."""
    return [(f"c{code + 15}", code, 1, 0) for code in CODES] + list(OFF_CASES)


def case_levels(code, mult, calsel):
    """Logic levels of CONTROLS, 0 or 1, for one case."""
    return code_bits(code) + [mult, calsel]


def dac_deck(netlist):
    """The DAC with its control pins on sources at 0 or VDD, and the control lines of every case.

    The first case's DC sweep of VX is the deck's analysis; the others follow in the control section
    by altering those sources, each sweep written to a file of its own. One copy a run, because a
    deck of a copy a code took minutes to converge where one copy takes under a second a sweep.
    """
    vdd = spicerun.corner_param("vdd")
    first, *rest = cases()
    levels = case_levels(*first[1:])
    # The operating point failed at some codes and VX points at -40 C with the model returning NaN,
    # with rshunt at 1e12 and at 1e10 too, so the deck uses RSHUNT. dac_run takes back out the shunts
    # that VX feeds, its own and those at the channel terminals on it (3 nA/V in all).
    lines = ["VDD VDD 0 {vdd}", "IBV 0 IBV 2u", "NBIAS IBV IBV 0 0 nmos_lvt nfin=2 l=40n",
             f"VX VX 0 {VX_MID}", f".option rshunt={RSHUNT:g}"]
    lines += [f"V{name} {name} 0 {level * vdd:.6g}" for name, level in zip(CONTROLS, levels)]
    lines.append("XDAC VX " + " ".join(CONTROLS) + " IBV VDD 0 leakdac")
    sweep = f"dc VX {VX_LOW} {VX_HIGH} {VX_STEP}"
    lines.append("." + sweep)
    commands = []
    for label, *case in rest:
        commands += [f"alter v{name.lower()} dc={level * vdd:.6g}" for name, level in zip(CONTROLS, case_levels(*case))]
        commands += [sweep, f"wrdata {label}.dat i(vx)"]
    return header_at_temperature() + netlist + "\n".join(lines) + "\n", first[0], commands


def dac_run(netlist, label):
    """Current into VX of every code and case over the VX sweep: {'vx', 'dac' (31 x points), case: points}."""
    deck, first, commands = dac_deck(netlist)
    folder = work_folder(f"null_{label}")
    run_deck(deck, folder, first, signals=["i(vx)"], commands=commands)
    return read_sweeps(folder, label, shunts_at_vx(netlist))


def shunts_at_vx(netlist):
    """rshunt resistors that VX feeds: its own, and one at the inner node of every channel terminal on it."""
    ports, body = cal_netlist.subcircuits(netlist)["leakdac"]
    pin = ports[0]
    terminals = 0
    for line in body:
        words = line.split("$")[0].split()
        if words and words[0][0].upper() == "N":
            terminals += (words[1] == pin) + (words[3] == pin)
    return 1 + terminals


def read_sweeps(folder, label, shunts=1):
    """The sweeps that dac_run's deck wrote to folder, as dac_run returns them; a missing or short one raises."""
    expected = int(round((VX_HIGH - VX_LOW) / VX_STEP)) + 1
    into, vx = {}, None
    for case, *_ in cases():
        data = spicerun.read_wrdata(Path(folder) / f"{case}.dat")
        if data.get("v-sweep") is None or data["v-sweep"].size != expected:
            raise SimulationError(f"the {label} sweep of {case} is incomplete")
        if vx is not None and not np.allclose(vx, data["v-sweep"]):
            raise SimulationError(f"the {label} sweep of {case} has other VX points")
        vx = data["v-sweep"]
        into[case] = data["i(vx)"] + shunts * vx / RSHUNT
    result = {"vx": vx, "dac": np.array([into[f"c{code + 15}"] for code in CODES])}
    result.update({case: into[case] for case, *_ in OFF_CASES})
    return result


def part_netlist(seed):
    """The DAC's netlist: nominal when seed is None, else flattened with its own stream's offsets."""
    text = cal_netlist.leaf_text(["leakdac"])
    if seed is None:
        return text
    stream = (seed, spicerun.LEAF_CELLS.index("leakdac"))
    flat, _ = cal_netlist.flat_cell(text, "leakdac", stream)
    return flat


def at_vx(run, values, vx=VX_MID):
    return float(np.interp(vx, run["vx"], values))


# BENCH

def part_figures(run):
    dac = np.array([at_vx(run, row) for row in run["dac"]])
    rising = steps(dac)
    off = max(float(np.max(np.abs(run[case]))) for case in ("off_source", "off_sink"))
    return {
        "dac": dac,
        "step_min": float(rising.min()),
        "step_max": float(rising.max()),
        "full_source": float(dac[-1]),
        "full_sink": float(dac[0]),
        "off": off,
        "calsel_error": abs(at_vx(run, run["calsel"]) - dac[-1]),
        "change_full": max(output_change(run["vx"], run["dac"][0]), output_change(run["vx"], run["dac"][-1])),
        "change_any": max(output_change(run["vx"], row) for code, row in zip(CODES, run["dac"]) if code),
    }


def main():
    started = time.time()
    corner = spicerun.corner_name()
    temp = os.environ.get("SIGNOFF_TEMP", "")
    label = corner + (f"_t{float(temp):g}" if temp else "")
    parts = [None, *SEEDS]
    flat, _ = cal_netlist.flat_cell(cal_netlist.leaf_text(["leakdac"]), "leakdac")
    note(f"leakdac at {label} ({header_at_temperature().splitlines()[0].strip()}): "
         f"{sum(line.startswith('N') for line in flat.splitlines())} transistors, seeds {SEEDS[0]} to {SEEDS[-1]} from stream "
         f"(seed, {spicerun.LEAF_CELLS.index('leakdac')}), delvtrand {cal_netlist.SIGMA * 1e3:g} mV")
    # Pin the init folder once, because run_deck rewrites it on every call
    os.environ["SPICE_USERINIT_DIR"] = spicerun._environment()["SPICE_USERINIT_DIR"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda seed: dac_run(part_netlist(seed), f"{label}_{'nominal' if seed is None else f'seed{seed}'}"),
                             parts))

    figures = []
    for seed, run in zip(parts, runs):
        found = part_figures(run)
        figures.append(found)
        name = "nominal" if seed is None else f"seed {seed}"
        note(f"{name}: ILSB {found['full_source'] / 15 * 1e6:.4f} uA sourcing, {-found['full_sink'] / 15 * 1e6:.4f} uA sinking, "
             f"steps {found['step_min'] * 1e6:.4f} to {found['step_max'] * 1e6:.4f} uA, off {found['off'] * 1e9:.2f} nA, "
             f"full-scale change {found['change_full']:.2f} %, any code {found['change_any']:.2f} %")
        note(f"{name}: DAC at {VX_MID} V, uA: " + " ".join(f"{value * 1e6:.4f}" for value in found["dac"]))

    results = {
        "step_min_ua": min(found["step_min"] for found in figures) * 1e6,
        "step_max_ua": max(found["step_max"] for found in figures) * 1e6,
        "ilsb_nominal_ua": (figures[0]["full_source"] - figures[0]["full_sink"]) / 30 * 1e6,
        "range_min_ua": min(min(found["full_source"], -found["full_sink"]) for found in figures) * 1e6,
        "off_leak_na": max(found["off"] for found in figures) * 1e9,
        "calsel_error_na": max(found["calsel_error"] for found in figures) * 1e9,
        "change_full_pct": max(found["change_full"] for found in figures),
        "change_any_pct": max(found["change_any"] for found in figures),
    }
    measure.print_figures(results)
    note(f"null bench at {label}: {time.time() - started:.0f} s wall")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, cal_netlist.NetlistError, ValueError) as problem:
        note(f"null bench failed: {problem}")
        sys.exit(1)
