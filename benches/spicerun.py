"""Runs ngspice decks for the benches, under signoff or by hand at a named corner."""

import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "enntau.limits.toml"
LEAF_CELLS = ["refbuf", "pfd", "lockwin", "cp", "lpf", "vcm", "bias", "ring", "phbuf",
              "div2", "div2load", "divn", "calramp", "sacomp", "leakdac"]


class SimulationError(RuntimeError):
    pass


# CORNERS

def corner_table():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner_param(name):
    """A corner parameter (vdd, temp, rscale, cscale, cwire) as signoff sets it, else from the limits file."""
    told = os.environ.get(f"SIGNOFF_{name.upper()}")
    if told not in (None, ""):
        return float(told)
    corner = corner_table()[corner_name()]
    return float(corner[name] if name in ("vdd", "temp") else corner["params"][name])


def header_text():
    """Models, temperature and corner parameters: $SIGNOFF_HEADER when signoff runs us."""
    if os.environ.get("SIGNOFF_HEADER"):
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
    corner = corner_table()[corner_name()]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def header_at_temperature():
    """The header, with $SIGNOFF_TEMP's temperature where a row runs the bench at a temperature end."""
    text = header_text()
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp:
        text += f".temp {float(temp)}\n"
    return text


def netlist_text(cells=LEAF_CELLS):
    """The leaf blocks: $SIGNOFF_NETLIST when signoff runs us, else the files in spice/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    return "".join(f'.include "{ROOT / "spice" / (cell + ".sp")}"\n' for cell in cells)


def top_text():
    return f'.include "{ROOT / "spice" / "enntau.sp"}"\n'


# BIAS BLOCK

# The self-biased reference ran out of Newton steps at single points of DC sweeps (xbias.y), and
# converged with more.
BIAS_ITERATIONS = ".options itl1=500 itl2=200\n"


def bias_instance(vctrl="VCTRL"):
    """The bias block out of reset (RSTN high), its control input on vctrl."""
    return f"XBIAS {vctrl} VDD IREF IBV IRING VMID VDD 0 bias"


# RUNNING

def _environment():
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        folder = ROOT / "build" / "spiceinit"
        folder.mkdir(parents=True, exist_ok=True)
        pdk = env.get("PDK_ROOT", "/opt/pdk")
        text = ("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        # Parallel runs and threads share this file, so it is replaced whole and only when it differs.
        init = folder / ".spiceinit"
        if not init.exists() or init.read_text() != text:
            spare = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
            spare.write_text(text)
            spare.replace(init)
        env["SPICE_USERINIT_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    return env


def work_folder(name):
    """A folder of one run: below $SIGNOFF_DIR under signoff, else below build/."""
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / corner_name())
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_deck(deck, folder, name="run", signals=(), commands=()):
    """Run one deck (a body with no title, no .end) and return its log and the saved signals.

    signals are ngspice vector expressions written with wrdata after the first analysis, and
    commands are more control lines run after it. The log is searched for ngspice's errors, and a
    run that failed raises SimulationError.
    """
    folder = Path(folder)
    control = ["", ".control", "set wr_singlescale", "set wr_vecnames", "run"]
    if signals:
        control.append(f"wrdata {name}.dat " + " ".join(signals))
    control += [*commands, "quit", ".endc", ""]
    text = f"* {name}\n" + deck.rstrip() + "\n" + "\n".join(control) + ".end\n"
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=_environment(),
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small"
                             r"|Unable to open|doAnalyses|IC on non-existent node", line)]
    if done.returncode != 0 or problems:
        raise SimulationError(f"{folder / name}.log: " + ("; ".join(problems[:3]) or f"exit {done.returncode}"))
    data = {}
    if signals:
        data = read_wrdata(folder / f"{name}.dat")
    return log, data


def read_wrdata(path):
    """Columns of a wrdata file with one shared time scale, by the names ngspice wrote."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise SimulationError(f"{path} holds no usable table")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def measures(log):
    """The .meas results of a log as {name: value}; a failed measure raises."""
    found = {}
    for line in log.splitlines():
        if re.match(r"\s*\w+\s*=\s*failed", line) or "failed!" in line and "meas" in line.lower():
            raise SimulationError(f"a measure failed: {line.strip()}")
        match = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found
