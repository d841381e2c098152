# ==============================================================================
# test_datafile.py  Reader for ngspice wrdata tables
# ==============================================================================
import numpy as np
import pytest

from ginslice import MeasureError
from ginslice.datafile import read


def write(folder, text, name="run.dat"):
    path = folder / name
    path.write_text(text)
    return path


# Header and rows as ngspice writes them with wr_singlescale and wr_vecnames
TABLE = (" time              vout              idd              \n"
         " 0.0000000000e+00  8.0000000000e-01  1.0000000000e-02 \n"
         " 1.0000000000e-09  8.1000000000e-01  2.0000000000e-02 \n"
         " 2.0000000000e-09  8.2000000000e-01 -3.0000000000e-02 \n")


# ------------------------------------------------------------------------------
# Good tables
# ------------------------------------------------------------------------------
def test_columns_by_name_scale_first(tmp_path):
    data = read(write(tmp_path, TABLE), ["idd", "vout"])
    assert list(data) == ["time", "idd", "vout"]
    assert np.allclose(data["time"], [0, 1e-9, 2e-9])
    assert np.allclose(data["vout"], [0.80, 0.81, 0.82])
    assert np.allclose(data["idd"], [0.01, 0.02, -0.03])


def test_frequency_scale(tmp_path):
    text = " frequency  zmag \n 1e6 2818 \n 1e7 2817 \n"
    data = read(write(tmp_path, text), ["zmag"], scale="frequency")
    assert np.allclose(data["frequency"], [1e6, 1e7])


def test_repeated_scale_keeps_last_row(tmp_path):
    text = " time vout \n 0 1 \n 1 2 \n 1 3 \n 2 4 \n"
    data = read(write(tmp_path, text), ["vout"])
    assert np.allclose(data["time"], [0, 1, 2])
    assert np.allclose(data["vout"], [1, 3, 4])


# ------------------------------------------------------------------------------
# Broken tables
# ------------------------------------------------------------------------------
BROKEN = {
    "file empty": "\n\n",
    "no data rows": " time vout idd \n",
    "column idd missing": " time vout \n 0 1 \n 1 2 \n",
    "first column is 'frequency'": " frequency vout idd \n 0 1 2 \n 1 2 3 \n",
    "first column is '0'": " 0 0.8 0.01 \n 1e-9 0.8 0.01 \n",
    "repeated column": " time vout vout idd \n 0 1 0 2 \n 1 2 0 3 \n",
    "line 3 has 2 fields": " time vout idd \n 0 1 2 \n 1 2 \n",
    "unreadable number": " time vout idd \n 0 1 2 \n 1 2,5 3 \n",
    "NaN or infinite": " time vout idd \n 0 1 2 \n 1 nan 3 \n",
    "1 rows, at least 2": " time vout idd \n 0 1 2 \n",
    "not increasing": " time vout idd \n 0 1 2 \n 2 2 3 \n 1 3 4 \n",
}


@pytest.mark.parametrize("message", BROKEN)
def test_broken_table_fails(tmp_path, message):
    with pytest.raises(MeasureError, match=message):
        read(write(tmp_path, BROKEN[message]), ["vout", "idd"])


def test_infinite_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="infinite"):
        read(write(tmp_path, " time vout \n 0 1 \n 1 -inf \n"), ["vout"])


def test_rows_collapsing_on_one_time_fail(tmp_path):
    with pytest.raises(MeasureError, match="1 rows"):
        read(write(tmp_path, " time vout \n 0 1 \n 0 2 \n"), ["vout"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.dat: file missing"):
        read(tmp_path / "absent.dat", ["vout"])
