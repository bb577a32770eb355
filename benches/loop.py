"""Closed-loop bench: a settling run and ten reference cycles on transistors, at one corner."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 4e-9
DIVIDE = 16
TARGET_HZ = DIVIDE / PERIOD
EDGE = 20e-12
SETTLE_START_ERROR = 0.25 * PERIOD   # FB lags REF at the start of run (a)
SETTLE_FIRST_REF = 0.6e-9            # FB rises 0.25 T later and falls 0.4 ns before time 0, so it starts low
SETTLE_CYCLES = 100                  # MULT rises near cycle 58 at tt and 77 at ss, where Kv is lowest
LOCK_START = 25e-12                  # FB minus REF at the first edge of run (b)
LOCK_MOVE = 50e-12                   # REF's edges move this much later after LOCK_BEFORE cycles
LOCK_BEFORE = 5
LOCK_AFTER = 5
LOCK_COUNT = 16                      # in-window cycles in a row before MULT rises
LOCK_TAIL = 0.15e-9                  # run (b) ends this long after the edge that closes its last cycle
# Run (a) stalls at 15 ps and above at tt, and at 10 ps at ff. A run that stalls at MAX_STEP runs
# again at SETTLE_SAFE_STEP.
MAX_STEP = "10p"                     # run (a)
SETTLE_SAFE_STEP = "5p"
TOP_MAX_STEP = "2p"                  # run (b) and the idle runs
RETRY_STEPS = ("1.5p", "1p")
# Cycles within 5 ps are not judged for sign: there the pump's leak over a period (about 0.2 fC
# at ss) and the detector's static offset (about 1 ps) can outweigh the error's own charge.
LEAST_ERROR = 5e-12
CHARGE_LEAD = 0.25e-9
# The pulse window runs to here after the REF edge: an FB lag of 250 ps plus the detector's reset.
PULSE_SPAN = 0.5e-9
BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural.sp"
NCODE = 12
N_OF_CODE = 10.5 + 0.75 * NCODE
# Trap rings at the sharp edges of the behavioural blocks and stops with a tiny step, and run (a)
# holds no transistor oscillator for gear to damp.
SETTLE_METHOD = ".options method=gear"
# The default charge tolerance is above every node charge here, which hides edges from the step
# control and ends in 'timestep too small'. rshunt gives the pump's parked amplifier nodes a path.
TOLERANCES = ".options abstol=1e-13 chgtol=1e-18 rshunt=1e12"
# Run (a) at 10 ps with these and KLU took 4.3 times less CPU at tt than at 5 ps with TOLERANCES.
# Its errors at the REF edges moved by less than 1 ps over the first 30 cycles and by 3.7 ps at
# most over all 80, where the limit cycle has drifted a little in phase.
SETTLE_TOLERANCES = ".options klu abstol=1e-13 reltol=3e-3 chgtol=1e-16 rshunt=1e12"
# The runs with the transistor ring take 2.3 times fewer points with these, for a ring frequency
# 100 ppm lower than at reltol=1e-3 and chgtol=1e-18.
TOP_TOLERANCES = ".options klu abstol=1e-13 reltol=3e-3 chgtol=1e-16 rshunt=1e12"
# The detector latches and the lock window's hold loop start idle, or the operating point may leave
# UP or DN asserted and the detector pairs each REF edge with the wrong FB edge.
IDLE_NODES = {"pfd": ("xpfd.xup.x", "xpfd.upy", "xpfd.xdn.x", "xpfd.dny"), "lockwin": ("xlockwin.anyb",)}
BLOCKS = ["refbuf", "pfd", "lockwin", "cp", "lpf", "vcm", "bias", "leakdac"]
# The bench's lock detector reads EARLY and LATE, so the lock window stays on transistors even
# when every other block is behavioural.
ALWAYS_TRANSISTOR = {"lockwin"}
TRIM_PPM = 300                       # ring frequency error of the idle run that is left untrimmed
TRIM_RUNS = 2
FIRST_BAND = 9                       # lock band at tt; other corners start from it too
PERIOD_PER_BAND = 0.039              # ring period growth a band code, of the band-0 period


def log(text):
    print(text, file=sys.stderr, flush=True)


# STIMULUS

def ref_source(edges, vdd):
    """A PWL of rising edges at the given times, each pulse half a period long."""
    points = [(0.0, 0.0)]
    for start in edges:
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, vdd),
                   (start + PERIOD / 2 - EDGE / 2, vdd), (start + PERIOD / 2 + EDGE / 2, 0.0)]
    if len(points) < 2 or not np.all(np.diff([time for time, _ in points]) > 0):
        raise SystemExit("reference edges must be positive, rising and more than half a period apart")
    return "pwl(" + " ".join(f"{time:.6e} {volts:.4g}" for time, volts in points) + ")"


def lock_edges(first):
    """REF edges of run (b): a period apart from first, moved LOCK_MOVE later after LOCK_BEFORE cycles.

    One edge more than the judged cycles closes the last cycle.
    """
    index = np.arange(LOCK_BEFORE + LOCK_AFTER + 1)
    return first + PERIOD * index + LOCK_MOVE * (index >= LOCK_BEFORE)


def codes(prefix, value, width, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in range(width))


# RING FIT

def ring_table(behavioural, folder):
    """Band, lock voltage and the (VCTRL, f) table of the ring at this corner."""
    if "ring" in behavioural:
        table = [(0.15, 3.4e9), (0.35, 4.0e9), (0.55, 4.6e9)]
        log("ring: behavioural nominal table, Kv 3 GHz/V, band 0")
        return 0, table
    band = band_search(ring, folder / "bands")
    curve = ring.tuning_curve([band], [0.15, 0.25, 0.3, 0.35, 0.4, 0.45, 0.55], folder / "tuning")[band]
    log(f"ring: band {band}, tuning " + ", ".join(f"{v:.2f} V {f / 1e9:.4f} GHz" for v, f in curve))
    return band, curve


def band_search(ring, folder, first=FIRST_BAND):
    """The band whose frequency at VMID is nearest the target; a higher code is slower.

    The ring period grows nearly in proportion to the code, so each probe is placed where the
    period through the nearest probes reaches the target's, and the search ends at two
    neighbouring bands on either side of it.
    """
    seen = {}

    def frequency(band):
        if band not in seen:
            seen[band] = ring.tuning_curve([band], [ring.VCTRL_MID], folder)[band][0][1]
            if not np.isfinite(seen[band]) or seen[band] <= 0:
                raise SystemExit(f"band search: band {band} gave no frequency")
            log(f"band search: band {band} runs at {seen[band] / 1e9:.4f} GHz at {ring.VCTRL_MID} V")
        return seen[band]

    band = min(max(first, 0), ring.BANDS - 1)
    for _ in range(ring.BANDS):
        frequency(band)
        fast = [known for known in seen if seen[known] > TARGET_HZ]
        slow = [known for known in seen if seen[known] <= TARGET_HZ]
        low = max(fast, default=-1)
        high = min(slow, default=ring.BANDS)
        if high - low <= 1:
            break
        band = next_probe(seen, low, high)
    else:
        raise SystemExit("band search: no two neighbouring bands bracket the target")
    ends = [known for known in (low, high) if 0 <= known < ring.BANDS]
    return min(ends, key=lambda known: abs(frequency(known) - TARGET_HZ))


def next_probe(seen, low, high):
    """The next band to run, strictly between low and high, from the periods of the nearest probes.

    With one probe the period is taken to grow by PERIOD_PER_BAND of its band-0 value a code.
    """
    near = sorted(seen, key=lambda known: min(abs(known - low), abs(known - high)))[:2]
    if len(near) == 2:
        first, second = sorted(near)
        per_band = (1 / seen[second] - 1 / seen[first]) / (second - first)
    else:
        per_band = PERIOD_PER_BAND / seen[near[0]] / (1 + PERIOD_PER_BAND * near[0])
    anchor = low if low in seen else high
    guess = anchor + (1 / TARGET_HZ - 1 / seen[anchor]) / per_band if per_band > 0 else (low + high) / 2
    return int(min(max(round(guess), low + 1), high - 1))


def lock_voltage(table, hz=TARGET_HZ):
    volts, freqs = np.array(table).T
    if not freqs.min() < hz < freqs.max():
        raise SystemExit(f"the chosen band does not reach {hz / 1e9:.3f} GHz: {freqs.min() / 1e9:.3f} to {freqs.max() / 1e9:.3f}")
    order = np.argsort(freqs)
    return float(np.interp(hz, freqs[order], volts[order]))


def slope(table, volts):
    points, freqs = np.array(table).T
    if not np.all(np.diff(points) > 0):
        raise SystemExit("the tuning table must be in rising VCTRL order")
    return float(np.interp(volts, (points[1:] + points[:-1]) / 2, np.diff(freqs) / np.diff(points)))


# DECKS

def netlist(behavioural):
    transistor = [block for block in BLOCKS if block not in behavioural]
    text = spicerun.header_text() + ring.netlist_text(transistor)
    return text + f'.include "{BEHAVIOURAL}"\n'


def instance(block, behavioural, nodes):
    return f"x{block} {nodes} {block}_beh" if block in behavioural else f"x{block} {nodes} {block}"


def loop_core(behavioural, vdd, mult="VDD"):
    """Detector, pump, filter, multiplier and bias, wired as in the analog top."""
    lines = [
        f"vdd VDD 0 {vdd}",
        instance("refbuf", behavioural, "REFIN REF VDD 0"),
        instance("pfd", behavioural, "REF FB UP UPB DN DNB VDD 0"),
        instance("cp", behavioural, "UP UPB DN DNB IREF 0 VDD 0 EN VCTRL VDD 0"),
        instance("lpf", behavioural, "VCTRL VX VMID 0 0 VDD 0"),
        instance("vcm", behavioural, f"VX NCODE4 NCODE3 NCODE2 NCODE1 NCODE0 {mult} 0 IBV VDD 0")
        + (f" n={N_OF_CODE}" if "vcm" in behavioural else ""),
        instance("bias", behavioural, "VCTRL VDD IREF IBV IRING VMID VDD 0"),
        "xlockwin UP DN EARLY LATE EARLY0 LATE0 VDD 0 lockwin",
        codes("NCODE", NCODE, 5, vdd),
    ]
    if "leakdac" not in behavioural:
        lines.append(f"xleakdac VX 0 0 0 0 0 {mult} 0 IBV VDD 0 leakdac")
    lines += [f"cw{net} {net} 0 {{cwire}}" for net in ("REF", "FB", "UP", "UPB", "DN", "DNB", "IREF", "VCTRL", "VX", "VMID", "IBV", "IRING")]
    return lines


def lock_detector(vdd):
    """The logic's lock rule as XSPICE gates: MULT rises after LOCK_COUNT REF cycles in a row without EARLY or LATE.

    A shift register takes one in-window bit at each REF edge. The logic holds LOCK for 256
    cycles after MULT rises, longer than run (a), so MULT is latched here.
    """
    stages = [f"lockq{k}" for k in range(LOCK_COUNT + 1)]
    lines = ["alockadc [REF EARLY LATE] [lockref lockearly locklate] lockadc",
             "alockout [lockearly locklate] lockout lockor", "alockin lockout lockq0 lockinv"]
    lines += [f"alock{k + 1} {stages[k]} lockref null null {stages[k + 1]} null lockflop" for k in range(LOCK_COUNT)]
    lines += [f"alockall [{' '.join(stages[1:])}] lockall lockand",
              "alocknext [lockall lockmult] locknext lockor",
              "alockmult locknext lockref null null lockmult null lockflop",
              "alockdac [lockmult] [MULT_DRIVE] lockdac", "rmult MULT_DRIVE MULT 1k", "cwmult MULT 0 {cwire}",
              f".model lockadc adc_bridge(in_low={0.45 * vdd:.4g} in_high={0.55 * vdd:.4g} rise_delay=1e-12 fall_delay=1e-12)",
              ".model lockor d_or(rise_delay=1e-12 fall_delay=1e-12)",
              ".model lockinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
              ".model lockand d_and(rise_delay=1e-12 fall_delay=1e-12)",
              ".model lockflop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
              f".model lockdac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)"]
    return lines


def idle_detector(prefix, behavioural, vdd):
    return "".join(f" v({prefix}{node})={vdd}" for block, nodes in IDLE_NODES.items()
                   if block not in behavioural for node in nodes)


def behavioural_ring(table, vlock, phase):
    """Ring and dividers as a phase integrator: FB rises where the divided phase crosses a whole cycle.

    The integrator holds only the deviation from the target frequency, so its node stays near zero
    volts and keeps ngspice's relative tolerance meaningful over hundreds of cycles.
    """
    volts, freqs = np.array(table).T
    fit = np.polynomial.polynomial.polyfit(volts - vlock, freqs, min(3, len(volts) - 1))
    offset = "v(VCTRL)-{:.6f}".format(vlock)
    polynomial = "+".join(f"({c:.6e})*pwr({offset},{k})" if k else f"({c:.6e})" for k, c in enumerate(fit))
    # held at the ends of the fitted range, as the ring's own current saturates
    frequency = f"min(max({polynomial},{freqs.min():.6e}),{freqs.max():.6e})"
    return [f"bdev 0 DEV i=(({frequency})-{TARGET_HZ:.6e})/{DIVIDE}", "cdev DEV 0 1", "rdev DEV 0 1e12",
            f"bfb FB 0 v={{vdd}}/2*(1+tanh(32*sin(2*pi*(time*{TARGET_HZ / DIVIDE:.6e}+v(DEV)+{phase:.6f}))))"]


# RUN (A): SETTLING WITH THE FITTED RING

def settle(table, vlock, behavioural, folder, vdd):
    """From a 0.25 T lag with FB low and MULT low, MULT raised by the lock rule; worst error of the last ten cycles."""
    phase = 1 - (SETTLE_FIRST_REF + SETTLE_START_ERROR) * TARGET_HZ / DIVIDE
    edges = SETTLE_FIRST_REF + PERIOD * np.arange(SETTLE_CYCLES)
    stop = edges[-1] + PERIOD / 2
    signals = ["v(REF)", "v(FB)", "v(VCTRL)", "v(VX)", "v(MULT)", "v(EARLY)", "v(LATE)"]
    # With every block behavioural, gmin and source stepping fail on the lock window's floating
    # thermal nodes and the phase integrator that only its .ic holds, so the run starts from the
    # initial conditions. With any one block more on transistors, gmin stepping finds the operating
    # point (seen at tt).
    start = " uic" if behavioural >= set(BLOCKS) - ALWAYS_TRANSISTOR else ""
    deck = netlist(behavioural) + "\n".join(loop_core(behavioural, vdd, mult="MULT") + behavioural_ring(table, vlock, phase)
                                            + lock_detector(vdd) + [
        f"vsrc src 0 {ref_source(edges, vdd)}", "rsrc src REFIN 50",
        f"ven EN 0 {vdd}",
        f".ic v(VCTRL)={vlock:.5f} v(VX)={vlock:.5f} v(DEV)=0 v(MULT)=0 v(MULT_DRIVE)=0" + idle_detector("", behavioural, vdd),
        saved(signals), SETTLE_METHOD, SETTLE_TOLERANCES, f".tran 5p {stop:.6e} 0 {MAX_STEP}{start}"])
    _, data = run_stepped(deck, folder, "settle", signals, (MAX_STEP, SETTLE_SAFE_STEP), "run (a)")
    time = data["time"]
    ref = measure.edges(time, data["v(ref)"], vdd / 2)
    if ref.size != SETTLE_CYCLES:
        raise SystemExit(f"run (a) saw {ref.size} of {SETTLE_CYCLES} reference edges")
    fb = measure.edges(time, data["v(fb)"], vdd / 2)
    if fb.size == 0 or fb[0] < ref[0]:
        raise SystemExit("run (a) must start with FB low and its first edge after REF's")
    errors = measure.nearest_errors(ref, fb)
    at_edges = {name: np.interp(ref, time, data[f"v({name})"]) for name in ("vctrl", "mult", "early", "late")}
    np.savetxt(folder / "settle_errors.txt", np.column_stack([ref, errors, at_edges["vctrl"], at_edges["mult"]]),
               header="ref_edge_s fb_minus_ref_s vctrl_v mult_v")
    for cycle in range(ref.size):
        log(f"run (a) cycle {cycle}: FB-REF {errors[cycle] * 1e12:+.2f} ps, VCTRL {at_edges['vctrl'][cycle]:.4f} V, "
            f"MULT {at_edges['mult'][cycle]:.2f} V, EARLY {at_edges['early'][cycle]:.2f} V, LATE {at_edges['late'][cycle]:.2f} V")
    locked = multiplier_rise(ref, at_edges["mult"], vdd)
    vctrl = data["v(vctrl)"]
    log(f"run (a): first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.2f} ps over {errors.size} cycles; "
        f"VCTRL {vctrl.min():.4f} to {vctrl.max():.4f} V over the run")
    worst = 100 * measure.worst_abs(errors[-10:]) / PERIOD
    if locked is None or locked > SETTLE_CYCLES - 10:
        # A limit cycle can pass through ten quiet cycles, so a loop that never reached narrow mode
        # gives no settled figure and its row fails for want of one.
        log(f"run (a): MULT did not rise before the last ten cycles, so the loop has not settled and "
            f"settled_error_pct is not given; the last ten cycles reach {worst:.2f} % of T")
        return None, errors
    after = time >= ref[locked]
    out = (at_edges["early"][locked:] > vdd / 2) | (at_edges["late"][locked:] > vdd / 2)
    log(f"run (a): MULT rose before REF edge {locked} ({ref[locked] * 1e9:.2f} ns) and stayed high "
        f"({data['v(mult)'][after].min():.3f} V at least); {int(out.sum())} out-of-window decisions after it; "
        f"VCTRL {vctrl[after].min():.4f} to {vctrl[after].max():.4f} V in narrow mode")
    return worst, errors


def saved(signals):
    """A .save of the vectors that are written out, so the run keeps no other node in memory."""
    if not signals:
        raise SystemExit("a run must save at least one vector")
    return ".save " + " ".join(signals)


def multiplier_rise(ref, mult, vdd):
    """The first REF edge from which MULT stays high to the end of the run, or None."""
    mult = np.asarray(mult, dtype=float)
    if mult.size != np.asarray(ref).size or mult.size == 0:
        raise measure.MeasureError("MULT must be sampled once at every REF edge")
    high = mult > vdd / 2
    if not high[-1]:
        return None
    low = np.nonzero(~high)[0]
    return int(low[-1] + 1) if low.size else 0


# RUN (B): TRANSISTORS, STARTED IN LOCK

TOP_PORTS = ("REFIN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 BAND4 BAND3 BAND2 BAND1 BAND0 NCODE4 NCODE3 NCODE2 NCODE1 NCODE0 "
             "RCODE4 RCODE3 RCODE2 RCODE1 RCODE0 "
             "MULT CALSEL PRESET EN START RSTN NSEL2 NSEL1 NSEL0 DIV1 DIV0 CMPEN CHOP EARLY LATE EARLY0 LATE0 "
             "LSIGN LMAG3 LMAG2 LMAG1 LMAG0 CMPOUT VCTRL VX VDD 0")
PORTS_OF_TOP = {port.lower() for port in TOP_PORTS.split()} | {"vdd", "fb"}
START_RELEASE = 0.2e-9
RESET_RELEASE = 1.5e-9
HOLD_RELEASE = 1.6e-9               # before the first REF edge's pulse window, in the idle run too
IDLE_REF = RESET_RELEASE + 1.5e-9    # a REF edge after the idle run's first FB edge gives refbuf's delay
# Held with VCTRL and VX at their operating point until HOLD_RELEASE. Under uic the devices' inner
# nodes start at zero, which kicks the pump's replica loop: without the hold its UP current is off
# for some 8 ns and overshoots, and the pump delivers up to 2.8 fC of excess charge a cycle.
# The bias's reference gates (xbias.y, xbias.a) and IBV are held too: the reference's long PMOS
# diode, kicked to 0.87 V at the start, took 2.5 ns to settle at ss, and the multiplier's bias
# IBV with it, which pulled VX 11 mV down when the hold was released.
HELD_NODES = ("iref", "xcp.tailbias", "xcp.upbias", "xcp.replica", "xcp.dummyp", "xcp.dummyn")
# These gate nodes carry no current, and a 10 ohm hold on their few femtofarads made trap alternate
# on them at every step, which held the step at 0.25 ps until the release at tt (idle run 7.4
# instead of 1.6 CPU-minutes). A 1 kohm hold sets them as well.
HELD_GATES = ("xbias.y", "xbias.a", "ibv")


def core_state(vctrl, vdd, folder, name="core_op"):
    """Node voltages of detector, pump, filter, multiplier and bias at rest with VCTRL preset.

    The whole top has no operating point that ngspice can find (the ring's band loads and the
    divider's flops defeat gmin and source stepping), so its runs start from this state with uic.
    The latches are held idle by .ic through the operating point of a short transient: a plain .op
    with .nodeset ran the latches' Newton steps to NaN at ff.
    """
    lines = loop_core(set(), vdd) + ["vfb FB 0 0", "vref REFIN 0 0", f"ven EN 0 {vdd}", f"vhold VCTRL 0 {vctrl:.6f}",
                                     ".ic" + idle_detector("", set(), vdd), TOLERANCES, ".tran 1p 2p"]
    _, data = spicerun.run_deck(netlist(set()) + "\n".join(lines), folder, name, ["all"])
    return operating_point(data, vctrl)


def operating_point(data, vctrl, least_nodes=50):
    """Node voltages at time 0 of a wrdata table of every vector; branch currents and device nodes are left out."""
    state = {node: float(values[0]) for node, values in data.items() if node != "time" and "#" not in node}
    if abs(state.get("vctrl", -1) - vctrl) > 1e-3 or len(state) < least_nodes:
        raise SystemExit(f"the core operating point is not usable: {len(state)} nodes, VCTRL {state.get('vctrl')}")
    return state


def top_deck(band, state, vdd, ref, stop, signals):
    """The analog top with sampler loads on its phases, codes held, the pump on, and REF as given."""
    controls = [codes("BAND", band, 5, vdd), codes("NCODE", NCODE, 5, vdd), codes("RCODE", NCODE, 5, vdd),
                codes("LMAG", 0, 4, vdd), "vlsign LSIGN 0 0", f"vmult MULT 0 {vdd}", "vcalsel CALSEL 0 0", "vpreset PRESET 0 0", f"ven EN 0 {vdd}",
                *release_sources(vdd), "vnsel2 NSEL2 0 0", f"vnsel1 NSEL1 0 {vdd}", "vnsel0 NSEL0 0 0",
                "vdiv1 DIV1 0 0", f"vdiv0 DIV0 0 {vdd}", "vcmpen CMPEN 0 0", "vchop CHOP 0 0"]
    lines = [f"vdd VDD 0 {vdd}", f"vload VDDL 0 {vdd}",
             f"vsrc src 0 {ref}", "rsrc src REFIN 50",
             "x1 " + TOP_PORTS + " enntau", *driven("\n".join(controls))]
    for phase in range(8):
        lines += sampler_load(phase)
    # VCTRL and VX are held until just before the first REF edge: under uic the devices' own inner
    # nodes start at zero and would pull both far from their preset in the first picoseconds
    lines += [f"vhold HOLD 0 {state['vctrl']:.6f}", f"vholdx HOLDX 0 {state['vx']:.6f}",
              f"vholdon HOLDON 0 pwl(0 1 {HOLD_RELEASE:.4e} 1 {HOLD_RELEASE + EDGE:.4e} 0)",
              "shold HOLD VCTRL HOLDON 0 benchswitch", "sholdx HOLDX VX HOLDON 0 benchswitch",
              *(line for index, node in enumerate(HELD_NODES + HELD_GATES)
                for line in (f"vhold{index} HOLD{index} 0 {state[node]:.6f}",
                             f"shold{index} HOLD{index} x1.{node} HOLDON 0 "
                             + ("benchgate" if node in HELD_GATES else "benchswitch"))),
              ".model benchswitch sw(vt=0.5 vh=0.1 ron=10 roff=1e15)",
              ".model benchgate sw(vt=0.5 vh=0.1 ron=1k roff=1e15)",
              f"cwvctrl VCTRL 0 {{cwire}}", f"cwvx VX 0 {{cwire}}"]
    lines += [".ic " + " ".join(f"v(x1.{node})={volts:.6g}" for node, volts in sorted(state.items())
                                if node not in PORTS_OF_TOP)
              + f" v(VCTRL)={state['vctrl']:.6f} v(VX)={state['vx']:.6f}",
              saved(signals), TOP_TOLERANCES, f".tran 2p {stop:.6e} 0 {TOP_MAX_STEP} uic"]
    return spicerun.header_text() + ring.netlist_text(spicerun.LEAF_CELLS) + spicerun.top_text() + "\n".join(lines)


def run_top(deck, folder, name, signals):
    """Run a deck with the transistor ring at TOP_MAX_STEP, then at each RETRY_STEPS step while the step collapses.

    At ff the kit's gate-current model can stall the step when the ring starts; the ring bench
    found 1.5 ps enough there, and 1 ps is the last resort.
    """
    return run_stepped(deck, folder, name, signals, (TOP_MAX_STEP, *RETRY_STEPS))


def run_stepped(deck, folder, name, signals, steps, label=None):
    """Run a deck at the first of steps as its largest step, and at each next one while the step collapses.

    Only the largest step of the deck's .tran line is rewritten.
    """
    lines = deck.split("\n")
    tran = max((index for index, line in enumerate(lines) if line.lower().startswith(".tran")), default=None)
    if tran is None or f" 0 {steps[0]}" not in lines[tran]:
        raise SystemExit(f"{name}: the deck has no .tran line with a largest step of {steps[0]}")
    for previous, step in zip((None, *steps), steps):
        if previous is not None:
            log(f"{label or name}: the step collapsed at {previous}, so it runs again at {step}")
            lines[tran] = lines[tran].replace(f" 0 {previous}", f" 0 {step}")
        try:
            return spicerun.run_deck("\n".join(lines), folder, name, signals)
        except spicerun.SimulationError as error:
            if "Timestep too small" not in str(error) or step == steps[-1]:
                raise


def driven(sources):
    """Control sources behind 1 kohm, as logic outputs drive them, starting at their own level.

    Ideal sources straight on the calibration block's inputs stall the step at REF edges. Under
    uic a control node without an initial condition would start at 0 V, so each starts at its
    source's level. That alone did not remove the pump's start-up kick (see HELD_NODES).
    """
    lines, start = [], []
    for line in sources.split("\n"):
        name, node, rest = line.split(" ", 2)
        lines += [f"{name} {node}_DRIVE {rest}", f"r{name[1:]} {node}_DRIVE {node} 1k"]
        level = start_level(rest.split(" ", 1)[1])
        start += [f"v({node}_DRIVE)={level:.6g}", f"v({node})={level:.6g}"]
    return lines + [".ic " + " ".join(start)]


def start_level(value):
    """A source's value at time 0: its DC value, or the first level of its PWL."""
    match = re.fullmatch(r"pwl\(\s*0\s+([-+0-9.eE]+)\b.*\)", value.strip(), re.IGNORECASE | re.DOTALL)
    try:
        return float(match[1]) if match else float(value)
    except ValueError:
        raise SystemExit(f"a control source must be a number or a PWL from time 0, not {value!r}") from None


def release_sources(vdd):
    return [f"vstart START 0 pwl(0 {vdd} {START_RELEASE:.4e} {vdd} {START_RELEASE + EDGE:.4e} 0)",
            f"vrstn RSTN 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {vdd})"]


def sampler_load(phase):
    return [f"nloadp{phase} LOAD{phase} PH{phase} VDDL VDDL pmos_rvt nfin=6 l=20n",
            f"nloadn{phase} LOAD{phase} PH{phase} 0 0 nmos_rvt nfin=6 l=20n",
            f"cwload{phase} LOAD{phase} 0 {{cwire}}", f"cwph{phase} PH{phase} 0 {{cwire}}"]


def idle_run(band, state, vdd, folder, name):
    """The whole top up to its first FB edge with REF low, then one REF edge: FB's first edge, refbuf's delay and the ring frequency.

    It releases the hold exactly as run (b) does, so the two are the same circuit in the same state
    until run (b)'s first REF edge.
    """
    stop = IDLE_REF + 0.2e-9
    signals = ["v(x1.FB)", "v(x1.REF)", "v(x1.P0)"]
    _, data = run_top(top_deck(band, state, vdd, ref_source([IDLE_REF], vdd), stop, signals), folder, name, signals)
    time = data["time"]
    fb = measure.edges(time, data["v(x1.fb)"], vdd / 2)
    # FB can glitch while the supplies settle at the start, before the divider leaves reset
    fb = fb[(fb > RESET_RELEASE) & (fb < IDLE_REF)]
    ref = measure.edges(time, data["v(x1.ref)"], vdd / 2)
    if fb.size == 0 or ref.size != 1:
        raise SystemExit(f"{name}: {fb.size} FB edges before {IDLE_REF * 1e9:.2f} ns and {ref.size} REF edges")
    p0 = measure.edges(time, data["v(x1.p0)"], vdd / 2)
    p0 = p0[(p0 > START_RELEASE + 0.6e-9) & (p0 <= fb[0])]
    if p0.size < 3:
        raise SystemExit(f"{name}: the ring gave {p0.size} edges before the first FB edge")
    ring_hz = (p0.size - 1) / (p0[-1] - p0[0])
    delay = ref[0] - IDLE_REF
    log(f"{name}: VCTRL {state['vctrl']:.5f} V, ring {ring_hz / 1e9:.5f} GHz ({1e6 * (ring_hz / TARGET_HZ - 1):+.0f} ppm) "
        f"from {p0.size - 1} periods, first FB edge {fb[0] * 1e9:.4f} ns, refbuf delay {delay * 1e12:.2f} ps")
    return fb[0], delay, ring_hz


def lock_run(band, state, fb0, delay, vdd, folder, name="lock"):
    """Run (b): FB - REF starts at LOCK_START, and REF moves LOCK_MOVE later after LOCK_BEFORE cycles."""
    ref = lock_edges(fb0 - LOCK_START - delay)
    if ref[0] - CHARGE_LEAD < HOLD_RELEASE + EDGE:
        raise SystemExit(f"{name}: the first pulse window opens before the hold is released")
    stop = ref[-1] + LOCK_TAIL
    signals = ["v(x1.REF)", "v(x1.FB)", "v(x1.P0)", "v(VCTRL)", "v(VX)", "i(vdd)"]
    _, data = run_top(top_deck(band, state, vdd, ref_source(ref, vdd), stop, signals), folder, name, signals)
    time = data["time"]
    judged = measure.edges(time, data["v(x1.ref)"], vdd / 2)
    if judged.size != ref.size:
        raise SystemExit(f"{name}: {judged.size} reference edges, {ref.size} placed")
    cycles = judged[:-1]
    errors = measure.nearest_errors(cycles, measure.edges(time, data["v(x1.fb)"], vdd / 2))
    counts = measure.counts_between(judged, measure.edges(time, data["v(x1.p0)"], vdd / 2))
    # the cycle that REF's move stretches holds 16.2 ring periods, so it is not counted
    counted = np.delete(counts, LOCK_BEFORE - 1)
    # each cycle holds one pump pulse; the pulse charge leaves out the steady current of the cycle
    # (the multiplier's leak and settling)
    filter_args = (time, data["v(vctrl)"], data["v(vx)"],
                   1.28e-12 * spicerun.corner_param("cscale"), 2.5e3 * spicerun.corner_param("rscale"))
    whole = measure.filter_charge(*filter_args, np.append(cycles - CHARGE_LEAD, cycles[-1] + PERIOD - CHARGE_LEAD))
    charge = measure.pulse_charges(*filter_args, cycles, CHARGE_LEAD, PULSE_SPAN, PERIOD)
    supply = measure.supply_power(time, data["i(vdd)"], vdd, judged[0], judged[-1])
    wrong = measure.wrong_sign(errors, charge, LEAST_ERROR)
    for cycle, (error, count, pumped, total) in enumerate(zip(errors, counts, charge, whole)):
        log(f"{name} cycle {cycle}: FB-REF {error * 1e12:+.2f} ps, {count} ring periods, "
            f"pump pulse charge {pumped * 1e15:+.3f} fC, whole cycle {total * 1e15:+.3f} fC")
    late, early = judged_cycles(errors, LEAST_ERROR)
    log(f"{name}: first judged error {errors[0] * 1e12:+.2f} ps (placed at {LOCK_START * 1e12:+.1f} ps); "
        f"{late} judged cycles with FB late, {early} with FB early; {wrong} of the wrong sign; "
        f"supply {supply * 1e3:.4f} mW between the first and last judged edges")
    np.savetxt(folder / f"{name}_errors.txt", np.column_stack([cycles, errors, charge]),
               header="ref_edge_s fb_minus_ref_s pulse_charge_c")
    return {"count_error": int(np.max(np.abs(counted - DIVIDE))), "wrong_sign_cycles": wrong, "power_mw": supply * 1e3,
            "errors": errors, "late": late, "early": early}


def judged_cycles(errors, least_error):
    """How many cycles are judged for sign with FB late (positive error) and with FB early."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("no finite errors to judge")
    return int(np.sum(errors > least_error)), int(np.sum(errors < -least_error))


def lock(band, table, vlock, vdd, folder):
    """Idle runs that trim VCTRL to the target frequency, then run (b) from the last one's state."""
    gain = slope(table, vlock)
    vctrl = vlock
    for attempt in range(TRIM_RUNS):
        state = core_state(vctrl, vdd, folder, f"core_op{attempt}")
        fb0, delay, ring_hz = idle_run(band, state, vdd, folder, f"idle{attempt}")
        if abs(ring_hz / TARGET_HZ - 1) * 1e6 <= TRIM_PPM or attempt == TRIM_RUNS - 1:
            break
        vctrl += (TARGET_HZ - ring_hz) / gain
    result = lock_run(band, state, fb0, delay, vdd, folder)
    if min(result["late"], result["early"]) < 4:
        raise SystemExit(f"lock: {result['late']} late and {result['early']} early cycles were judged, 4 of each are needed")
    return result


# THE MODEL ON THE SAME STARTS AND STEPS

def block_params():
    """The model's parameters but the bands, from the blocks bench's transistor runs of pump, multiplier, filter and window."""
    import blocks
    return blocks.timed("block runs for the model", lambda: blocks.core_params(blocks.small_blocks()))


def model_params(band, table, base):
    """base with this corner's ring table as the only band."""
    import blocks
    params = blocks.with_bands(base, {band: sorted(table)})
    params.sources = {"bands": "ring bench at this corner", **base.sources}
    return params.check()


def model_settle(params, band):
    from model.timedomain import phase_step_response
    return np.array(phase_step_response(params, band, SETTLE_START_ERROR, SETTLE_CYCLES, ncode=NCODE, lock_rule=True))


def model_lock(params, band):
    """Run (b) in the model: the same start, and one period stretched by LOCK_MOVE after LOCK_BEFORE cycles."""
    import dataclasses
    from model.timedomain import Controls, Plant
    plant = Plant(params, phase_error=LOCK_START, vctrl=params.lock_vctrl(band, TARGET_HZ))
    controls = Controls(band=band, pump_on=True, preset=False, mult=True, ncode=NCODE)
    stretched = dataclasses.replace(params, period=PERIOD + LOCK_MOVE)
    errors = []
    for cycle in range(LOCK_BEFORE + LOCK_AFTER):
        plant.params = stretched if cycle == LOCK_BEFORE - 1 else params
        errors.append(plant.step(controls).phase_error)
    return np.array(errors)


def model_error(model, measured, step):
    """Worst |model - measured| over paired REF edges, in % of the step."""
    model, measured = np.asarray(model, dtype=float), np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.size == 0 or not step:
        raise measure.MeasureError("the model and the measured errors must pair up, with a step that is not zero")
    return 100 * measure.worst_abs(model - measured) / abs(step)


def log_loop_numbers(kv):
    """The loop sizes of the plan and the figures they give with this corner's Kv (model/loop.py)."""
    sys.path.insert(0, str(spicerun.ROOT))
    from sizing.loop import figures, sizes
    size = sizes(kv)
    log("loop sizes: Ip {:.1f} uA ({:.2f} uA a cell), R1 {:.2f} kohm, C1 {:.0f} pF, Ca {:.2f} pF, C2 {:.3f} pF".format(
        size["ip"] * 1e6, size["unit"] * 1e6, size["r1"] / 1e3, size["c1"] * 1e12, size["ca"] * 1e12, size["c2"] * 1e12))
    log("loop figures at this Kv (model, nominal passives): " + ", ".join(f"{name} {value:.3g}" for name, value in figures(size, kv).items()))


def cpu_minutes():
    own = os.times()
    return (own.user + own.system + own.children_user + own.children_system) / 60


def main():
    global TOP_MAX_STEP
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run behavioural (all: every block but lockwin)")
    parser.add_argument("--step", default=TOP_MAX_STEP, help="largest step of the runs with the transistor ring (1p to compare)")
    args = parser.parse_args()
    TOP_MAX_STEP = args.step
    behavioural = set(BLOCKS + ["ring"]) - ALWAYS_TRANSISTOR if args.behavioural == "all" else set(filter(None, args.behavioural.split(",")))
    if behavioural & ALWAYS_TRANSISTOR:
        raise SystemExit("the lock window stays on transistors: the bench's lock detector reads its EARLY and LATE")
    folder = spicerun.work_folder("loop")
    vdd = spicerun.corner_param("vdd")
    band, table = ring_table(behavioural, folder)
    vlock = lock_voltage(table)
    kv = slope(table, vlock)
    log(f"lock point: band {band}, VCTRL {vlock:.4f} V, Kv {kv / 1e9:.3f} GHz/V")
    log_loop_numbers(kv)
    log("run (a): ring and dividers behavioural, fitted to the ring at this corner; "
        + ("blocks behavioural: " + ", ".join(sorted(behavioural - {'ring'})) if behavioural - {"ring"} else "every other block on transistors"))
    log(f"CPU: {cpu_minutes():.1f} minutes (user and system, with the ngspice runs) up to runs (a) and (b)")
    with ThreadPoolExecutor(2) as pool:
        settled = pool.submit(settle, table, vlock, behavioural, folder, vdd)
        locked = pool.submit(lock, band, table, vlock, vdd, folder) if not behavioural else None
        base = block_params()
        settled_pct, settle_errors = settled.result()
        if settled_pct is not None:
            print(f"settled_error_pct = {settled_pct:.4f}")
        params = model_params(band, table, base)
        log("model: " + ", ".join(f"{name} from the {where}" for name, where in params.sources.items()))
        worst = model_error(model_settle(params, band), settle_errors, SETTLE_START_ERROR)
        log(f"model against run (a): {worst:.2f} % of its {SETTLE_START_ERROR * 1e12:.0f} ps step")
        if locked:
            result = locked.result()
            for name in ("count_error", "wrong_sign_cycles", "power_mw"):
                print(f"{name} = {result[name]:.4g}")
            lock_worst = model_error(model_lock(params, band), result["errors"], LOCK_MOVE)
            log(f"model against run (b): {lock_worst:.2f} % of its {LOCK_MOVE * 1e12:.0f} ps step")
            worst = max(worst, lock_worst)
        print(f"model_error_pct = {worst:.3g}")
    log(f"CPU: {cpu_minutes():.1f} minutes (user and system, with the ngspice runs) for the whole bench at {spicerun.corner_name()}")


if __name__ == "__main__":
    main()
