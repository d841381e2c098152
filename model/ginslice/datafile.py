# ==============================================================================
# datafile.py  Reader for ngspice wrdata tables
# ==============================================================================
from pathlib import Path

import numpy as np

from ginslice import MeasureError


def read(path, columns, scale="time", minimum_rows=2):
    """Columns of a wrdata file by name, the scale first.

    Rows that repeat a scale value (ngspice can write a breakpoint twice) are
    dropped except the last one of each run.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name}: file empty")

    header, rows = lines[0], lines[1:]
    check_header(path.name, header, columns, scale)
    if not rows:
        raise MeasureError(f"{path.name}: no data rows")
    values = parse_rows(path.name, header, rows)

    keep = np.append(np.diff(values[:, 0]) != 0, True)
    values = values[keep]
    if np.any(np.diff(values[:, 0]) <= 0):
        raise MeasureError(f"{path.name}: {scale} is not increasing")
    if len(values) < minimum_rows:
        raise MeasureError(f"{path.name}: {len(values)} rows, at least {minimum_rows} needed")

    return {name: values[:, header.index(name)] for name in [scale, *columns]}


def check_header(name, header, columns, scale):
    if header[0] != scale:
        raise MeasureError(f"{name}: first column is '{header[0]}', expected '{scale}'")
    if len(set(header)) != len(header):
        # A complex vector is written as two columns under one name.
        raise MeasureError(f"{name}: repeated column name in header")
    missing = [column for column in columns if column not in header]
    if missing:
        raise MeasureError(f"{name}: column {', '.join(missing)} missing")


def parse_rows(name, header, rows):
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{name}: line {number} has {len(row)} fields, header has {len(header)}")
    try:
        values = np.array(rows, dtype=float).reshape(len(rows), len(header))
    except ValueError as error:
        raise MeasureError(f"{name}: unreadable number ({error})") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: NaN or infinite value")
    return values
