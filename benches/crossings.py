#!/usr/bin/env python3
import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
BUILD = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
TAIL_LINES = 12


class CrossingError(RuntimeError):
    pass


# CROSSINGS

# Each crossing takes its transistors, supply, temperature and passives from corners of the
# limits file, so the specification's ranges are typed in once.
CROSSINGS = {
    "slow_cold": {"transistors": "ss", "supply": "ss", "temperature": "ff", "passives": "ss",
                  "about": "slow and cold"},
    "fast_hot": {"transistors": "ff", "supply": "ss", "temperature": "ss", "passives": "ff",
                 "about": "fast and hot at low supply"},
    "ff_slow_rc": {"transistors": "ff", "supply": "ff", "temperature": "ff", "passives": "ss",
                   "about": "fast transistors, slow passives"},
    "ss_fast_rc": {"transistors": "ss", "supply": "ss", "temperature": "ss", "passives": "ff",
                   "about": "slow transistors, fast passives"},
}


PARTS = ("transistors", "supply", "temperature", "passives")


def crossing_values(name, corners=None):
    """Process, vdd, temp, rscale, cscale and cwire of one crossing."""
    if name not in CROSSINGS:
        raise CrossingError(f"no crossing named {name!r}")
    corners = corners or spicerun.corner_table()
    recipe = CROSSINGS[name]
    missing = [recipe[part] for part in PARTS if recipe[part] not in corners]
    if missing:
        raise CrossingError(f"crossing {name} needs corners {missing} that the limits file lacks")
    passives = corners[recipe["passives"]]["params"]
    return {
        "process": corners[recipe["transistors"]]["process"],
        "vdd": float(corners[recipe["supply"]]["vdd"]),
        "temp": float(corners[recipe["temperature"]]["temp"]),
        "rscale": float(passives["rscale"]),
        "cscale": float(passives["cscale"]),
        "cwire": float(passives["cwire"]),
    }


def header_text(values, pdk_root):
    models = Path(pdk_root) / "asap7" / "models" / "ngspice" / f"7nm_{values['process'].upper()}.pm"
    if not models.exists():
        raise CrossingError(f"no models for process {values['process']!r}: {models}")
    return (f".include {models}\n.temp {values['temp']:g}\n.param vdd={values['vdd']:g}\n"
            f".param rscale={values['rscale']:g}\n.param cscale={values['cscale']:g}\n"
            f".param cwire={values['cwire']:g}\n")


def crossing_environment(values, header, folder):
    env = dict(os.environ)
    env.update({
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_CORNER": values["process"],
        "SIGNOFF_VDD": f"{values['vdd']:g}",
        "SIGNOFF_TEMP": f"{values['temp']:g}",
        "SIGNOFF_RSCALE": f"{values['rscale']:g}",
        "SIGNOFF_CSCALE": f"{values['cscale']:g}",
        "SIGNOFF_CWIRE": f"{values['cwire']:g}",
        "SIGNOFF_DIR": str(folder),
    })
    env.pop("SIGNOFF_NETLIST", None)
    return env


# BENCHES

# Shortest first, except that div follows the ring, whose fmax at the same crossing sets its
# limits. The ring's default windows are its short mode, and div runs without --fine.
BENCHES = {
    "vcm": ["benches/vcm.py"],
    "cp": ["benches/cp.py"],
    "pfd": ["benches/pfd.py"],
    "cal": ["benches/cal.py"],
    "ring": ["benches/ring.py"],
    "div": ["benches/div.py"],
}


