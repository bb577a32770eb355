#!/usr/bin/env python3
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import ring
import spicerun

SEEDS = list(range(1, 21))
SIGMA = 0.010  # one-sigma delvtrand of every transistor instance, V
CELLS = ["bias", "ring", "phbuf", "div2", "div2load"]
TARGET_HZ = 4e9
TOLERANCE = 0.01  # every seed runs within 1 % of the target
SETTLE_PERIODS = 1.0  # after START_SETTLE, before the measured periods
MEASURED_PERIODS = 2.2  # a whole round from PH0 to PH0 lies inside
PROCESSES = 2
ATTEMPTS = 3  # runs a seed may take to land within TOLERANCE
STEP = "1p" if "--fine" in sys.argv[1:] else ring.MAX_STEP


class NetlistError(ValueError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# SEEDED NETLIST

def netlist_source():
    """Text of the leaf blocks, with any .include in it read in."""
    told = os.environ.get("SIGNOFF_NETLIST")
    paths = [Path(told)] if told else [spicerun.ROOT / "spice" / f"{cell}.sp" for cell in CELLS]
    text = []
    for path in paths:
        if not path.exists():
            raise NetlistError(f"{path} does not exist")
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".include":
                included = Path(words[1].strip("'\""))
                text.append(netlist_source_file(included if included.is_absolute() else path.parent / included))
            else:
                text.append(line)
    return "\n".join(text) + "\n"


def netlist_source_file(path):
    if not path.exists():
        raise NetlistError(f"{path} does not exist")
    return path.read_text()


def subcircuits(text):
    """{name: (ports, lines)} of every .subckt, continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current[0]} is not closed before {words[1]}")
            current = (words[1].lower(), [word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no open subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} is never closed")
    return found


def flatten(library, cell, prefix="", mapping=None, path=()):
    """Element lines of one cell with every level below expanded: [(element, nodes, rest)]."""
    if cell not in library:
        raise NetlistError(f"no subcircuit {cell}")
    if cell in path:
        raise NetlistError(f"subcircuit {cell} contains itself")
    ports, body = library[cell]
    mapping = mapping if mapping is not None else {port: port for port in ports}

    def net(node):
        return mapping.get(node, node if node == "0" else f"{prefix}{node}")

    out = []
    for words in body:
        element = words[0]
        kind = element[0].upper()
        if kind == "X":
            child = words[-1].lower()
            if child not in library:
                raise NetlistError(f"{element} calls the unknown subcircuit {child}")
            nodes = words[1:-1]
            if len(nodes) != len(library[child][0]):
                raise NetlistError(f"{element} has {len(nodes)} nodes for {len(library[child][0])} ports of {child}")
            out += flatten(library, child, f"{prefix}{element}_", dict(zip(library[child][0], map(net, nodes))),
                           path + (cell,))
        elif kind == "N":
            if len(words) < 6:
                raise NetlistError(f"{element} is not a four-terminal transistor")
            if any(word.lower().startswith("delvtrand") for word in words):
                raise NetlistError(f"{element} already carries delvtrand")
            out.append((f"N{prefix}{element[1:]}", [net(node) for node in words[1:5]], words[5:]))
        elif kind in "RC":
            out.append((f"{kind}{prefix}{element[1:]}", [net(node) for node in words[1:3]], words[3:]))
        else:
            raise NetlistError(f"{element}: element kind {kind} is not handled")
    return out


def seeded_netlist(text, instances, seed, sigma=SIGMA):
    """A flat copy of the cell of each (instance, cell), delvtrand from seed on every transistor.

    Returns the netlist text, {instance: copy name} and {device path: offset in V}, where a
    device path is ngspice's name of that transistor once placed (n.xring.nx1_ps1).
    """
    library = subcircuits(text)
    rng = np.random.default_rng(seed)
    lines, names, offsets = [], {}, {}
    for instance, cell in instances:
        name = f"{cell}_{instance}".lower()
        names[instance] = name
        ports = library.get(cell, (None,))[0]
        if ports is None:
            raise NetlistError(f"no subcircuit {cell}")
        elements = flatten(library, cell)
        count = sum(1 for element, _, _ in elements if element[0] == "N")
        if count == 0:
            raise NetlistError(f"{cell} holds no transistor")
        draws = iter(rng.normal(0.0, sigma, count))
        lines.append(f".subckt {name} " + " ".join(ports))
        for element, nodes, rest in elements:
            extra = []
            if element[0] == "N":
                value = float(next(draws))
                offsets[f"n.{instance}.{element}".lower()] = value
                extra = [f"delvtrand={value:.6g}"]
            lines.append(" ".join([element, *nodes, *rest, *extra]))
        lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", names, offsets


def bench_instances():
    return ([("XBIAS", "bias"), ("XRING", "ring"), ("XDIV2", "div2")]
            + [(f"XPH{k}", "phbuf") for k in range(ring.PHASES)]
            + [(f"XDUM{k}", "div2load") for k in range(1, ring.PHASES)])


def renamed(deck_text, names):
    """Bench instance lines pointed at their seeded copies."""
    out = []
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0] in names:
            words[-1] = names[words[0]]
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def shown_offsets(text):
    """{device: delvtrand} from the ngspice show commands in a log."""
    found, device = {}, None
    for line in text.splitlines():
        named = re.match(r"\s*device\s+(\S+)\s*$", line)
        value = re.match(r"\s*delvtrand\s+(\S+)\s*$", line)
        if named:
            device = named[1].lower()
        elif value and device:
            found[device] = float(value[1])
            device = None
    return found


# MEASUREMENTS

def spacing_errors(edges):
    """Mean spacing of each adjacent pair (PH k to PH k+1, PH7 to the next PH0) minus a period/8, in s.

    edges holds the rising crossings of PH0 to PH7, each in rising order. Only whole rounds of the
    eight phases are used, starting at the first PH0 edge, and the phases must follow each other
    in order.
    """
    count = len(edges)
    if count != ring.PHASES:
        raise measure.MeasureError(f"spacing needs the edges of {ring.PHASES} phases, not {count}")
    edges = [np.asarray(times, dtype=float) for times in edges]
    for k, times in enumerate(edges):
        if times.size == 0 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise measure.MeasureError(f"PH{k} has no edges in rising order")
    first = edges[0][0]
    edges = [times[times >= first] for times in edges]
    rounds = min(times.size for times in edges[1:] + [edges[0][1:]])
    if rounds < 1:
        raise measure.MeasureError("no whole round of the phases")
    table = np.array([times[:rounds] for times in edges] + [edges[0][1:rounds + 1]])
    spacing = np.diff(table, axis=0)
    periods = table[-1] - table[0]
    if np.any(np.abs(spacing / (periods / count) - 1) > 0.5):
        raise measure.MeasureError("a phase is missing from a round or out of order")
    return spacing.mean(axis=1) - periods.mean() / count


# RUNS

class Tuning:
    """Nominal frequency of the bands near the target: f(band, vctrl) = f(band, VCTRL_MID) times a shape
    in VCTRL taken from the centre band."""

    def __init__(self, at_mid, shape_volts, shape_hz):
        # Bands beyond those measured follow the period, which grows nearly in step with the band.
        measured = sorted(at_mid)
        if len(measured) < 2:
            raise measure.MeasureError("the nominal tuning needs two bands or more")
        slope, offset = np.polyfit(measured, [1 / at_mid[band] for band in measured], 1)
        self.at_mid = {band: at_mid.get(band, 1 / (offset + slope * band)) for band in range(ring.BANDS)}
        self.fit = np.polyfit(shape_volts, np.asarray(shape_hz) / np.interp(ring.VCTRL_MID, shape_volts, shape_hz), 2)

    def frequency(self, band, vctrl):
        return self.at_mid[band] * np.polyval(self.fit, vctrl)

    def setting(self, scale):
        """Band nearest the target at VCTRL_MID, and the VCTRL that puts it on the target, for a ring
        that runs scale times the nominal."""
        band = min(self.at_mid, key=lambda b: abs(scale * self.at_mid[b] - TARGET_HZ))
        volts = np.linspace(ring.VCTRL_LOW, ring.VCTRL_HIGH, 401)
        hz = scale * self.frequency(band, volts)
        if not np.all(np.diff(hz) > 0):
            raise measure.MeasureError("the nominal tuning curve does not rise with VCTRL")
        return band, float(np.interp(TARGET_HZ, hz, volts))


def nominal_tuning(folder):
    ends = [(0, ring.VCTRL_MID), (ring.BANDS - 1, ring.VCTRL_MID)]
    _, _, frequencies = ring.simulate(ends, folder, "coarse")
    periods = 1 / np.array(frequencies)
    # a band adds load, so the period grows nearly in step with the band number
    centre = int(round((1 / TARGET_HZ - periods[0]) / (periods[1] - periods[0]) * (ring.BANDS - 1)))
    centre = min(max(centre, 0), ring.BANDS - 1)
    bands = [band for band in range(centre - 2, centre + 3) if 0 <= band < ring.BANDS]
    steps = (ring.VCTRL_MID - ring.KV_STEP, ring.VCTRL_MID, ring.VCTRL_MID + ring.KV_STEP)
    segments = []
    for band in bands:
        segments += [(band, vctrl) for vctrl in (steps if band == centre else (ring.VCTRL_MID,))]
    _, _, frequencies = ring.simulate(segments, folder, "near", periods=2.0)
    table = dict(zip(segments, frequencies))
    log("nominal at VCTRL_MID: " + ", ".join(f"band {b} {table[b, ring.VCTRL_MID] / 1e9:.4f} GHz" for b in bands))
    log(f"nominal band {centre}: " + ", ".join(f"{v:.2f} V {table[centre, v] / 1e9:.4f} GHz" for v in steps))
    return Tuning({b: table[b, ring.VCTRL_MID] for b in bands}, steps, [table[centre, v] for v in steps])


def spacing_run(netlist, names, offsets, band, vctrl, folder, name):
    """Frequency and the eight spacing errors of one seeded ring held at (band, vctrl)."""
    period = 1 / TARGET_HZ
    opening = ring.START_RELEASE + ring.EDGE + ring.START_SETTLE
    close = opening + (SETTLE_PERIODS + MEASURED_PERIODS) * period
    windows = [(ring.START_RELEASE + ring.EDGE, opening, close)]
    conditions = ring.bias_conditions(vctrl, folder, f"{name}_bias", netlist, lambda text: renamed(text, names))
    deck = renamed(ring.deck([(band, vctrl)], windows, step=STEP, netlist=netlist, conditions=conditions), names)
    probes = sorted(offsets)[::97][:4]
    log_text, data = spicerun.run_deck(deck, folder, name, signals=[f"v(ph{k})" for k in range(ring.PHASES)],
                                       commands=[f"show {device} : delvtrand" for device in probes])
    shown = shown_offsets(log_text)
    for device in probes:
        if device not in shown or abs(shown[device] - offsets[device]) > 1e-6:
            raise measure.MeasureError(f"{name}: {device} holds delvtrand {shown.get(device)}, "
                                       f"not the {offsets[device]:.6g} V set")
    log(f"{name}: delvtrand read back " + ", ".join(f"{d} {shown[d] * 1e3:+.2f} mV" for d in probes))
    level = spicerun.corner_param("vdd") / 2
    start = opening + SETTLE_PERIODS * period
    buffered = {"time": data["time"], **{f"v(p{k})": data[f"v(ph{k})"] for k in range(ring.PHASES)}}
    frequency = ring.phase_frequency(buffered, level, start, close)
    if abs(frequency / TARGET_HZ - 1) > TOLERANCE:
        return frequency, None
    edges = [measure.edges(data["time"], data[f"v(ph{k})"], level, "rise") for k in range(ring.PHASES)]
    errors = spacing_errors([times[(times >= start) & (times <= close)] for times in edges])
    return frequency, errors


def seed_run(seed, tuning, folder, text):
    """Spacing errors of one seed at the target; the seed's own frequency offset sets band and VCTRL."""
    netlist, names, offsets = seeded_netlist(text, bench_instances(), seed)
    values = np.array(list(offsets.values()))
    log(f"seed {seed}: {len(values)} transistors, delvtrand mean {values.mean() * 1e3:+.2f} mV, "
        f"sigma {values.std() * 1e3:.2f} mV")
    band, vctrl = tuning.setting(1.0)
    for attempt in range(ATTEMPTS):
        name = f"seed{seed}_{attempt}"
        frequency, errors = spacing_run(netlist, names, offsets, band, vctrl, folder, name)
        if errors is not None:
            log(f"{name}: band {band}, VCTRL {vctrl:.4f} V, {frequency / 1e9:.4f} GHz, spacing error "
                + " ".join(f"{e * 1e12:+.2f}" for e in errors) + " ps")
            return frequency, errors, band, vctrl
        log(f"{name}: band {band}, VCTRL {vctrl:.4f} V, {frequency / 1e9:.4f} GHz, so it is tuned again")
        setting = tuning.setting(frequency / tuning.frequency(band, vctrl))
        if setting == (band, vctrl):
            break  # already at the end of the range
        band, vctrl = setting
    log(f"seed {seed}: not within {TOLERANCE * 100:.0f} % of {TARGET_HZ / 1e9:.1f} GHz after {attempt + 1} runs")
    return None


def measure_all():
    folder = spicerun.work_folder("ringmm")
    tic = time.time()
    log(f"corner {spicerun.corner_name()}, {spicerun.corner_param('vdd')} V, "
        f"{os.environ.get('SIGNOFF_TEMP') or spicerun.corner_param('temp')} C, "
        f"header {os.environ.get('SIGNOFF_HEADER') or 'from the limits file'}, step {STEP}")
    log(f"mismatch: delvtrand on every transistor of the IP's blocks, {SIGMA * 1e3:.0f} mV one sigma, "
        f"seeds {SEEDS[0]} to {SEEDS[-1]}")
    os.environ.setdefault("SPICE_USERINIT_DIR", spicerun._environment()["SPICE_USERINIT_DIR"])
    text = netlist_source()

    tuning = nominal_tuning(folder)
    with ThreadPoolExecutor(PROCESSES) as pool:
        results = list(pool.map(lambda seed: seed_run(seed, tuning, folder, text), SEEDS))

    # Every seed runs before a miss is reported, so the log holds the spacing of all that reached
    # the target.
    reached = [(seed, result) for seed, result in zip(SEEDS, results) if result is not None]
    missed = [seed for seed, result in zip(SEEDS, results) if result is None]
    if not reached:
        raise measure.MeasureError("no seed reached the target")
    frequencies = np.array([result[0] for _, result in reached])
    worst = measure.worst_abs(np.concatenate([result[1] for _, result in reached]))
    seed = reached[int(np.argmax([np.max(np.abs(result[1])) for _, result in reached]))][0]
    log(f"worst spacing error {worst * 1e12:.3f} ps at seed {seed} over {len(reached)} seeds; bands "
        + " ".join(str(result[2]) for _, result in reached)
        + f"; wall time {time.time() - tic:.0f} s, ngspice CPU {ring.cpu_minutes():.2f} min")
    if missed:
        raise measure.MeasureError(f"seeds {missed} do not reach {TARGET_HZ / 1e9:.1f} GHz in any band")
    return {
        "spacing_error_ps": worst * 1e12,
        "f_min_ghz": frequencies.min() / 1e9,
        "f_max_ghz": frequencies.max() / 1e9,
    }


def main():
    try:
        figures = measure_all()
    except (spicerun.SimulationError, measure.MeasureError, NetlistError) as problem:
        log(f"ringmm bench failed: {problem}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
