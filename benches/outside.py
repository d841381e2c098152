#!/usr/bin/env python3
# ==============================================================================
# outside.py  Runs the decks kept outside the sign-off run
# ==============================================================================
"""Usage: outside.py leakage CORNER
          outside.py rppdnoise CORNER
          outside.py dark
          outside.py capture CORNER DRAWS

leakage prints the off current of single devices per um of width.
rppdnoise compares the .noise density of one rppd resistor with 4kTR.
dark prints the dark operating point of the closed loop at every corner.
capture runs the dark path with mismatch, one draw per seed, and prints the
open-loop offset, its spread, the reach of the sinks, the capture margin in
sigma and the smallest slice sink current.
"""
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
# corner name: MOS process, passive corner, vdd, temperature, as the sign-off runs them
CORNERS = {corner["name"]: (corner["process"], corner.get("res", "typ"), corner["vdd"], corner["temp"])
           for corner in tomllib.loads((ROOT / "signoff/ginslice.limits.toml").read_text())["corner"]}
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
CELLS = ("tia", "adder", "refunit", "loop", "bias")
WORKERS = 2
BOLTZMANN = 1.380649e-23


def header(corner, seed=None):
    process, passives, vdd, temp = CORNERS[corner]
    suffix = "_mismatch" if seed is not None else ""
    lines = [
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/models/cornerRES.lib res_{passives}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{passives}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def run(deck, corner, folder, seed=None):
    """Runs one deck in its own folder and returns the printed name = value pairs."""
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {MODELS}/osdi/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    text = (ROOT / "benches" / deck).read_text().splitlines()
    text = [line.replace("../cells/", f"{ROOT}/cells/").replace("photodiode.inc", f"{ROOT}/benches/photodiode.inc")
            for line in text]
    cells = [f".include {ROOT}/cells/ginslice_{name}.sp" for name in CELLS]
    body = [text[0], *header(corner, seed), ".option method=gear reltol=1e-4", *cells, *text[1:]]
    (folder / deck).write_text("\n".join(body) + "\n")

    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise RuntimeError(f"{deck} at {corner}, seed {seed}: ngspice failed, see {folder}/run.log")
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE)}


def leakage(corner):
    values = run("leakage.sp", corner, ROOT / "build/outside/leakage" / corner)
    if len(values) != 6:
        raise RuntimeError(f"leakage: {len(values)} of 6 figures printed")
    for name, value in values.items():
        print(f"{corner} {name} {value:.4g} nA/um")


def rppd_noise(corner):
    values = run("rppd_noise.sp", corner, ROOT / "build/outside/rppd_noise" / corner)
    if "density_nv" not in values or "resistance_kohm" not in values:
        raise RuntimeError("rppd_noise: density or resistance not printed")
    kelvin = CORNERS[corner][3] + 273.15
    expected = math.sqrt(4 * BOLTZMANN * kelvin * values["resistance_kohm"] * 1e3) * 1e9
    print(f"{corner}: rppd {values['resistance_kohm']:.3f} kohm, .noise {values['density_nv']:.3f} "
          f"nV/rtHz, 4kTR gives {expected:.3f} nV/rtHz")


def dark():
    names = ("out_closed", "vsink_closed", "vs0_closed", "ota_n_margin", "ota_p_margin",
             "sink_min_ua", "offset_closed_mv")
    print("corner     " + " ".join(f"{name:>16}" for name in names))
    for corner in CORNERS:
        values = run("capture.sp", corner, ROOT / "build/outside/dark" / corner)
        missing = [name for name in names if name not in values]
        if missing:
            raise RuntimeError(f"dark at {corner}: {', '.join(missing)} not printed")
        print(f"{corner:10s} " + " ".join(f"{values[name]:16.4f}" for name in names))


def capture(corner, draws):
    folder = ROOT / "build/outside/capture" / corner
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda seed: run("capture.sp", corner, folder / f"seed_{seed}", seed),
                                range(1, draws + 1)))
    printed = ("offset_closed_mv", "sink_min_ua", "offset_open_mv", "out_open_mv", "out_off_mv")
    names = ("offset_closed_mv", "sink_min_ua", "offset_open_mv", "reach_mv")
    for seed, values in enumerate(results, start=1):
        missing = [name for name in printed if name not in values]
        if missing:
            raise RuntimeError(f"capture seed {seed}: {', '.join(missing)} not printed")
        values["reach_mv"] = values["out_off_mv"] - values["out_open_mv"]
        print(f"seed {seed:2d}  " + "  ".join(f"{name} {values[name]:8.3f}" for name in names))

    offsets = [values["offset_open_mv"] for values in results]
    sigma = statistics.stdev(offsets)
    # The sinks can only fall to zero, so only an offset that leaves out below
    # ref uses the reach.
    margins = [(values["reach_mv"] + values["offset_open_mv"]) / sigma for values in results]
    print(f"{corner}: open-loop offset mean {statistics.mean(offsets):.2f} mV, sigma {sigma:.2f} mV")
    print(f"{corner}: reach {min(values['reach_mv'] for values in results):.1f} mV smallest, "
          f"capture margin {min(values['reach_mv'] for values in results) / sigma:.1f} sigma, "
          f"worst draw keeps {min(margins):.1f} sigma")
    print(f"{corner}: closed-loop offset worst "
          f"{max(abs(values['offset_closed_mv']) for values in results):.2f} mV, "
          f"smallest sink current {min(values['sink_min_ua'] for values in results):.2f} uA")


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "leakage" and arguments[1] in CORNERS:
        leakage(arguments[1])
    elif len(arguments) == 2 and arguments[0] == "rppdnoise" and arguments[1] in CORNERS:
        rppd_noise(arguments[1])
    elif arguments == ["dark"]:
        dark()
    elif len(arguments) == 3 and arguments[0] == "capture" and arguments[1] in CORNERS:
        capture(arguments[1], int(arguments[2]))
    else:
        print(__doc__, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
