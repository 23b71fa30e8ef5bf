import re

import numpy as np
import pytest

from lna_meas import MeasurementError, wrdata


def test_complex_pairs_and_full_precision(tmp_path, wrdata_writer):
    rng = np.random.default_rng(7)
    frequency = np.array([1e7, 2e7, 3e7])
    s21 = rng.standard_normal(3) + 1j * rng.standard_normal(3)
    gain = rng.standard_normal(3)
    path = tmp_path / "a.dat"
    wrdata_writer(path, "frequency", frequency, {"s_2_1": s21, "gain": gain})

    scale, columns = wrdata.read(path, scale="frequency", vectors=["gain"], complex_vectors=["s_2_1"])
    assert scale.dtype == np.float64 and columns["s_2_1"].dtype == np.complex128
    assert np.array_equal(scale, frequency)
    assert np.array_equal(columns["s_2_1"], s21)
    assert np.array_equal(columns["gain"], gain)


def test_reads_ngspice_layout(tmp_path):
    path = tmp_path / "b.dat"
    path.write_text(
        " time                    v(rfout)               \n"
        " 0.0000000000000000e+00  0.0000000000000000e+00 \n"
        " 9.9999999999999998e-13  5.0884983013027340e-03 \n"
    )
    time, columns = wrdata.read(path, scale="time", vectors=["v(rfout)"])
    assert time[1] == 9.9999999999999998e-13
    assert columns["v(rfout)"][1] == 5.0884983013027340e-03


ROW = " 1.0e+00 2.0e+00 3.0e+00 4.0e+00\n"

BAD = {
    "scale complex": (" frequency frequency a b\n" + ROW, "scale frequency must be a single real column"),
    "name split": (" frequency a b a\n" + ROW, "vector a appears more than once"),
    "scale only": (" frequency\n 1.0e+00\n", "no vector after the scale"),
    "numbers first": (ROW + ROW, "no header of vector names"),
    "wrong scale": (" time a b c\n" + ROW, "scale is time, expected frequency"),
    "missing vector": (" frequency a b c\n" + ROW, "vector v missing"),
    "real given complex": (" frequency v v c\n" + ROW, "vector v is not real"),
    "extra column": (
        " frequency v b c\n" + ROW.replace("\n", " 5.0e+00\n"),
        ":2: 5 columns where the header names 4",
    ),
    "blank inside": (" frequency v b c\n" + ROW + "\n" + ROW, ":3: blank line inside the data"),
    "repeated frequency": (" frequency v b c\n" + ROW + ROW, ":3: frequency does not rise strictly"),
    "comma": (" frequency v b c\n" + ROW.replace("2.0e+00", "2,0e+00"), ":2: '2,0e+00' is not a number"),
    "nan": (" frequency v b c\n" + ROW.replace("2.0e+00", "NaN"), ":2: non-finite value NaN"),
    "inf": (" frequency v b c\n" + ROW.replace("2.0e+00", "-inf"), ":2: non-finite value -inf"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_file_names_the_fault(tmp_path, case):
    text, message = BAD[case]
    path = tmp_path / "c.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=re.escape(message)) as caught:
        wrdata.read(path, scale="frequency", vectors=["v"])
    assert str(caught.value).startswith(str(path))


def test_too_few_rows(tmp_path):
    path = tmp_path / "d.dat"
    path.write_text(" frequency v\n 1.0e+00 2.0e+00\n")
    with pytest.raises(MeasurementError, match="1 data rows, at least 2 needed"):
        wrdata.read(path, min_rows=2)


def test_trailing_blank_lines_allowed(tmp_path):
    path = tmp_path / "e.dat"
    path.write_text(" frequency v\n 1.0e+00 2.0e+00\n\n\n")
    scale, columns = wrdata.read(path)
    assert list(columns["v"]) == [2.0]
