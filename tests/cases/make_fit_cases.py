#!/usr/bin/env python3
# ==============================================================================
# make_fit_cases.py  Generates the case files of test_fit.py
# ==============================================================================
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent

TRANSIMPEDANCE = 4000.0
NATURAL_FREQUENCY = 700e6
QUALITY = 0.6
EXTRA_POLE = 3e9
ZERO = 5e9

FREQUENCY = np.logspace(5, 10, 5 * 20 + 1)
SHORT = 4


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------
def two_pole(frequency=FREQUENCY):
    """R_T / (1 + s/(Q w0) + s^2/w0^2)."""
    s = 1j * frequency / NATURAL_FREQUENCY
    return TRANSIMPEDANCE / (1 + s / QUALITY + s**2)


def three_pole(frequency=FREQUENCY):
    """The two-pole response with a real pole and a left-half-plane zero."""
    return two_pole(frequency) * (1 + 1j * frequency / ZERO) / (1 + 1j * frequency / EXTRA_POLE)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def table(names, rows):
    """Text in the layout of wrdata with wr_singlescale and wr_vecnames."""
    return "".join([header(names), *map(line, rows)])


def header(names):
    return "".join(f" {name:<17}" for name in names) + "\n"


def line(row):
    return "".join(f"{value: .10e} " for value in row) + "\n"


def response_table(frequency, response):
    return table(["frequency", "zre", "zim"],
                 np.column_stack((frequency, response.real, response.imag)))


def cases():
    """File name and text of every case."""
    short = FREQUENCY[:SHORT]
    response = two_pole(short)
    rows = np.column_stack((short, response.real, response.imag))
    first = header(["frequency", "zre", "zim"])

    # Broken copies of the first rows
    comma = [line(row) for row in rows]
    comma[1] = comma[1].replace(".", ",", 2)
    cut = [line(row) for row in rows]
    cut[2] = line(rows[2, :2])
    swapped = rows[[0, 2, 1, 3]]
    real_only = table(["frequency", "zre"], rows[:, :2])

    return {
        "two_pole.dat": response_table(FREQUENCY, two_pole()),
        "three_pole.dat": response_table(FREQUENCY, three_pole()),
        "non_number.dat": first + "".join(comma),
        "missing_column.dat": first + "".join(cut),
        "no_zim.dat": real_only,
        "not_increasing.dat": table(["frequency", "zre", "zim"], swapped),
        "empty.dat": "",
    }


if __name__ == "__main__":
    for name, text in cases().items():
        (FOLDER / name).write_text(text)
