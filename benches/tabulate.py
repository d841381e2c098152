#!/usr/bin/env python3
# ==============================================================================
# tabulate.py  Capture margin and offset from printed mismatch figures
# ==============================================================================
"""Usage: tabulate.py CORNER

Reads the figures that `signoff sim benches/outside.toml capture --corner
CORNER --samples N` printed into each sample's run log, and prints the
open-loop offset spread, the capture margin in sigma, the closed-loop offset
as mean plus 3 sigma, and the smallest slice sink current.
"""
import re
import statistics
import sys
from pathlib import Path

RUNS = Path("build/signoff/outside.sim.capture/spec/capture")
NAMES = ("offset_open_mv", "reach_mv", "reach_left_mv", "offset_closed_mv", "sink_min_ua")


def samples(corner):
    folders = sorted(RUNS.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) < 2:
        raise SystemExit(f"tabulate.py: fewer than two samples of {corner} under {RUNS}")
    draws = []
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise SystemExit(f"tabulate.py: {log} missing")
        printed = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), flags=re.MULTILINE))
        missing = [name for name in NAMES if name not in printed]
        if missing:
            raise SystemExit(f"tabulate.py: {log} lacks {', '.join(missing)}")
        draws.append({name: float(printed[name]) for name in NAMES})
    return draws


def main(arguments):
    if len(arguments) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    corner = arguments[0]
    draws = samples(corner)
    column = {name: [draw[name] for draw in draws] for name in NAMES}

    sigma = statistics.stdev(column["offset_open_mv"])
    closed_mean = statistics.mean(column["offset_closed_mv"])
    closed_sigma = statistics.stdev(column["offset_closed_mv"])
    print(f"{corner}: {len(draws)} draws")
    print(f"{corner}: open-loop offset mean {statistics.mean(column['offset_open_mv']):.2f} mV, "
          f"sigma {sigma:.2f} mV")
    print(f"{corner}: smallest reach {min(column['reach_mv']):.1f} mV, capture margin "
          f"{min(column['reach_mv']) / sigma:.2f} sigma, worst draw keeps "
          f"{min(column['reach_left_mv']) / sigma:.2f} sigma")
    print(f"{corner}: closed-loop offset mean {closed_mean:.2f} mV, sigma {closed_sigma:.2f} mV, "
          f"|mean| + 3 sigma {abs(closed_mean) + 3 * closed_sigma:.2f} mV")
    print(f"{corner}: smallest slice sink current {min(column['sink_min_ua']):.2f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
