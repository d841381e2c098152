#!/usr/bin/env python3
# ==============================================================================
# post.py  Bench figures from the simulation data files
# ==============================================================================
import math
import os
import sys
from pathlib import Path

from ginslice import MeasureError
from ginslice.datafile import read
from ginslice.prbs import eye_figures
from ginslice.response import (input_noise, phase_margin, return_ratio,
                               transimpedance_figures, worst_transimpedance)
from ginslice.settle import pd_current, start_time, wake_time

PROBE_COLUMNS = [f"{node}{run}_{part}" for run in (1, 2) for node in ("va", "vb", "ip")
                 for part in ("re", "im")]
AVERAGE_CURRENTS = (0, 42, 100)


def prbs(folder):
    return eye_figures(read(folder / "prbs.dat", ["vout", "vref", "idd"]))


def ac(folder):
    figure_sets = []
    for current in AVERAGE_CURRENTS:
        name = f"ac_{current}.dat"
        data = read(folder / name, ["zmag"], scale="frequency")
        try:
            figure_sets.append(transimpedance_figures(data["frequency"], data["zmag"]))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    return worst_transimpedance(figure_sets)


def noise(folder):
    spectrum = read(folder / "noise.dat", ["onoise"], scale="frequency")
    response = read(folder / "noise_ac.dat", ["zmag"], scale="frequency")
    return {"irn_ua": input_noise(spectrum["frequency"], spectrum["onoise"],
                                  response["frequency"], response["zmag"])}


def loop(folder, name):
    data = read(folder / name, PROBE_COLUMNS, scale="frequency")
    try:
        return phase_margin(data["frequency"], return_ratio(data))
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def stb(folder):
    margin, crossover = loop(folder, "stb.dat")
    return {"pm_deg": margin, "ugf_mhz": crossover / 1e6}


def loopstb(folder):
    track, crossover = loop(folder, "loopstb_track.dat")
    acquire, _ = loop(folder, "loopstb_acquire.dat")
    return {"pm_deg": min(track, acquire), "pm_track_deg": track,
            "pm_acquire_deg": acquire, "ugf_track_mhz": crossover / 1e6}


def wakeup(folder):
    return {"wake_us": wake_time(read(folder / "wakeup.dat", ["vout", "vref", "idd", "pd", "vdd"]))}


def pdcur(folder):
    return {"idd_ua": pd_current(read(folder / "pdcur.dat", ["idd"]))}


def startup(folder):
    start, reference = start_time(read(folder / "startup.dat", ["vdd", "pd", "iref", "istart"]))
    return {"start_ns": start, "iref_ua": reference}


BENCHES = {"prbs": prbs, "ac": ac, "noise": noise, "stb": stb, "loopstb": loopstb,
           "wakeup": wakeup, "pdcur": pdcur, "startup": startup}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    if not os.environ.get("SIGNOFF_DIR"):
        print(f"post.py {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = BENCHES[bench](Path(os.environ["SIGNOFF_DIR"]))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"post.py {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