def parse_figures(text):
    """The name = value lines of a bench's output; anything else on stdout is garbled."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            raise CrossingError(f"not a figure line: {line.strip()[:80]!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise CrossingError(f"{match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise CrossingError(f"{match[1]} is not finite")
        if match[1] in figures:
            raise CrossingError(f"{match[1]} is printed twice")
        figures[match[1]] = value
    if not figures:
        raise CrossingError("the bench printed no figures")
    return figures


def decks_reached(folder, header):
    """(decks, decks without the crossing's header) among the ngspice decks below folder."""
    decks = [path for path in Path(folder).rglob("*.sp") if ".control" in path.read_text(errors="replace")]
    missing = [path for path in decks if f'.include "{header}"' not in path.read_text(errors="replace")]
    return decks, missing


def tail(text, lines=TAIL_LINES):
    return [line for line in text.splitlines() if line.strip()][-lines:]


def circuit_state():
    """git describe and the spice/ files that differ from the commit, with their contents' hashes."""
    describe = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", "spice"], cwd=ROOT,
                            capture_output=True, text=True)
    if describe.returncode != 0 or status.returncode != 0:
        raise CrossingError("git could not describe the tree")
    changed = sorted(line[3:].strip() for line in status.stdout.splitlines() if line.strip())
    digest = hashlib.sha256()
    for path in sorted((ROOT / "spice").glob("*.sp")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return {"describe": describe.stdout.strip(), "spice_changed": changed,
            "spice_hash": digest.hexdigest()[:12]}


class Stopped(Exception):
    pass


def stop(signum, frame):
    raise Stopped()


def group_cpu_seconds(group):
    """User and system time of every live process in a process group, with their reaped children."""
    ticks = os.sysconf("SC_CLK_TCK")
    total = 0
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if int(fields[2]) == group:
            total += sum(int(field) for field in fields[11:15])
    return total / ticks


def run_bench(crossing, bench, pdk_root):
    values = crossing_values(crossing)
    folder = BUILD / crossing / bench
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = BUILD / crossing / "header.sp"
    header.write_text(header_text(values, pdk_root))
    result = {"crossing": crossing, "bench": bench, "values": values,
              "command": " ".join(["python3", *BENCHES[bench]]), "circuits": circuit_state(),
              "returncode": None, "wall_s": 0.0, "cpu_s": 0.0, "figures": {},
              "failure": "started and did not finish", "tail": []}
    record = folder / "result.json"
    record.write_text(json.dumps(result, indent=1) + "\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.monotonic()
    stopped = False
    with open(folder / "bench.out", "w") as out, open(folder / "bench.err", "w") as err:
        process = subprocess.Popen([sys.executable, *BENCHES[bench]], cwd=ROOT, stdout=out, stderr=err,
                                   env=crossing_environment(values, header, folder), start_new_session=True)
        try:
            process.wait()
        except Stopped:
            # ngspice runs in the bench's own process group, so its time is read before the group goes.
            stopped = True
            result["cpu_s"] = group_cpu_seconds(process.pid)
            os.killpg(process.pid, 9)
            process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    stdout = (folder / "bench.out").read_text()
    stderr = (folder / "bench.err").read_text()
    if not stopped:
        result["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    result.update(returncode=process.returncode, wall_s=time.monotonic() - began,
                  circuits_after=circuit_state(), failure=None, tail=tail(stderr + stdout))
    try:
        if stopped:
            raise CrossingError("stopped before it finished")
        if process.returncode != 0:
            raise CrossingError(f"the bench exited with {process.returncode}")
        result["figures"] = parse_figures(stdout)
        decks, missing = decks_reached(folder, header)
        if not decks:
            raise CrossingError("the bench left no ngspice deck in its run folder")
        if missing:
            raise CrossingError(f"{len(missing)} of {len(decks)} decks lack the crossing's header, "
                                f"first {missing[0].relative_to(folder)}")
        result["decks"] = len(decks)
    except CrossingError as problem:
        result["failure"] = str(problem)
    record.write_text(json.dumps(result, indent=1) + "\n")
    if stopped:
        raise Stopped()
    return result


def load_results(build=BUILD):
    results = []
    for crossing in CROSSINGS:
        for bench in BENCHES:
            path = Path(build) / crossing / bench / "result.json"
            if path.exists():
                results.append(json.loads(path.read_text()))
    return results


# LIMITS

# The plan's figures for the blocks, as (low, high); None is open.
PLAN = {
    ("cp", "match_pct"): (None, 2.0),
    ("cp", "match_pct_n14"): (None, 2.0),
    ("cp", "match_pct_n18"): (None, 2.0),
    ("cp", "iref_error_pct"): (-7.0, 7.0),
    ("pfd", "tau_w_min_ps"): (55.0, None),
    ("pfd", "tau_w_max_ps"): (None, 85.0),
    ("pfd", "wrong_decisions"): (None, 0.0),
    ("pfd", "deadzone_ps"): (None, 0.0),
    ("div", "div2_fmin_ok"): (1.0, None),
    ("div", "ratio_errors"): (None, 0.0),
    ("ring", "start_ns"): (None, 2.0),
    ("ring", "kv_ghz_per_v"): (3.0 * 0.73, 3.0 * 1.27),
}
PUMP_UA = 72.0  # at N = 16, times 1/rscale
PUMP_RANGE = 0.07  # Ip*R1
LEAK_SHARE = 0.0025  # of Ip
LEAK_NA = 180.0
DIVIDER_MARGIN = 1.2
EXPECTED = [*PLAN, ("ring", "fmin_ghz"), ("ring", "fmax_ghz"), ("ring", "overlap_min"),
            ("cal", "rc_error_pct"), ("cal", "untrimmed_pct"), ("cal", "cal_fail"),
            ("vcm", "vcm_offset_ps"), ("cp", "iup_ua"), ("cp", "idn_ua"), ("vcm", "leak_na"),
            ("div", "div2_fmax_ghz"), ("div", "divn_fmax_ghz")]
SIGNOFF = ROOT / "signoff" / "enntau.toml"


def spec_rows(limits=spicerun.LIMITS, project=SIGNOFF):
    """Rows of the limits file and of the project's own configuration, by name, with their source."""
    rows = {}
    for path, source in ((limits, "specification"), (project, "project row")):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = dict(row, source=source)
    return rows


def limit(bench, figure, crossing, ring_figures=None, rows=None):
    """(low, high, source) for one figure at one crossing, or None where nothing limits it.

    A limit that needs the ring's figures at the same crossing raises when they are missing, and
    so does a figure whose rows are all bound to other corners.
    """
    rows = rows if rows is not None else spec_rows()
    recipe = CROSSINGS[crossing]
    values = crossing_values(crossing)
    key = (bench, figure)
    named = [row for row in rows.values() if row["figure"] == f"{bench}.{figure}" and not row.get("stretch")]
    if named:
        # The untrimmed rows follow the passive spread, so they go with the corner that the
        # passives come from. Other corner-bound rows go with the transistors.
        side = recipe["passives"] if figure == "untrimmed_pct" else recipe["transistors"]
        held = [row for row in named if "corners" not in row or side in row["corners"]]
        if not held:
            raise CrossingError(f"rows {[row['name'] for row in named]} are bound to other corners")
        lows = [row["min"] for row in held if "min" in row]
        highs = [row["max"] for row in held if "max" in row]
        source = "; ".join(f"{row['source']}, {row['name']}" for row in held)
        return max(lows) if lows else None, min(highs) if highs else None, source
    if key in PLAN:
        return (*PLAN[key], "plan")
    if key in (("cp", "iup_ua"), ("cp", "idn_ua")):
        pump = PUMP_UA / values["rscale"]
        return pump * (1 - PUMP_RANGE), pump * (1 + PUMP_RANGE), "plan, Ip*R1 within 7 %"
    if key == ("vcm", "leak_na"):
        return None, min(LEAK_NA, LEAK_SHARE * PUMP_UA / values["rscale"] * 1e3), "plan, 0.25 % of Ip"
    if key in (("div", "div2_fmax_ghz"), ("div", "divn_fmax_ghz")):
        if not ring_figures or "fmax_ghz" not in ring_figures:
            raise CrossingError("the ring's fmax_ghz at this crossing is missing")
        share = 1.0 if figure == "div2_fmax_ghz" else 0.5
        return DIVIDER_MARGIN * share * ring_figures["fmax_ghz"], None, "plan, 1.2 times the ring's fmax"
    return None


def judge(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:.4g} to {high:.4g}"
    if low is not None:
        return f"at least {low:.4g}"
    return f"at most {high:.4g}"


def table_rows(results, rows=None):
    """One row a figure, and one for each failed run, as dicts with every column of the table."""
    rows = rows if rows is not None else spec_rows()
    rings = {result["crossing"]: result["figures"] for result in results
             if result["bench"] == "ring" and not result["failure"]}
    table = []
    for result in results:
        crossing, bench = result["crossing"], result["bench"]
        if result["failure"]:
            table.append({"crossing": crossing, "bench": bench, "figure": "(run)", "value": "failed",
                          "limit": result["failure"], "verdict": "missed"})
            continue
        for figure, value in result["figures"].items():
            try:
                found = limit(bench, figure, crossing, rings.get(crossing), rows)
            except CrossingError as problem:
                table.append({"crossing": crossing, "bench": bench, "figure": figure, "value": f"{value:.4g}",
                              "limit": f"not known: {problem}", "verdict": "missed"})
                continue
            if found is None:
                text, verdict = "", ""
            else:
                low, high, source = found
                text = f"{limit_text(low, high)} ({source})"
                verdict = "met" if judge(value, low, high) else "missed"
            table.append({"crossing": crossing, "bench": bench, "figure": figure, "value": f"{value:.4g}",
                          "limit": text, "verdict": verdict})
        expected = [figure for (name, figure) in EXPECTED if name == bench]
        for figure in expected:
            if figure not in result["figures"]:
                table.append({"crossing": crossing, "bench": bench, "figure": figure, "value": "not printed",
                              "limit": "", "verdict": "missed"})
    return table


# REPORT

def csv_table(header, body, widths=None):
    lines = [".. csv-table::", "   :header: " + csv_line(header)]
    if widths:
        lines.append("   :widths: " + ", ".join(str(width) for width in widths))
    lines.append("")
    lines += ["   " + csv_line(row) for row in body]
    return lines


def csv_line(cells):
    text = io.StringIO()
    csv.writer(text, lineterminator="").writerow([str(cell) for cell in cells])
    return text.getvalue()


def literal(text):
    return "``" + text.replace("`", "'") + "``" if text else ""


def report(results, rows=None):
    table = table_rows(results, rows)
    out = ["Corner crossings", "================", ""]
    out += ["The sign-off corners move transistors, supply, temperature and passives together. We also",
            "run each block's shortest bench once at the crossings that the specification's ranges allow,",
            "where one of them is taken to the other end of its range. All of these are schematic runs in",
            "ngspice, outside CI, with 0.15 fF of wire on every local net.", ""]
    out += csv_table(["Crossing", "Case", "Transistors", "VDD (V)", "Temperature (°C)", "R scale", "C scale"],
                     [[name, CROSSINGS[name]["about"], values["process"], f"{values['vdd']:g}",
                       f"{values['temp']:g}", f"{values['rscale']:g}", f"{values['cscale']:g}"]
                      for name, values in ((name, crossing_values(name)) for name in CROSSINGS)])
    out += ["", "Run", "---", ""]
    out += ["``python3 benches/crossings.py`` runs one bench at a time, at each crossing in turn, in the",
            "order of the table of runs. That is shortest first, except that div follows the ring, whose",
            "fmax sets its limits. A bench keeps its own two ngspice processes. Each run gets a model header for its",
            "crossing through the variables that the sign-off run sets (``SIGNOFF_HEADER``,",
            "``SIGNOFF_CORNER``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP``, ``SIGNOFF_RSCALE``, ``SIGNOFF_CSCALE``,",
            "``SIGNOFF_CWIRE``) and a folder of its own, ``build/crossings/CROSSING/BENCH``. The run is",
            "named CROSSING/BENCH below. A run fails if its bench exits non-zero, prints nothing or a line",
            "that is not a figure, or leaves an ngspice deck that does not include the crossing's header.",
            "``--report`` rebuilds this page from the recorded results.", ""]
    states = {}
    for result in results:
        for state in (result["circuits"], result.get("circuits_after", result["circuits"])):
            states.setdefault((state["describe"], state["spice_hash"]), state)
    out.append("The runs used the circuits of the working tree as they stood at the time:")
    out.append("")
    out += csv_table(["git describe", "spice/ contents hash", "Changed or new files in spice/"],
                      [[literal(state["describe"]), literal(state["spice_hash"]),
                        ", ".join(literal(path) for path in state["spice_changed"]) or "none"]
                       for state in states.values()])
    if len({state["spice_hash"] for state in states.values()}) > 1:
        out += ["", "Note that the circuits changed while the crossings ran, so the runs do not all "
                "share one netlist."]
    elif len(states) > 1:
        out += ["", "The commit moved while the crossings ran, but the contents of spice/ were the same "
                "in every run."]

    out += ["", "Runs", "----", ""]
    ran = {(result["crossing"], result["bench"]): result for result in results}
    summary = []
    for crossing in CROSSINGS:
        for bench in BENCHES:
            result = ran.get((crossing, bench))
            if result is None:
                summary.append([f"{crossing}/{bench}", "", "not run", "", "", "", ""])
                continue
            misses = sum(1 for row in table if row["crossing"] == crossing and row["bench"] == bench
                         and row["verdict"] == "missed")
            summary.append([f"{crossing}/{bench}", literal(result["command"]),
                            "failed" if result["failure"] else "ran",
                            str(misses), f"{result['wall_s'] / 60:.1f}", f"{result['cpu_s'] / 60:.1f}",
                            literal(f"{result['circuits']['describe']} {result['circuits']['spice_hash']}")])
    out += csv_table(["Run", "Command", "Outcome", "Figures missed", "Wall (min)", "CPU (min)",
                      "Circuits at start"], summary)
    total = sum(result["cpu_s"] for result in results) / 60
    out += ["", f"The runs took {total:.1f} CPU-minutes (user and system, ngspice included).", ""]

    out += ["Figures", "-------", ""]
    out += ["Every figure that a bench printed is listed, from the schematic run CROSSING/BENCH. A limit",
            "names its row, either the specification's or a project row of the sign-off configuration.",
            "Where no row exists, the plan's figure for the block is used. Note these rules:", "",
            "- A row bound to corners is held where the crossing's transistors are of one of them.",
            "- The untrimmed calibration rows follow the passive spread instead, so each crossing is held",
            "  to the row of the corner whose passives it uses.",
            "- The pump current must be 72 µA/rscale within 7 %, because the plan holds Ip·R1 to 7 %.",
            "- The multiplier's leak is held to the smaller of 180 nA and 0.25 % of the crossing's pump",
            "  current.",
            "- div2 must work to 1.2 times the ring's fmax at the same crossing, and divn to half that. A",
            "  crossing whose ring did not run leaves these unjudged, which counts as missed.",
            "- A figure with no limit is given for reference.", ""]
    out += csv_table(["Crossing", "Bench", "Figure", "Value", "Limit", "Verdict"],
                      [[row["crossing"], row["bench"], row["figure"], row["value"], row["limit"], row["verdict"]]
                       for row in table], widths=[12, 6, 18, 10, 40, 8])

    failed = [result for result in results if result["failure"]]
    missed = [row for row in table if row["verdict"] == "missed" and row["figure"] != "(run)"]
    out += ["", "Failures", "--------", ""]
    if not failed and not missed:
        out.append("Every run that took place finished, and every limited figure was met.")
    if missed:
        out.append("These figures missed their limits:")
        out.append("")
        out += [f"- {row['crossing']}/{row['bench']}: {row['figure']} = {row['value']}, limit {row['limit']}"
                for row in missed]
        out.append("")
    for result in failed:
        out += [f"{result['crossing']}/{result['bench']} failed: {result['failure']}. The last lines of its log:", "",
                "::", ""]
        out += [f"   {line}" for line in result["tail"]] or ["   (empty)"]
        out.append("")
    not_run = [f"{crossing}/{bench}" for crossing in CROSSINGS for bench in BENCHES if (crossing, bench) not in ran]
    if not_run:
        out += ["", "These runs did not take place: " + ", ".join(not_run) + "."]
    return "\n".join(out).rstrip() + "\n"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--report", action="store_true", help="rebuild the page from recorded results only")
    parser.add_argument("--doc", default=str(DOC))
    options = parser.parse_args(argv)

    if not options.report:
        # SIGTERM stops the bench that is running, records it as stopped and still writes the page.
        signal.signal(signal.SIGTERM, stop)
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        try:
            for bench in options.bench or list(BENCHES):
                for crossing in options.crossing or list(CROSSINGS):
                    print(f"{crossing}/{bench} ...", file=sys.stderr, flush=True)
                    result = run_bench(crossing, bench, pdk_root)
                    outcome = f"failed: {result['failure']}" if result["failure"] else f"{len(result['figures'])} figures"
                    print(f"{crossing}/{bench}: {outcome}, {result['wall_s']:.0f} s wall, "
                          f"{result['cpu_s'] / 60:.1f} CPU-min", file=sys.stderr, flush=True)
        except Stopped:
            print("stopped; the runs after this one are not run", file=sys.stderr, flush=True)

    results = load_results()
    if not results:
        print("no recorded crossing results", file=sys.stderr)
        return 1
    Path(options.doc).write_text(report(results))
    table = table_rows(results)
    failures = sum(1 for result in results if result["failure"])
    misses = sum(1 for row in table if row["verdict"] == "missed")
    print(f"{len(results)} runs, {failures} failed, {misses} figures missed; page in {options.doc}", file=sys.stderr)
    return 1 if failures or misses or len(results) < len(CROSSINGS) * len(BENCHES) else 0


if __name__ == "__main__":
    sys.exit(main())
