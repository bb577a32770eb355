#!/usr/bin/env python3
"""Calibration ramp and comparator bench: where the NCODE decision flips, and the comparator offset."""

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 4e-9
FIRST_REF_RISE = 2.52e-9  # the source falls at 0.5 ns + 2 ns, and the bench inverter turns it over
CHOP_TIME = 21.5e-9  # during the REF-low half, while VRAMP is released
STOP_TIME = 43e-9
WORKERS = 2
SEARCH_LIMIT = 12  # most codes simulated in one bracket search


def log(text):
    print(text, file=sys.stderr, flush=True)


# BUILT VALUES

def calramp_text():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    path = Path(netlist) if netlist else spicerun.ROOT / "spice" / "calramp.sp"
    text = path.read_text()
    match = re.search(r"^\.subckt\s+calramp\s.*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise SystemExit(f"no calramp subcircuit in {path}")
    return match[0]


def element_value(text, name):
    found = re.findall(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([fpk]?)\*(rscale|cscale)\}}", text, re.M | re.I)
    if len(found) != 1:
        raise SystemExit(f"calramp has {len(found)} scaled elements {name}, not one")
    number, unit, parameter = found[0]
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "k": 1e3}[unit.lower()]
    return float(number) * scale * spicerun.corner_param(parameter.lower())


def mirror_units(text, drain):
    found = re.findall(rf"^N\w+\s+{drain}\s+IREF\s+VSS\s+VSS\s+nmos_lvt\s+nfin=2\s+l=40n", text, re.M)
    if not found:
        raise SystemExit(f"calramp has no IREF mirror on {drain}")
    return len(found)


def balance_code():
    """The code where the ideal ramp Ic*T/(n*Ca) meets VR = Ivr*(RVR1 + RVR2), from the netlist."""
    text = calramp_text()
    capacitance = element_value(text, "CA")
    if abs(element_value(text, "CB") - capacitance) > 1e-3 * capacitance:
        raise SystemExit("calramp ramp capacitors differ")
    resistance = element_value(text, "RVR1") + element_value(text, "RVR2")
    ratio = mirror_units(text, "icn") / mirror_units(text, "ivn")
    n_balance = PERIOD * ratio / (resistance * capacitance)
    return 2 * n_balance - 28


# DECKS

def bench_common(chop_source):
    # CLK rises as REF falls, 2 ns into the hold of the capacitor on VRAMP
    return f"""
VDD vdd 0 {{vdd}}
VREFS refsrc 0 PULSE(0 {{vdd}} 0.5n 20p 20p 1.98n {PERIOD})
RREFS refsrc refin 50
NBRP ref refin vdd vdd pmos_lvt nfin=4 l=20n
NBRN ref refin 0 0 nmos_lvt nfin=4 l=20n
NBCP clk ref vdd vdd pmos_lvt nfin=4 l=20n
NBCN clk ref 0 0 nmos_lvt nfin=4 l=20n
VCHOP chop 0 {chop_source}
CLOUT out 0 0.5f
CW1 ref 0 {{cwire}}
CW2 clk 0 {{cwire}}
CW3 vramp 0 {{cwire}}
CW4 vr 0 {{cwire}}
CW5 out 0 {{cwire}}
"""


def code_deck(code):
    # Control inputs go through 1 kohm as from logic, because at ss a bare source on CALSEL
    # stopped a run with a time step too small.
    bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
    sources = "".join(f"VCODE{4 - index} code{4 - index} 0 {{vdd*{bit}}}\nRCODE{4 - index} code{4 - index} ncode{4 - index} 1k\n"
                      for index, bit in enumerate(bits))
    chop = f"PWL(0 0 {CHOP_TIME} 0 {CHOP_TIME + 20e-12} {{vdd}})"
    return (spicerun.header_text() + spicerun.netlist_text(["calramp", "sacomp"]) + bench_common(chop)
            + sources + f"""
IIREF vdd iref {{9u/rscale}}
NBD iref iref 0 0 nmos_lvt nfin=2 l=40n
CW6 iref 0 {{cwire}}
VCAL cal 0 {{vdd}}
RCAL cal calsel 1k
XRAMP ref ncode4 ncode3 ncode2 ncode1 ncode0 iref calsel vramp vr vdd 0 calramp
XCOMP clk chop vramp vr out vdd 0 sacomp
.tran 1p {STOP_TIME} 0 1p
""")


def offset_deck(chop, start, stop, stop_time):
    """Comparator alone: VR as calramp presents it, VRAMP a slow ramp on a 50 fF hold node."""
    return (spicerun.header_text() + spicerun.netlist_text(["sacomp"]) + bench_common(f"{{vdd*{chop}}}") + f"""
VVRS vrsrc 0 0.29
RVRS vrsrc vr 32k
CVRS vr 0 50f
VRAMPS rampsrc 0 PWL(0 {0.29 + start} {stop_time} {0.29 + stop})
RRAMPS rampsrc vramp 1k
CRAMPS vramp 0 50f
XCOMP clk chop vramp vr out vdd 0 sacomp
.tran 1p {stop_time} 0 1p
""")


# MEASUREMENTS

def decisions(data, settle):
    """OUT 1.5 ns after each CLK rise, with CHOP, VRAMP and VR just before the rise."""
    time_axis = data["time"]
    for name in ("v(out)", "v(chop)", "v(vramp)", "v(vr)"):
        if np.shape(data[name]) != np.shape(time_axis) or not np.all(np.isfinite(data[name])):
            raise measure.MeasureError(f"{name} is not a finite signal on the time axis")
    vdd = spicerun.corner_param("vdd")
    rises = measure.edges(time_axis, data["v(clk)"], vdd / 2, "rise")
    rises = rises[(rises > settle) & (rises + 1.5e-9 < time_axis[-1])]
    if rises.size == 0:
        raise measure.MeasureError("no comparator clock edge after settling")
    before = rises - 20e-12
    return {
        "time": rises,
        "out": np.interp(rises + 1.5e-9, time_axis, data["v(out)"]) > vdd / 2,
        "chop": np.interp(before, time_axis, data["v(chop)"]) > vdd / 2,
        "vramp": np.interp(before, time_axis, data["v(vramp)"]),
        "vr": np.interp(before, time_axis, data["v(vr)"]),
    }


