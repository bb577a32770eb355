#!/usr/bin/env python3
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402

TARGET_HZ = 4e9
OFFSET_HZ = 1e6
FIRST_BAND = 8                      # lock band at tt
BAND_TRIES = 8
CENTRE = (0.25, 0.45)               # VCTRL span where the lock point is taken
VCTRLS = [0.15, 0.25, 0.35, 0.45, 0.55]
DC_STEP = 0.005
AC_START, AC_STOP = 1e4, 1e11
DROP_DB = 20 * np.log10(np.sqrt(0.5))
SENSE_DRAIN = 0.35
TOP_SOURCES = 6

# The ring's NMOS starving gates (four stages of 40 fins) and its 16-fin VBP copy, on IRING
RING_LOAD = ["NLOADS LOAD IRING 0 0 nmos_lvt nfin=10 l=40n m=16",
             "NLOADB LOAD IRING 0 0 nmos_lvt nfin=16 l=40n",
             f"VLOAD LOAD 0 {SENSE_DRAIN}"]
# 1:1 copy of the 192-fin ring reference diode, its drain held, for IRING
SENSE = ["NSENSE SENSE IRING 0 0 nmos_lvt nfin=16 l=40n m=12", f"VSENSE SENSE 0 {SENSE_DRAIN}"]


def log(text):
    print(text, file=sys.stderr, flush=True)


# MEASUREMENTS

def lock_point(table, target=TARGET_HZ):
    """VCTRL where the band's tuning table reaches target, and the slope df/dVCTRL there (Hz/V)."""
    points = np.array(table, dtype=float)
    if points.ndim != 2 or points.shape[0] < 3 or points.shape[1] != 2 or not np.all(np.isfinite(points)):
        raise measure.MeasureError("a tuning table needs three finite (vctrl, f) points or more")
    points = points[np.argsort(points[:, 0])]
    volts, freqs = points.T
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("the band's frequency must rise with VCTRL")
    if not freqs[0] <= target <= freqs[-1]:
        raise measure.MeasureError(f"the band spans {freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz, "
                                   f"not {target / 1e9:.3f} GHz")
    vlock = float(np.interp(target, freqs, volts))
    slope = float(np.interp(vlock, (volts[1:] + volts[:-1]) / 2, np.diff(freqs) / np.diff(volts)))
    return vlock, slope


def next_band(band, table, target=TARGET_HZ):
    """The band to try after this one: towards target, then towards a lock point inside CENTRE.

    A higher band code runs slower, so it locks at a higher VCTRL.
    """
    points = sorted(table)
    low_hz, high_hz = points[0][1], points[-1][1]
    if low_hz > target:
        return band + 1
    if high_hz < target:
        return band - 1
    vlock, _ = lock_point(points, target)
    if vlock < CENTRE[0]:
        return band + 1
    if vlock > CENTRE[1]:
        return band - 1
    return band


def best_band(tables, target=TARGET_HZ):
    """Of the measured bands that reach target, the one that locks nearest the middle of CENTRE."""
    middle = sum(CENTRE) / 2
    found = {}
    for band, table in tables.items():
        freqs = [f for _, f in table]
        if min(freqs) <= target <= max(freqs):
            found[band] = abs(lock_point(table, target)[0] - middle)
    if not found:
        raise measure.MeasureError(f"no measured band reaches {target / 1e9:.3f} GHz")
    return min(found, key=found.get)


def centred_slope(x, y, at):
    """dy/dx at the middle point of three or more evenly spread points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise measure.MeasureError("a slope needs three finite points of equal count")
    index = int(np.argmin(np.abs(x - at)))
    if index in (0, x.size - 1) or abs(x[index] - at) > 1e-6:
        raise measure.MeasureError(f"the sweep has no inner point at {at:g}")
    return float((y[index + 1] - y[index - 1]) / (x[index + 1] - x[index - 1]))


def frequency_noise(current_density, hz_per_amp):
    """Frequency-noise density in Hz/sqrt(Hz) from a current-noise density in A/sqrt(Hz)."""
    if not (np.isfinite(current_density) and current_density > 0 and np.isfinite(hz_per_amp) and hz_per_amp != 0):
        raise measure.MeasureError("frequency noise needs a positive noise density and a finite gain")
    return abs(hz_per_amp) * current_density


def phase_noise_dbc(frequency_density, offset):
    """L(offset) in dBc/Hz from a one-sided frequency-noise density in Hz/sqrt(Hz).

    S_f = density^2, S_phi = S_f / offset^2 and L = S_phi / 2.
    """
    if not (np.isfinite(frequency_density) and frequency_density > 0 and np.isfinite(offset) and offset > 0):
        raise measure.MeasureError("phase noise needs a positive density and offset")
    return float(10 * np.log10(frequency_density ** 2 / offset ** 2 / 2))


def pole_frequency(frequency, magnitude):
    """First frequency where magnitude falls 3 dB below its value at the lowest frequency."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or frequency.size < 2:
        raise measure.MeasureError("an AC sweep needs two points or more of frequency and magnitude")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))) or np.any(magnitude <= 0):
        raise measure.MeasureError("the AC sweep holds a value that is not finite or positive")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the AC sweep's frequency must rise")
    gain = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(gain <= DROP_DB)[0]
    if below.size == 0:
        raise measure.MeasureError(f"the response does not fall 3 dB by {frequency[-1]:.3g} Hz")
    k = below[0]
    if k == 0:
        raise measure.MeasureError("the response is already 3 dB down at the first point")
    share = (DROP_DB - gain[k - 1]) / (gain[k] - gain[k - 1])
    return float(10 ** (np.log10(frequency[k - 1]) + share * np.log10(frequency[k] / frequency[k - 1])))


