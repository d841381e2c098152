#!/usr/bin/env python3
# ==============================================================================
# post.py  Bench figures from the simulation data files
# ==============================================================================
import math
import os
import sys
from pathlib import Path

from ginslice import MeasureError, attempt
from ginslice.datafile import read
from ginslice.prbs import eye_figures
from ginslice.response import (input_noise, low_end_gain, phase_margin, return_ratio,
                               slice_figures, transimpedance_figures, worst_transimpedance)
from ginslice.settle import pd_current, power_on_time, start_figures, wake_times

PROBE_COLUMNS = [f"{node}{run}_{part}" for run in (1, 2) for node in ("va", "vb", "ip")
                 for part in ("re", "im")]
AVERAGE_CURRENTS = (0, 42, 100)


def named(figures, name):
    """The same figures, with the file name put before each missing one."""
    return {key: MeasureError(f"{name}: {value}") if isinstance(value, MeasureError) else value
            for key, value in figures.items()}


def prbs(folder):
    return eye_figures(read(folder / "prbs.dat", ["vout", "vref", "idd"]))


def ac(folder):
    figure_sets = []
    for current in AVERAGE_CURRENTS:
        name = f"ac_{current}.dat"
        data = read(folder / name, ["zmag"], scale="frequency")
        try:
            figure_sets.append(named(transimpedance_figures(data["frequency"], data["zmag"]), name))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    return worst_transimpedance(figure_sets)


def noise(folder):
    spectrum = read(folder / "noise.dat", ["onoise"], scale="frequency")
    response = read(folder / "noise_ac.dat", ["zmag"], scale="frequency")
    return {"irn_ua": input_noise(spectrum["frequency"], spectrum["onoise"],
                                  response["frequency"], response["zmag"])}


def slice_response(folder):
    response = read(folder / "slice_ac.dat", ["zmag"], scale="frequency")
    spectrum = read(folder / "slice_noise.dat", ["onoise"], scale="frequency")
    figures = slice_figures(response["frequency"], response["zmag"])
    figures["irn_ua"] = input_noise(spectrum["frequency"], spectrum["onoise"],
                                    response["frequency"], response["zmag"])
    return figures


def loop(folder, name):
    """Loop gain at the low end, and phase margin with crossover or why there is none."""
    data = read(folder / name, PROBE_COLUMNS, scale="frequency")
    try:
        ratio = return_ratio(data)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    margin = attempt(phase_margin, data["frequency"], ratio)
    if isinstance(margin, MeasureError):
        margin = (MeasureError(f"{name}: {margin}"),) * 2
    return low_end_gain(ratio), *margin


def stb(folder):
    _, margin, crossover = loop(folder, "stb.dat")
    return {"pm_deg": margin, "ugf_mhz": scaled(crossover, 1e-6)}


def loopstb(folder):
    track_gain, track, crossover = loop(folder, "loopstb_track.dat")
    acquire_gain, acquire, _ = loop(folder, "loopstb_acquire.dat")
    margins = [margin for margin in (track, acquire) if isinstance(margin, MeasureError)]
    return {"pm_deg": margins[0] if margins else min(track, acquire), "pm_track_deg": track,
            "pm_acquire_deg": acquire, "ugf_track_mhz": scaled(crossover, 1e-6),
            "lowend_gain_db": min(track_gain, acquire_gain)}


def scaled(value, factor):
    return value if isinstance(value, MeasureError) else value * factor


def wakeup(folder):
    times = wake_times(read(folder / "wakeup.dat", ["vout", "vref", "idd", "pd", "vdd"]))
    missing = [time for time in times if isinstance(time, MeasureError)]
    figures = {"wake_us": missing[0] if missing else max(times)}
    figures.update({f"wake_{number}_us": value for number, value in enumerate(times, start=1)})
    return figures


def poweron(folder):
    return {"settle_us": power_on_time(read(folder / "poweron.dat", ["vout", "vref", "idd", "vdd"]))}


def pdcur(folder):
    return {"idd_ua": pd_current(read(folder / "pdcur.dat", ["idd"]))}


def startup(folder):
    return start_figures(read(folder / "startup.dat", ["vdd", "pd", "iref", "istart"]))


BENCHES = {"prbs": prbs, "ac": ac, "noise": noise, "stb": stb, "loopstb": loopstb,
           "wakeup": wakeup, "pdcur": pdcur, "startup": startup, "slice": slice_response,
           "poweron": poweron}


def main(arguments):
    """Prints every figure that can be measured.

    A figure that cannot be measured is left out and its reason goes to
    stderr, so its row reads as not measured while the other rows of the run
    keep their values. Unreadable data prints nothing and exits 1.
    """
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    if not os.environ.get("SIGNOFF_DIR"):
        print(f"post.py {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = BENCHES[bench](Path(os.environ["SIGNOFF_DIR"]))
    except MeasureError as error:
        print(f"post.py {bench}: {error}", file=sys.stderr)
        return 1

    measured = {}
    for name, value in figures.items():
        if not isinstance(value, MeasureError) and not math.isfinite(value):
            value = MeasureError("not finite")
        if isinstance(value, MeasureError):
            print(f"post.py {bench}: {name} not measured: {value}", file=sys.stderr)
        else:
            measured[name] = value
    if not measured:
        return 1
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
