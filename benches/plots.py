"""Datasheet plots from the last ring and loop runs at tt: tuning curves and the lock transient."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STAMP = "made by benches/plots.py from {}, schematic, tt"


def tuning(path, out):
    # the middle column holds a dash for bands that were measured only at their ends
    table = np.genfromtxt(path, skip_header=1, missing_values="-", filling_values=np.nan)
    if table.ndim != 2 or table.shape[1] != 4 or np.isnan(table[:, [1, 3]]).any():
        raise ValueError(f"{path} is not a band table")
    figure, axes = plt.subplots(figsize=(6, 4))
    for band, low, middle, high in table:
        points = [(volts, hz) for volts, hz in ((0.15, low), (0.35, middle), (0.55, high)) if np.isfinite(hz)]
        axes.plot(*zip(*points), color="tab:blue", linewidth=0.8)
    axes.axhspan(3.4, 4.6, color="tab:green", alpha=0.1, label="3.4 to 4.6 GHz")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("P0 frequency (GHz)")
    axes.set_title("Ring tuning, 32 bands", fontsize=10)
    axes.legend(loc="upper left", fontsize=8)
    figure.text(0.01, 0.01, STAMP.format("make ring"), fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def transient(path, out):
    errors = np.loadtxt(path, ndmin=2)
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(errors[:, 0] * 1e9, errors[:, 1] * 1e12, marker=".", linewidth=0.8)
    axes.axhspan(-90, 90, color="tab:green", alpha=0.1, label="±2.25 % of T")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("FB minus REF (ps)")
    axes.set_title("Run (a) from a 0.25 T phase error, acquisition", fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    figure.text(0.01, 0.01, STAMP.format("the loop bench, ring and dividers behavioural"), fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    # the tt run folders of make ring and make loop, or of a sign-off run given as arguments
    bands = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "runs" / "tt" / "ring" / "bands.txt"
    settle = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "runs" / "tt" / "loop" / "settle_errors.txt"
    missing = [path for path in (bands, settle) if not path.exists()]
    if missing:
        print("run make ring and make loop first; missing " + ", ".join(map(str, missing)), file=sys.stderr)
        return 1
    tuning(bands, ROOT / "doc" / "ring_tuning_tt.png")
    transient(settle, ROOT / "doc" / "lock_transient_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