def noise_table(text):
    """The output-noise density (V/sqrt(Hz)) and each device's share of it from a noise1 print."""
    found = {name.lower(): float(value) for name, value in
             re.findall(r"^\s*onoise_(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)}
    total = found.pop("spectrum", None)
    if total is None or not np.isfinite(total) or total <= 0:
        raise measure.MeasureError("the noise run printed no onoise_spectrum")
    # a device's total has no suffix after its instance name
    devices = {name: value for name, value in found.items() if not re.search(r"_(1overf|id|ig\w*|r[dgs]|corl|thermal)$", name)}
    if not devices:
        raise measure.MeasureError("the noise run printed no device contributions")
    return total, devices


# DECKS

def bias_deck(vctrl, analysis):
    return (spicerun.header_at_temperature() + ring.netlist_text(["bias"])
            + f"VDD VDD 0 {spicerun.corner_param('vdd')}\n"
            + f"VCTRL VCTRL 0 dc {vctrl:.6f} ac 1\n"
            + spicerun.bias_instance() + "\n"
            + "CWIRING IRING 0 {cwire}\n"
            + "\n".join(ring.mirror_lines() + RING_LOAD + SENSE) + "\n"
            + analysis)


def iring_slopes(vlock, folder):
    """dIRING/dVCTRL (A/V) and dIRING/dV(IRING), the copy's gm (A/V), at vlock."""
    analysis = f".dc VCTRL {vlock - DC_STEP:.6f} {vlock + DC_STEP * 1.5:.6f} {DC_STEP:.6f}\n"
    _, data = spicerun.run_deck(bias_deck(vlock, analysis), folder, "dc", signals=["v(iring)", "i(vsense)"])
    sweep, current, node = data["v-sweep"], -data["i(vsense)"], data["v(iring)"]
    per_volt = centred_slope(sweep, current, vlock)
    gm = per_volt / centred_slope(sweep, node, vlock)
    log(f"IRING {np.interp(vlock, sweep, current) * 1e6:.2f} uA at VCTRL {vlock:.4f} V, "
        f"{per_volt * 1e6:.1f} uA/V, copy gm {gm * 1e3:.3f} mS")
    return per_volt, gm


def tuning_pole(vlock, folder):
    analysis = f".ac dec 20 {AC_START:g} {AC_STOP:g}\n"
    _, data = spicerun.run_deck(bias_deck(vlock, analysis), folder, "ac", signals=["mag(i(vsense))"])
    return pole_frequency(data["frequency"], data["mag(i(vsense))"])


def node_noise(vlock, folder):
    # ngspice's .noise gives wrong results under KLU, so this deck has no .options klu.
    analysis = f".noise v(IRING) VCTRL lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g} 1\n"
    text, _ = spicerun.run_deck(bias_deck(vlock, analysis), folder, "noise", commands=["setplot noise1", "print all"])
    return noise_table(text)


def ring_lock(folder):
    """(band, VCTRL at TARGET_HZ, Kv in Hz/V) from the ring with its bias at this corner."""
    tables, band = {}, FIRST_BAND
    for _ in range(BAND_TRIES):
        tables[band] = ring.tuning_curve([band], VCTRLS, folder / f"ring_band{band}")[band]
        log(f"band {band}: " + ", ".join(f"{f / 1e9:.4f} GHz at {v:.2f} V" for v, f in tables[band]))
        band = next_band(band, tables[band])
        if band in tables or not 0 <= band < ring.BANDS:
            break
    chosen = best_band(tables)
    return (chosen, *lock_point(tables[chosen]))


# BENCH

def main():
    folder = spicerun.work_folder("biasnoise")
    started = time.time()
    ring.PROCESSES = 1
    band, vlock, kv = ring_lock(folder)
    per_volt, gm = iring_slopes(vlock, folder)
    node_density, devices = node_noise(vlock, folder)
    hz_per_amp = kv / per_volt
    current_density = node_density * gm
    density = frequency_noise(current_density, hz_per_amp)
    pole = tuning_pole(vlock, folder)

    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:TOP_SOURCES]:
        log(f"noise at IRING from {name}: {value * 1e9:.3f} nV/rtHz ({100 * (value / node_density) ** 2:.1f} % of the power)")
    figures = {
        "lock_band": band,
        "vctrl_lock_v": vlock,
        "kv_ghz_per_v": kv / 1e9,
        "diring_dvctrl_ua_per_v": per_volt * 1e6,
        "df_diring_ghz_per_ma": hz_per_amp / 1e12,
        "iring_noise_pa_rthz": current_density * 1e12,
        "sf_1mhz_hz2_per_hz": density ** 2,
        "l_1mhz_dbc": phase_noise_dbc(density, OFFSET_HZ),
        "tuning_pole_mhz": pole / 1e6,
    }
    measure.print_figures(figures)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"bias noise at {spicerun.corner_name()}: {time.time() - started:.0f} s wall, "
        f"{(usage.ru_utime + usage.ru_stime) / 60:.2f} ngspice CPU-minutes")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as problem:
        log(f"bias noise bench failed: {problem}")
        sys.exit(1)
