#!/usr/bin/env python3
"""Charge pump bench: DC output current against VCTRL for every cell count, leakage, and the charge of short pulses."""

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402

SELECT = {14: (0, 0, 1), 16: (0, 1, 0), 18: (1, 0, 0)}  # NSEL2 NSEL1 NSEL0
MATCH_LOW, MATCH_HIGH = 0.15, 0.55
LOCK_POINT = 0.35
STEP = 0.05
PERIOD = 4e-9
PULSE = 100e-12
UP_PULSES = [2e-9, 6e-9, 10e-9]
DN_PULSES = [14e-9, 18e-9, 22e-9]
WORKERS = 2
IREF_NOMINAL = 9e-6  # times 1/rscale


def log(text):
    print(text, file=sys.stderr)


# DC SWEEP

def bias_lines(control):
    """Supply and the bias block, whose IREF feeds the pump; control drives its VCTRL input."""
    return ("VDD vdd 0 {vdd}\n"
            + spicerun.bias_instance(control) + "\n")


def level(bit):
    return "vdd" if bit else "0"


def dc_deck(case):
    n, up, dn, en = case
    select = " ".join(level(bit) for bit in SELECT[n])
    # With EN low the amplifier nodes float, and the operating point failed at ff without rshunt.
    # Its 1 Tohm adds at most 0.7 pA at VCTRL. At ff the sweeps with EN low also ran out of
    # Newton steps at single points on the bias's reference loop (xbias.y), so itl2 is raised.
    return (bias_lines("vctrl") + "VCTRL vctrl 0 0.35\n" + "VM out vctrl 0\n"
            f"XCP {level(up)} {level(not up)} {level(dn)} {level(not dn)} iref {select} {level(en)} out vdd 0 cp\n"
            ".option rshunt=1e12\n"
            + spicerun.BIAS_ITERATIONS
            + f".dc VCTRL 0 {{vdd}} {STEP}\n")


def dc_sweep(folder, case):
    """Output current (A, positive into VCTRL) against the swept VCTRL for case = (n, up, dn, en)."""
    name = "dc_n{}_up{}_dn{}_en{}".format(*case)
    deck = spicerun.header_text() + ring.netlist_text(["bias", "cp"]) + dc_deck(case)
    _, data = spicerun.run_deck(deck, folder, name, signals=["v(vctrl)", "i(vm)"])
    vctrl, current = data["v(vctrl)"], data.get("i(vm)")
    if vctrl.size < 3 or vctrl[-1] < spicerun.corner_param("vdd") - STEP - 1e-6:
        raise spicerun.SimulationError(f"{folder}/{name}: the sweep did not reach VDD")
    if current is None or not np.all(np.isfinite(current)):
        raise spicerun.SimulationError(f"{folder}/{name}: no output current")
    return vctrl, current


