"""Closed-loop bench: a settling run and ten reference cycles on transistors, at one corner."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 4e-9
DIVIDE = 16
TARGET_HZ = DIVIDE / PERIOD
EDGE = 20e-12
SETTLE_START_ERROR = 0.25 * PERIOD   # FB lags REF at the start of run (a)
SETTLE_CYCLES = 56
LOCK_OFFSETS = (10e-12, -10e-12)     # FB minus REF at the start of runs (b)
LOCK_CYCLES = 10
MAX_STEP = "5p"                      # run (a); the pfd fails to converge at 10 ps and above
TOP_MAX_STEP = "2p"                  # runs (b); the bias fails to converge at 3 ps when the ring starts
# Cycles within 5 ps are not judged for sign: there the pump's leak over a period (about 0.2 fC
# at ss) and the detector's static offset (about 1 ps) can outweigh the error's own charge.
LEAST_ERROR = 5e-12
CHARGE_LEAD = 0.25e-9
# The pulse window runs to here after the REF edge: an FB lag of 250 ps plus the detector's reset.
PULSE_SPAN = 0.5e-9
BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural.sp"
NCODE = 12
N_OF_CODE = 14 + NCODE / 2
# Trap rings at the sharp edges of the behavioural blocks and stops with a tiny step, and run (a)
# holds no transistor oscillator for gear to damp.
SETTLE_METHOD = ".options method=gear"
# The default charge tolerance is above every node charge here, which hides edges from the step
# control and ends in 'timestep too small'. rshunt gives the pump's parked amplifier nodes a path.
TOLERANCES = ".options abstol=1e-13 chgtol=1e-18 rshunt=1e12"
# The runs with the transistor ring take 2.3 times fewer points with these, for a ring frequency
# 100 ppm lower than at reltol=1e-3 and chgtol=1e-18.
TOP_TOLERANCES = ".options klu abstol=1e-13 reltol=3e-3 chgtol=1e-16 rshunt=1e12"
# The detector latches and the lock window's hold loop start idle, or the operating point may leave
# UP or DN asserted and the detector pairs each REF edge with the wrong FB edge.
IDLE_NODES = {"pfd": ("xpfd.xup.x", "xpfd.upy", "xpfd.xdn.x", "xpfd.dny"), "lockwin": ("xlockwin.anyb",)}
BLOCKS = ["refbuf", "pfd", "lockwin", "cp", "lpf", "vcm", "bias"]
# supplies of the free runs: bias, ring, the eight phase buffers, div2 with divn
OSCILLATOR_SUPPLIES = ("VDDBIAS", "VDDRING", "VDDPHBUF", "VDDDIV")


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


def codes(prefix, value, width, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in range(width))


# RING FIT

def ring_table(behavioural, folder):
    """Band, lock voltage and the (VCTRL, f) table of the ring at this corner."""
    if "ring" in behavioural:
        table = [(0.15, 3.4e9), (0.35, 4.0e9), (0.55, 4.6e9)]
        log("ring: behavioural nominal table, Kv 3 GHz/V, band 0")
        return 0, table
    import ring
    band = band_search(ring, folder / "bands")
    curve = ring.tuning_curve([band], [0.15, 0.25, 0.3, 0.35, 0.4, 0.45, 0.55], folder / "tuning")[band]
    log(f"ring: band {band}, tuning " + ", ".join(f"{v:.2f} V {f / 1e9:.4f} GHz" for v, f in curve))
    return band, curve


def band_search(ring, folder):
    """Binary search of the band whose frequency at VMID is nearest the target; a higher code is slower."""
    low, high, seen = 0, ring.BANDS - 1, {}

    def frequency(band):
        if band not in seen:
            seen[band] = ring.tuning_curve([band], [ring.VCTRL_MID], folder)[band][0][1]
            log(f"band search: band {band} runs at {seen[band] / 1e9:.4f} GHz at {ring.VCTRL_MID} V")
        return seen[band]

    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) > TARGET_HZ:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda band: abs(frequency(band) - TARGET_HZ))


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
    text = spicerun.header_text() + spicerun.netlist_text(transistor)
    return text + f'.include "{BEHAVIOURAL}"\n'


def instance(block, behavioural, nodes):
    return f"x{block} {nodes} {block}_beh" if block in behavioural else f"x{block} {nodes} {block}"


def loop_core(behavioural, vdd):
    """Detector, pump, filter, multiplier and bias, wired as in the analog top."""
    lines = [
        f"vdd VDD 0 {vdd}",
        instance("refbuf", behavioural, "REFIN REF VDD 0"),
        instance("pfd", behavioural, "REF FB UP UPB DN DNB VDD 0"),
        instance("cp", behavioural, "UP UPB DN DNB IREF 0 VDD 0 EN VCTRL VDD 0"),
        instance("lpf", behavioural, "VCTRL VX VMID 0 0 VDD 0"),
        instance("vcm", behavioural, "VX NCODE4 NCODE3 NCODE2 NCODE1 NCODE0 VDD 0 IBV VDD 0")
        + (f" n={N_OF_CODE} mult=1" if "vcm" in behavioural else ""),
        instance("bias", behavioural, "VCTRL IREF IBV IRING VMID VDD 0"),
        codes("NCODE", NCODE, 5, vdd),
    ]
    if "lockwin" not in behavioural:
        lines.append("xlockwin UP DN EARLY LATE VDD 0 lockwin")
    lines += [f"cw{net} {net} 0 {{cwire}}" for net in ("REF", "FB", "UP", "UPB", "DN", "DNB", "IREF", "VCTRL", "VX", "VMID", "IBV", "IRING")]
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
    first_ref = 2 * PERIOD / 4
    phase = 1 - (first_ref + SETTLE_START_ERROR) * TARGET_HZ / DIVIDE
    edges = first_ref + PERIOD * np.arange(SETTLE_CYCLES)
    stop = edges[-1] + PERIOD / 2
    deck = netlist(behavioural) + "\n".join(loop_core(behavioural, vdd) + behavioural_ring(table, vlock, phase) + [
        f"vsrc src 0 {ref_source(edges, vdd)}", "rsrc src REFIN 50",
        f"ven EN 0 {vdd}",
        f".ic v(VCTRL)={vlock:.5f} v(VX)={vlock:.5f} v(DEV)=0" + idle_detector("", behavioural, vdd),
        SETTLE_METHOD, TOLERANCES, f".tran 5p {stop:.6e} 0 {MAX_STEP}"])
    _, data = spicerun.run_deck(deck, folder, "settle", ["v(REF)", "v(FB)", "v(VCTRL)", "v(VX)"])
    ref = measure.edges(data["time"], data["v(ref)"], vdd / 2)
    if ref.size != SETTLE_CYCLES:
        raise SystemExit(f"run (a) saw {ref.size} of {SETTLE_CYCLES} reference edges")
    errors = measure.nearest_errors(ref, measure.edges(data["time"], data["v(fb)"], vdd / 2))
    np.savetxt(folder / "settle_errors.txt", np.column_stack([ref, errors]), header="ref_edge_s fb_minus_ref_s")
    log(f"run (a): first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.2f} ps over {errors.size} cycles")
    return 100 * measure.worst_abs(errors[-10:]) / PERIOD


# RUNS (B): TEN CYCLES ON TRANSISTORS, STARTED IN LOCK

TOP_PORTS = ("REFIN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 BAND4 BAND3 BAND2 BAND1 BAND0 NCODE4 NCODE3 NCODE2 NCODE1 NCODE0 "
             "MULT CALSEL PRESET EN START RSTN NSEL2 NSEL1 NSEL0 DIV1 DIV0 CMPCLK CHOP EARLY LATE CMPOUT VCTRL VX VDD 0")
BIAS_NETS = ("iref", "ibv", "iring", "vmid")
PORTS_OF_TOP = {port.lower() for port in TOP_PORTS.split()} | {"vdd", "fb"}
START_RELEASE = 0.2e-9
RESET_RELEASE = 1.5e-9
HOLD_RELEASE = RESET_RELEASE + 0.4e-9       # the first FB edge comes 0.55 ns or more after reset
# Held with VCTRL and VX at their operating point until HOLD_RELEASE. Under uic the devices' inner
# nodes start at zero, which kicks the pump's replica loop: without the hold its UP current is off
# for some 8 ns and overshoots, and the pump delivers up to 2.8 fC of excess charge a cycle.
HELD_NODES = ("iref", "xcp.tailbias", "xcp.upbias", "xcp.replica", "xcp.dummyp", "xcp.dummyn")


def core_state(vctrl, vdd, folder):
    """Node voltages of detector, pump, filter, multiplier and bias at rest with VCTRL preset.

    The whole top has no operating point that ngspice can find (the ring's band loads and the
    divider's flops defeat gmin and source stepping), so its runs start from this state with uic.
    """
    # .op ignores .ic, so a source holds VCTRL and .nodeset steers the latches idle
    lines = loop_core(set(), vdd) + ["vfb FB 0 0", "vref REFIN 0 0", f"ven EN 0 {vdd}", f"vhold VCTRL 0 {vctrl:.6f}",
                                     ".nodeset" + idle_detector("", set(), vdd), TOLERANCES, ".op"]
    log_text, _ = spicerun.run_deck(netlist(set()) + "\n".join(lines), folder, "core_op", commands=["print all"])
    state = {}
    for line in log_text.splitlines():
        match = re.match(r"^([\w.]+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            state[match[1].lower()] = float(match[2])
    if abs(state.get("vctrl", -1) - vctrl) > 1e-3 or len(state) < 50:
        raise SystemExit(f"the core operating point is not usable: {len(state)} nodes, VCTRL {state.get('vctrl')}")
    return state


def top_deck(band, state, vdd, ref, stop, hold_release=HOLD_RELEASE):
    """The analog top with sampler loads on its phases, codes held, the pump on, and REF as given."""
    controls = [codes("BAND", band, 5, vdd), codes("NCODE", NCODE, 5, vdd),
                f"vmult MULT 0 {vdd}", "vcalsel CALSEL 0 0", "vpreset PRESET 0 0", f"ven EN 0 {vdd}",
                *release_sources(vdd), "vnsel2 NSEL2 0 0", f"vnsel1 NSEL1 0 {vdd}", "vnsel0 NSEL0 0 0",
                "vdiv1 DIV1 0 0", f"vdiv0 DIV0 0 {vdd}", "vcmpclk CMPCLK 0 0", "vchop CHOP 0 0"]
    lines = [f"vdd VDD 0 {vdd}", f"vload VDDL 0 {vdd}",
             f"vsrc src 0 {ref}", "rsrc src REFIN 50",
             "x1 " + TOP_PORTS + " enntau", *driven("\n".join(controls))]
    for phase in range(8):
        lines += sampler_load(phase)
    # VCTRL and VX are held until just before the first FB edge: under uic the devices' own inner
    # nodes start at zero and would pull both far from their preset in the first picoseconds
    lines += [f"vhold HOLD 0 {state['vctrl']:.6f}", f"vholdx HOLDX 0 {state['vx']:.6f}",
              f"vholdon HOLDON 0 pwl(0 1 {hold_release:.4e} 1 {hold_release + EDGE:.4e} 0)",
              "shold HOLD VCTRL HOLDON 0 benchswitch", "sholdx HOLDX VX HOLDON 0 benchswitch",
              *(line for index, node in enumerate(HELD_NODES)
                for line in (f"vhold{index} HOLD{index} 0 {state[node]:.6f}",
                             f"shold{index} HOLD{index} x1.{node} HOLDON 0 benchswitch")),
              ".model benchswitch sw(vt=0.5 vh=0.1 ron=10 roff=1e15)",
              f"cwvctrl VCTRL 0 {{cwire}}", f"cwvx VX 0 {{cwire}}"]
    lines += [".ic " + " ".join(f"v(x1.{node})={volts:.6g}" for node, volts in sorted(state.items())
                                if node not in PORTS_OF_TOP)
              + f" v(VCTRL)={state['vctrl']:.6f} v(VX)={state['vx']:.6f}",
              TOP_TOLERANCES, f".tran 2p {stop:.6e} 0 {TOP_MAX_STEP} uic"]
    return spicerun.header_text() + spicerun.netlist_text() + spicerun.top_text() + "\n".join(lines)


def run_top(deck, folder, name, signals):
    """Run a deck with the transistor ring at a 2 ps step, and again at 1 ps if the step collapses.

    At ff the kit's gate-current model can stall the step when the ring starts; the same deck
    runs at 1 ps.
    """
    try:
        return spicerun.run_deck(deck, folder, name, signals)
    except spicerun.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        log(f"{name}: the step collapsed at {TOP_MAX_STEP}, so it runs again at 1 ps")
        return spicerun.run_deck(deck.replace(f"0 {TOP_MAX_STEP} uic", "0 1p uic"), folder, name, signals)


def oscillator_deck(band, vctrl, vdd, stop, state):
    """Bias, ring, phase buffers with their loads and the dividers, wired as in the top, VCTRL held.

    The bias starts from its operating point: from zero its amplifier stalls the step at ff.
    """
    bias = {node: volts for node, volts in state.items() if node.startswith("xbias.") or node in BIAS_NETS}
    # each group of blocks has its own supply source, all at vdd, for the power by block
    lines = [*(f"v{net.lower()} {net} 0 {vdd}" for net in OSCILLATOR_SUPPLIES), f"vload VDDL 0 {vdd}",
             f"vhold VCTRL 0 {vctrl:.6f}",
             ".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in sorted(bias.items())),
             "xbias VCTRL IREF IBV IRING VMID VDDBIAS 0 bias",
             "xring IRING BAND4 BAND3 BAND2 BAND1 BAND0 START P0 P1 P2 P3 P4 P5 P6 P7 VDDRING 0 ring",
             "xdiv2 P0 HALF HALFB VDDDIV 0 div2", "xdivn HALF DIV1 DIV0 RSTN FB VDDDIV 0 divn",
             *driven("\n".join([codes("BAND", band, 5, vdd), "vdiv1 DIV1 0 0", f"vdiv0 DIV0 0 {vdd}", *release_sources(vdd)]))]
    lines += [f"cw{net} {net} 0 {{cwire}}" for net in ("IREF", "IBV", "IRING", "VMID", "HALF", "HALFB", "FB")]
    for phase in range(8):
        lines += [f"xphbuf{phase} P{phase} PH{phase} VDDPHBUF 0 phbuf", f"cwp{phase} P{phase} 0 {{cwire}}"] + sampler_load(phase)
    lines += [TOP_TOLERANCES, f".tran 2p {stop:.6e} 0 {TOP_MAX_STEP} uic"]
    return spicerun.header_text() + spicerun.netlist_text(["bias", "ring", "phbuf", "div2", "divn"]) + "\n".join(lines)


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


def free_run(band, vctrl, vdd, folder, name):
    """The oscillator path alone with VCTRL held: FB edges, the ring frequency and the core state.

    Its FB edges are not those of the whole top, whose bias lines carry more loads; idle_run gives
    those.
    """
    stop = RESET_RELEASE + 2.2 * PERIOD
    state = core_state(vctrl, vdd, folder)
    supplies = [f"i(v{net.lower()})" for net in OSCILLATOR_SUPPLIES]
    _, data = run_top(oscillator_deck(band, vctrl, vdd, stop, state), folder, name, ["v(FB)", "v(P0)", *supplies])
    # FB can glitch while the supplies settle at the start, before the divider leaves reset
    fb = measure.edges(data["time"], data["v(fb)"], vdd / 2)
    fb = fb[fb > RESET_RELEASE]
    ring_hz = measure.frequency(data["time"], data["v(p0)"], vdd / 2, start=RESET_RELEASE)
    if fb.size < 2:
        raise SystemExit(f"{name}: the divider gave {fb.size} FB edges in {stop * 1e9:.1f} ns")
    log(f"{name}: VCTRL {vctrl:.5f} V, ring {ring_hz / 1e9:.5f} GHz, FB edges at "
        + ", ".join(f"{edge * 1e9:.4f}" for edge in fb) + " ns")
    power = {net: measure.supply_power(data["time"], data[supply], vdd, fb[0], fb[-1])
             for net, supply in zip(OSCILLATOR_SUPPLIES, supplies)}
    log(f"{name}: power between FB edges, " + ", ".join(f"{net} {watts * 1e3:.4f} mW" for net, watts in power.items())
        + f", oscillator path {sum(power.values()) * 1e3:.4f} mW")
    return fb, ring_hz, state, sum(power.values())


def idle_run(band, state, vdd, stop, folder):
    """FB edges of the whole top from the lock runs' start, with REF low and VCTRL and VX held.

    These are the lock runs' FB edges until the pump first acts. The pump stays enabled so that
    the bias lines are loaded as in the lock runs; its DN current goes into the hold.
    """
    deck = top_deck(band, state, vdd, "0", stop, hold_release=stop + PERIOD)
    _, data = run_top(deck, folder, "idle", ["v(x1.FB)"])
    fb = measure.edges(data["time"], data["v(x1.fb)"], vdd / 2)
    fb = fb[fb > RESET_RELEASE]
    if fb.size < 2:
        raise SystemExit(f"idle: the divider gave {fb.size} FB edges in {stop * 1e9:.1f} ns")
    log("idle: whole top, REF low, VCTRL and VX held, FB edges at " + ", ".join(f"{edge * 1e9:.4f}" for edge in fb) + " ns")
    return fb


def lock_run(band, state, fb, offset, vdd, folder, name):
    # The first REF edge comes a period before the first judged one, which is placed at the offset
    # from the idle run's second FB edge. At tt the judged cycles still start about 15 ps early,
    # which the pump's first correction alone does not explain (pending: lock_start_offset). The
    # first cycle is not judged: the multiplier is still settling from the released hold.
    ref = fb[1] - offset + PERIOD * (np.arange(LOCK_CYCLES + 2) - 1)
    stop = ref[-1] + PERIOD / 4
    deck = top_deck(band, state, vdd, ref_source(ref, vdd), stop)
    _, data = run_top(deck, folder, name, ["v(x1.REF)", "v(x1.FB)", "v(x1.P0)", "v(VCTRL)", "v(VX)", "i(vdd)"])
    time = data["time"]
    ref_edges = measure.edges(time, data["v(x1.ref)"], vdd / 2)
    judged = ref_edges[ref_edges > ref[0] + PERIOD / 2][:LOCK_CYCLES + 1]
    if judged.size < LOCK_CYCLES + 1:
        raise SystemExit(f"{name}: {judged.size} reference edges after EN, {LOCK_CYCLES + 1} needed")
    cycles = judged[:LOCK_CYCLES]
    errors = measure.nearest_errors(cycles, measure.edges(time, data["v(x1.fb)"], vdd / 2))
    counts = measure.counts_between(judged, measure.edges(time, data["v(x1.p0)"], vdd / 2))
    # each cycle opens after the hold on VCTRL and VX is released and holds one pump pulse; the
    # pulse charge leaves out the steady current of the cycle (the multiplier's leak and settling)
    filter_args = (time, data["v(vctrl)"], data["v(vx)"],
                   1.28e-12 * spicerun.corner_param("cscale"), 2.5e3 * spicerun.corner_param("rscale"))
    whole = measure.filter_charge(*filter_args, np.append(cycles - CHARGE_LEAD, cycles[-1] + PERIOD - CHARGE_LEAD))
    charge = measure.pulse_charges(*filter_args, cycles, CHARGE_LEAD, PULSE_SPAN, PERIOD)
    supply = measure.supply_power(time, data["i(vdd)"], vdd, judged[0], judged[-1])
    wrong = measure.wrong_sign(errors, charge, LEAST_ERROR)
    for cycle, (error, count, pumped, total) in enumerate(zip(errors, counts, charge, whole)):
        log(f"{name} cycle {cycle}: FB-REF {error * 1e12:+.2f} ps, {count} ring periods, "
            f"pump pulse charge {pumped * 1e15:+.3f} fC, whole cycle {total * 1e15:+.3f} fC")
    return {"count_error": int(np.max(np.abs(counts - DIVIDE))), "wrong_sign_cycles": wrong, "power_mw": supply * 1e3}


def lock(band, table, vlock, vdd, folder):
    gain = slope(table, vlock)
    _, ring_hz, _, _ = free_run(band, vlock, vdd, folder, "free0")
    vctrl = vlock + (TARGET_HZ - ring_hz) / gain
    # the lock runs start from the core state that this second free run solved at the same VCTRL
    fb, ring_hz, state, oscillator_w = free_run(band, vctrl, vdd, folder, "free1")
    log(f"runs (b): ring at {ring_hz / 1e9:.5f} GHz in free1, {1e6 * (ring_hz / TARGET_HZ - 1):+.0f} ppm")
    fb = idle_run(band, state, vdd, fb[1] + 0.3e-9, folder)
    with ThreadPoolExecutor(len(LOCK_OFFSETS)) as pool:
        jobs = [pool.submit(lock_run, band, state, fb, offset, vdd, folder, f"lock{offset * 1e12:+.0f}ps")
                for offset in LOCK_OFFSETS]
        results = [job.result() for job in jobs]
    for offset, result in zip(LOCK_OFFSETS, results):
        log(f"lock{offset * 1e12:+.0f}ps: supply {result['power_mw']:.4f} mW, of which the rest of the top "
            f"(refbuf, pfd, lockwin, cp, lpf, vcm, calramp, sacomp) {result['power_mw'] - oscillator_w * 1e3:.4f} mW "
            "beside the oscillator path of free1")
    return {"count_error": max(r["count_error"] for r in results),
            "wrong_sign_cycles": sum(r["wrong_sign_cycles"] for r in results),
            "power_mw": max(r["power_mw"] for r in results)}


def log_loop_numbers(kv):
    """The loop sizes of the plan and the figures they give with this corner's Kv (model/loop.py)."""
    sys.path.insert(0, str(spicerun.ROOT))
    from sizing.loop import figures, sizes
    size = sizes(kv)
    log("loop sizes: Ip {:.1f} uA ({:.2f} uA a cell), R1 {:.2f} kohm, C1 {:.0f} pF, Ca {:.2f} pF, C2 {:.3f} pF".format(
        size["ip"] * 1e6, size["unit"] * 1e6, size["r1"] / 1e3, size["c1"] * 1e12, size["ca"] * 1e12, size["c2"] * 1e12))
    log("loop figures at this Kv (model, nominal passives): " + ", ".join(f"{name} {value:.3g}" for name, value in figures(size, kv).items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run behavioural (all: every block)")
    args = parser.parse_args()
    behavioural = set(BLOCKS + ["ring"]) if args.behavioural == "all" else set(filter(None, args.behavioural.split(",")))
    folder = spicerun.work_folder("loop")
    vdd = spicerun.corner_param("vdd")
    band, table = ring_table(behavioural, folder)
    vlock = lock_voltage(table)
    kv = slope(table, vlock)
    log(f"lock point: band {band}, VCTRL {vlock:.4f} V, Kv {kv / 1e9:.3f} GHz/V")
    log_loop_numbers(kv)
    log("run (a): ring and dividers behavioural, fitted to the ring at this corner; "
        + ("blocks behavioural: " + ", ".join(sorted(behavioural - {'ring'})) if behavioural - {"ring"} else "every other block on transistors"))
    with ThreadPoolExecutor(2) as pool:
        settled = pool.submit(settle, table, vlock, behavioural, folder, vdd)
        locked = pool.submit(lock, band, table, vlock, vdd, folder) if not behavioural else None
        print(f"settled_error_pct = {settled.result():.4f}")
        if locked:
            for name, value in locked.result().items():
                print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