def below_fraction(found, chop):
    """Share of valid decisions that say the ramp is below VR (n too big), for one CHOP value.

    The first decision after CHOP changes is dropped, because the swap disturbs VRAMP while it floats.
    """
    keep = found["chop"] == chop
    if chop:
        keep &= found["time"] > CHOP_TIME + PERIOD
    out = found["out"][keep]
    if out.dtype != bool:
        raise measure.MeasureError("decisions must be booleans")
    if out.size < 2:
        raise measure.MeasureError(f"fewer than two decisions with CHOP = {int(chop)}")
    below = ~out if not chop else out
    return float(np.mean(below))


def first_below(fractions):
    """Lowest code whose decisions say below while every higher simulated code says below too."""
    if not fractions or not all(0.0 <= value <= 1.0 for value in fractions.values()):
        raise measure.MeasureError("fractions must be shares from 0 to 1, at least one")
    codes = sorted(fractions)
    below = [fractions[code] >= 0.5 for code in codes]
    if all(below):
        return codes[0], "low"
    if not below[-1]:
        return None, "high"
    last_above = max(index for index, flag in enumerate(below) if not flag)
    return codes[last_above + 1], ""


def flip_voltage(found):
    """VRAMP - VR where OUT changes on a slow ramp, halfway between the two decisions around it."""
    difference = found["vramp"] - found["vr"]
    out = found["out"].astype(int)
    if out.shape != difference.shape or not np.all(np.isfinite(difference)):
        raise measure.MeasureError("the offset ramp needs one finite VRAMP - VR a decision")
    changes = np.nonzero(np.diff(out))[0]
    if changes.size != 1:
        raise measure.MeasureError(f"OUT changed {changes.size} times on the offset ramp")
    index = changes[0]
    return (difference[index] + difference[index + 1]) / 2


# RUNS

def run_code(code):
    folder = spicerun.work_folder("cal")
    started = time.time()
    _, data = spicerun.run_deck(code_deck(code), folder, f"code{code:02d}",
                                signals=["v(clk)", "v(chop)", "v(out)", "v(vramp)", "v(vr)"])
    found = decisions(data, FIRST_REF_RISE + 2.4 * PERIOD)
    log(f"code {code}: {time.time() - started:.0f} s, direct out {found['out'][~found['chop']].astype(int)}, "
        f"swapped out {found['out'][found['chop']].astype(int)}")
    return found


def run_offset(chop):
    folder = spicerun.work_folder("cal")
    start, stop, stop_time = -6e-3, 6e-3, 49 * PERIOD
    _, data = spicerun.run_deck(offset_deck(chop, start, stop, stop_time), folder, f"offset_chop{chop}",
                                signals=["v(clk)", "v(chop)", "v(out)", "v(vramp)", "v(vr)"])
    return flip_voltage(decisions(data, 2 * PERIOD))


def flip_codes(results, low, high):
    flips = {}
    for chop in (False, True):
        fractions = {code: below_fraction(results[code], chop) for code in range(low, high + 1)}
        flips[chop] = first_below(fractions)
    return flips


def main():
    started = time.time()
    balance = balance_code()
    expected = min(max(math.ceil(balance), 0), 31)
    log(f"corner {spicerun.corner_name()}: balance at code {balance:.3f}, expected flip code {expected}")

    results = {}
    low, high = max(expected - 2, 0), min(expected + 1, 31)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        offsets = [pool.submit(run_offset, chop) for chop in (0, 1)]
        wanted = set(range(low, high + 1)) | {12}
        while True:
            todo = sorted(wanted - set(results))
            if len(results) + len(todo) > SEARCH_LIMIT:
                raise SystemExit("the flip was not bracketed within the run limit")
            results.update(zip(todo, pool.map(run_code, todo)))
            flips = flip_codes(results, low, high)
            sides = {side for _, side in flips.values()}
            if "low" in sides and low > 0:
                low = max(low - 2, 0)
            elif "high" in sides and high < 31:
                high = min(high + 2, 31)
            else:
                break
            wanted = set(range(low, high + 1))
        direct_flip, swapped_flip = (future.result() for future in offsets)

    # 32 stands for a ramp still above VR at code 31
    direct, swapped = (32 if flips[chop][0] is None else flips[chop][0] for chop in (False, True))
    nominal = results[12]
    log(f"wall time {time.time() - started:.0f} s for {len(results)} code runs and 2 offset runs")

    print(f"flip_code_direct = {direct}")
    print(f"flip_code_swapped = {swapped}")
    print(f"flip_code_mean = {(direct + swapped) / 2}")
    print(f"expected_code = {expected}")
    print(f"balance_code = {balance:.3f}")
    print(f"ramp_v = {np.mean(nominal['vramp']):.4f}")
    print(f"vr_v = {np.mean(nominal['vr']):.4f}")
    print(f"offset_mv = {round((direct_flip - swapped_flip) / 2 * 1e3, 3) + 0.0}")
    print(f"common_offset_mv = {round((direct_flip + swapped_flip) / 2 * 1e3, 3) + 0.0}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as problem:
        log(f"cal bench failed: {problem}")
        sys.exit(1)