def reference_current(folder):
    """IREF from the bias block (A), through a 1:1 copy of its reference diode with the drain at the lock point."""
    deck = (spicerun.header_text() + ring.netlist_text(["bias"]) + bias_lines("vctrl")
            + f"VCTRL vctrl 0 {LOCK_POINT}\n"
            + "NCOPY copy iref 0 0 nmos_slvt nfin=16 l=560n\n"
            + f"VCOPY copy 0 {LOCK_POINT}\n.op\n")
    text, _ = spicerun.run_deck(deck, folder, "iref", commands=["print i(vcopy)"])
    match = re.search(r"^\s*i\(vcopy\)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise spicerun.SimulationError(f"{folder}/iref: the log holds no i(vcopy)")
    return -float(match[1])


def reference_error(current, rscale):
    """IREF against 9 uA/rscale, in %."""
    if not (np.isfinite(current) and current > 0 and np.isfinite(rscale) and rscale > 0):
        raise measure.MeasureError("the reference current and rscale must be positive")
    return 100 * (current * rscale / IREF_NOMINAL - 1)


def write_curve(folder, vctrl, iup, idn):
    path = Path(folder) / "pump_curve.txt"
    table = np.column_stack([vctrl, iup * 1e6, idn * 1e6])
    np.savetxt(path, table, fmt="%.4f %.5f %.5f", header="vctrl_v iup_ua idn_ua (N = 16, both positive)")
    return path


def pump_curve(folder):
    """Simulate the N = 16 pump at this corner; return (VCTRL in V, Iup in A, Idn in A), both positive."""
    vctrl, iup = dc_sweep(folder, (16, 1, 0, 1))
    _, idn = dc_sweep(folder, (16, 0, 1, 1))
    idn = -idn
    write_curve(folder, vctrl, iup, idn)
    return vctrl, iup, idn


def mismatch(vctrl, iup, idn):
    """Worst |Iup - Idn| over their mean, in %, across the working VCTRL range."""
    inside = working(vctrl)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("the sweep has too few points in the working range")
    mean = (iup[inside] + idn[inside]) / 2
    if np.any(mean <= 0):
        raise measure.MeasureError("the pump current is not positive in the working range")
    return 100 * measure.worst_abs((iup[inside] - idn[inside]) / mean)


def working(vctrl):
    return (vctrl > MATCH_LOW - 1e-6) & (vctrl < MATCH_HIGH + 1e-6)


def at_point(vctrl, current, point=LOCK_POINT):
    if np.shape(vctrl) != np.shape(current):
        raise measure.MeasureError("the sweep and the current differ in length")
    index = np.argmin(np.abs(vctrl - point))
    if not abs(vctrl[index] - point) <= 1e-6:
        raise measure.MeasureError(f"the sweep has no point at {point} V")
    return current[index]


# TRANSIENT

def pulse_source(name, node, starts, invert):
    """PWL with 20 ps edges and a 100 ps width at half swing; invert gives the complement."""
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    points = ["0", low]
    for start in starts:
        rise = start - 10e-12
        fall = start + PULSE - 10e-12
        points += [f"{rise:.4e}", low, f"{rise + 20e-12:.4e}", high,
                   f"{fall:.4e}", high, f"{fall + 20e-12:.4e}", low]
    return f"{name} {node} 0 PWL({' '.join(points)})\n"


def inverter(name, inp, out):
    """Bench driver sized as the kit's INVx1 (3 fins)."""
    return (f"NP{name} {out} {inp} vdd vdd pmos_lvt nfin=3 l=20n\n"
            f"NN{name} {out} {inp} 0 0 nmos_lvt nfin=3 l=20n\n")


def transient_deck(hold=LOCK_POINT):
    stop = DN_PULSES[-1] + PERIOD
    # The drivers invert, so the raw complement makes UP and DN.
    return "".join([
        bias_lines("hold"),
        pulse_source("VUPRAW", "upraw", UP_PULSES, invert=True),
        pulse_source("VUPBRAW", "upbraw", UP_PULSES, invert=False),
        pulse_source("VDNRAW", "dnraw", DN_PULSES, invert=True),
        pulse_source("VDNBRAW", "dnbraw", DN_PULSES, invert=False),
        inverter("1", "upraw", "up"), inverter("2", "upbraw", "upb"),
        inverter("3", "dnraw", "dn"), inverter("4", "dnbraw", "dnb"),
        f"VHOLD hold 0 {hold}\n",
        "RHOLD hold vctrl 1meg\n",
        "CHOLD vctrl 0 1n\n",
        "VM out vctrl 0\n",
        "XCP up upb dn dnb iref 0 vdd 0 vdd out vdd 0 cp\n",
        f".tran 1p {stop:.4e} 0 1p\n"])


def pulse_charges(folder):
    """Charge of the last UP and the last DN pulse (C, both positive)."""
    deck = spicerun.header_text() + ring.netlist_text(["bias", "cp"]) + transient_deck()
    _, data = spicerun.run_deck(deck, folder, "pulses", signals=["i(vm)", "v(up)", "v(dn)"])
    t, current = data["time"], data["i(vm)"]
    half = spicerun.corner_param("vdd") / 2
    for node, starts in (("v(up)", UP_PULSES), ("v(dn)", DN_PULSES)):
        if measure.edges(t, data[node], half, "rise").size != len(starts):
            raise measure.MeasureError(f"{node} does not show one edge a pulse")
    # A window spans one whole period around its pulse, so the feedthrough of both edges cancels.
    windows = [[start - 1e-9, start + PERIOD - 1e-9] for start in UP_PULSES + DN_PULSES]
    charge = np.array([measure.charges(t, current, window)[0] for window in windows])
    up, down = charge[:len(UP_PULSES)], -charge[len(UP_PULSES):]
    log(f"charge a pulse: UP {np.round(up * 1e15, 4)} fC, DN {np.round(down * 1e15, 4)} fC")
    return up[-1], down[-1]


# FIGURES

def main():
    started = time.time()
    folder = spicerun.work_folder("cp")
    cases = [(n, up, dn, 1) for n in SELECT for up, dn in ((1, 0), (0, 1), (0, 0))]
    cases += [(n, up, dn, 0) for n in SELECT for up, dn in ((0, 0), (1, 0), (0, 1), (1, 1))]

    # One deck a case: a single deck holding every case failed to converge with EN low.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pulses = pool.submit(pulse_charges, folder)
        reference = pool.submit(reference_current, folder)
        sweeps = {case: pool.submit(dc_sweep, folder, case) for case in cases}
        currents = {case: job.result()[1] for case, job in sweeps.items()}
        vctrl = sweeps[cases[0]].result()[0]
        q_up, q_dn = pulses.result()

    up = {n: currents[(n, 1, 0, 1)] for n in SELECT}
    down = {n: -currents[(n, 0, 1, 1)] for n in SELECT}
    pump = {n: (at_point(vctrl, up[n]) + at_point(vctrl, down[n])) / 2 for n in SELECT}
    write_curve(folder, vctrl, up[16], down[16])
    inside = working(vctrl)
    disabled = np.concatenate([currents[case][inside] for case in cases if case[3] == 0])
    idle = np.concatenate([currents[(n, 0, 0, 1)][inside] for n in SELECT])

    figures = {
        "iup_ua": at_point(vctrl, up[16]) * 1e6,
        "idn_ua": at_point(vctrl, down[16]) * 1e6,
        "match_pct": mismatch(vctrl, up[16], down[16]),
        "match_pct_n14": mismatch(vctrl, up[14], down[14]),
        "match_pct_n18": mismatch(vctrl, up[18], down[18]),
        "leak_na": measure.worst_abs(disabled) * 1e9,
        "idle_na": measure.worst_abs(idle) * 1e9,
        "ip_ratio_n14": pump[14] / pump[16],
        "ip_ratio_n18": pump[18] / pump[16],
        "q_up_fc": q_up * 1e15,
        "q_dn_fc": q_dn * 1e15,
        "q_mismatch_pct": 100 * (q_up - q_dn) / ((q_up + q_dn) / 2),
        "iref_error_pct": reference_error(reference.result(), spicerun.corner_param("rscale")),
    }
    measure.print_figures(figures)

    elapsed = time.time() - started
    (folder / "wall_time.txt").write_text(f"{elapsed:.1f} s\n")
    log(f"cp bench: {elapsed:.1f} s wall in {folder}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as problem:
        log(f"cp bench failed: {problem}")
        sys.exit(1)
