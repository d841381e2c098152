#!/usr/bin/env python3
# ==============================================================================
# plots.py  Generates the datasheet plots from the last sign-off run
# ==============================================================================
"""Generates doc/transimpedance.png, doc/eye.png, doc/noise.png,
doc/wakeup.png, doc/model.png and doc/core_layout.png from what the last
`signoff run signoff/ginslice.toml` left in build/signoff/ginslice/spec
(values.csv and the run folders) and from build/layout/ginslice_core.gds.

`plots.py eye FOLDER PNG` draws one PRBS run's eye, for `make eye`."""
import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from ginslice import prbs, simulate  # noqa: E402
from ginslice.datafile import read  # noqa: E402

RUNS = ROOT / "build/signoff/ginslice/spec"
VALUES = RUNS / "values.csv"
GDS = ROOT / "build/layout/ginslice_core.gds"
DOC = ROOT / "doc"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")
SIZE = (6, 3.6)
WAKE_WINDOW = 2.4e-6


def values():
    """Row figures of the run, keyed by row and corner."""
    with VALUES.open() as table:
        return {(line["row"], line["where"]): float(line["value"]) for line in csv.DictReader(table)}


def printed(corner, bench, name):
    """A figure that a bench printed as 'name = number' at one corner."""
    folder = RUNS / bench / corner
    logs = [folder / log for log in ("command.log", "post.log", "run.log")]
    return simulate.printed("".join(log.read_text() for log in logs if log.is_file()), name)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Transimpedance and noise
# ------------------------------------------------------------------------------
def transimpedance():
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner in CORNERS:
        data = read(RUNS / "ac" / corner / "ac_42.dat", ["zmag"], scale="frequency")
        axes.semilogx(data["frequency"], 20 * np.log10(data["zmag"]), label=corner)
    axes.axhline(66, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(1e4, 5e9)
    axes.set_ylim(40, 75)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBohm)")
    axes.set_title("Total photocurrent to out, 42 uA average, extracted", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center")
    save(figure, "transimpedance.png")


def noise():
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner in CORNERS:
        gain = read(RUNS / "noise" / corner / "noise_ac.dat", ["zmag"], scale="frequency")
        output = read(RUNS / "noise" / corner / "noise.dat", ["onoise"], scale="frequency")
        magnitude = np.interp(np.log10(output["frequency"]), np.log10(gain["frequency"]),
                              gain["zmag"])
        axes.loglog(output["frequency"], output["onoise"] / magnitude * 1e12, label=corner)
    axes.set_xlim(1e6, 2e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise density (pA/sqrt(Hz))")
    axes.set_title("Output noise between out and ref over the transimpedance, extracted",
                   fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, "noise.png")


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------
def draw_eye(axes, folder, title):
    data = read(folder / "prbs.dat", ["vout", "vref", "idd"])
    time, error = data["time"], data["vout"] - data["vref"]
    inside = (time >= prbs.SECOND_PERIOD_START) & (time < prbs.SECOND_PERIOD_STOP)
    phase = (time[inside] - prbs.SECOND_PERIOD_START) % (2 * prbs.UNIT_INTERVAL)
    order = np.argsort(phase, kind="stable")
    axes.plot(phase[order] * 1e12, error[inside][order] * 1e3, ",", color="tab:blue")
    axes.axhline(0, color="grey", linewidth=1)
    axes.set_xlabel("Time in two unit intervals (ps)")
    axes.set_ylabel("v(out) - v(ref) (mV)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)


def eye():
    figures = values()
    worst = min(CORNERS, key=lambda corner: figures[("function", corner)])
    figure, panels = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100, sharey=True)
    for axes, corner in zip(panels, ("tt", worst)):
        draw_eye(axes, RUNS / "prbs" / corner,
                 f"{corner}, margin {figures[('function', corner)]:.0f} mV, extracted")
    figure.suptitle("PRBS7 at 1.25 Gb/s, -10 dBm average, 10 dB extinction", fontsize=10)
    save(figure, "eye.png")


def single_eye(folder, target):
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    draw_eye(axes, Path(folder), f"PRBS7 at 1.25 Gb/s, -10 dBm, {Path(folder).name}")
    figure.tight_layout()
    figure.savefig(target)
    print(f"eye drawn in {target}")


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
def wakeup():
    data = read(RUNS / "wakeup" / "tt" / "wakeup.dat", ["vout", "vref", "pd"])
    time = data["time"]
    release = time[np.flatnonzero(data["pd"] < 0.5 * data["pd"].max())[0]]
    window = (time >= release - 0.2e-6) & (time <= release + WAKE_WINDOW)
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    shift = (time[window] - release) * 1e6
    axes.plot(shift, data["vout"][window], label="out")
    axes.plot(shift, data["vref"][window], label="ref")
    axes.plot(shift, data["pd"][window], color="grey", linewidth=1, label="pd")
    axes.set_xlabel("Time from the first power-down release (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"Wake-up, dark, tt, extracted; {printed('tt', 'wakeup', 'wake_us'):.2f} us "
                   "to within 5 mV", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, "wakeup.png")


# ------------------------------------------------------------------------------
# Link model against the transistors
# ------------------------------------------------------------------------------
def model():
    figures = values()
    position = np.arange(len(CORNERS))
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)

    sensitivity = [figures[("sensitivity", corner)] for corner in CORNERS]
    left.plot(position, sensitivity, "o", color="tab:blue", label="sensitivity")
    left.axhline(-14, color="tab:red", linestyle=":", linewidth=1, label="limit, -14 dBm")
    left.set_ylim(-20, -10)
    left.set_ylabel("Sensitivity at BER 1e-12 (dBm)")
    left.set_title("Model, from extracted block runs", fontsize=10)
    left.legend(fontsize=8)

    width = 0.38
    model_bandwidth = [printed(corner, "model", "bw_model_mhz") for corner in CORNERS]
    path_bandwidth = [printed(corner, "model", "bw_path_mhz") for corner in CORNERS]
    right.bar(position - width / 2, model_bandwidth, width, label="model")
    right.bar(position + width / 2, path_bandwidth, width, label="transistors, whole path")
    right.set_ylabel("-3 dB bandwidth (MHz)")
    right.set_title("Model against the extracted path", fontsize=10)
    right.legend(fontsize=8, loc="lower right")

    for axes in (left, right):
        axes.set_xticks(position, CORNERS, fontsize=8)
        axes.grid(True, axis="y", linewidth=0.3)
    save(figure, "model.png")


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
def core_layout():
    import klayout.lay as lay

    layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    bounds = view.box()
    target = DOC / "core_layout.png"
    view.save_image(str(target), 1200, round(1200 * bounds.height() / bounds.width()))
    palette_png(target)


def palette_png(path):
    """Rewrite an image of few colours as a palette PNG, pixel for pixel."""
    from PIL import Image

    pixels = np.asarray(Image.open(path).convert("RGB"))
    colours, index = np.unique(pixels.reshape(-1, 3), axis=0, return_inverse=True)
    if len(colours) > 256:
        raise SystemExit(f"{path}: {len(colours)} colours, too many for a palette")
    image = Image.fromarray(index.reshape(pixels.shape[:2]).astype(np.uint8), mode="P")
    image.putpalette(colours.astype(np.uint8).ravel().tolist())
    image.save(path, optimize=True)


if __name__ == "__main__":
    if sys.argv[1:2] == ["eye"]:
        single_eye(*sys.argv[2:4])
    else:
        transimpedance()
        noise()
        eye()
        wakeup()
        model()
        core_layout()
