#!/usr/bin/env python3
# ==============================================================================
# plots.py  Datasheet plots from the last sign-off run
# ==============================================================================
"""Writes doc/transimpedance.png and doc/eye.png from the data files that the
last `signoff run signoff/ginslice.toml` left in build/signoff/ginslice/spec."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from ginslice import prbs  # noqa: E402
from ginslice.datafile import read  # noqa: E402

RUNS = ROOT / "build/signoff/ginslice/spec"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")


def transimpedance():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        data = read(RUNS / "ac" / corner / "ac_42.dat", ["zmag"], scale="frequency")
        axes.semilogx(data["frequency"], 20 * np.log10(data["zmag"]), label=corner)
    axes.axhline(66, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(1e4, 5e9)
    axes.set_ylim(40, 75)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBohm)")
    axes.set_title("Total photocurrent to out, 42 uA average, drawn slice and core extracted")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/transimpedance.png")


def eye():
    data = read(RUNS / "prbs" / "tt" / "prbs.dat", ["vout", "vref", "idd"])
    time, error = data["time"], data["vout"] - data["vref"]
    inside = (time >= prbs.SECOND_PERIOD_START) & (time < prbs.SECOND_PERIOD_STOP)
    phase = (time[inside] - prbs.SECOND_PERIOD_START) % (2 * prbs.UNIT_INTERVAL)
    order = np.argsort(phase, kind="stable")

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(phase[order] * 1e12, error[inside][order] * 1e3, ",", color="tab:blue")
    axes.axhline(0, color="grey", linewidth=1)
    axes.set_xlabel("Time in two unit intervals (ps)")
    axes.set_ylabel("v(out) - v(ref) (mV)")
    axes.set_title("PRBS7 at 1.25 Gb/s, -10 dBm, tt, core extracted")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/eye.png")


if __name__ == "__main__":
    transimpedance()
    eye()
