import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from lna_meas import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

HEADER = ",".join(datasheet.SWEEP_COLUMNS)
GOOD_ROWS = [
    "tt,tt,1.2,-40,12.1,3.2,-11.0,8.1,0.31",
    "tt,tt,1.2,27,11.5,3.6,-11.2,7.7,0.25",
    "tt,tt,1.08,27,11.0,3.7,-11.5,7.2,0.12",
    "ss_hot,ss,1.2,105,8.4,4.8,-12.0,5.9,-0.40",
]


def known_sweep():
    """S-parameters whose |S21| is the frequency in GHz, and other entries far from it."""
    frequency = np.linspace(1e9, 10e9, 91)
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1
    s[:, 0, 1] = 0.01j
    s[:, 1, 0] = frequency / 1e9 * np.exp(-1j * frequency / 3e9)
    s[:, 1, 1] = -0.2
    return frequency, s


def write_sweep(tmp_path, lines):
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# s21 at a frequency

@pytest.mark.parametrize("at_hz, expected", [(4e9, 20 * math.log10(4)), (7e9, 20 * math.log10(7))])
def test_s21_at_grid_point(at_hz, expected):
    frequency, s = known_sweep()
    assert datasheet.s21_db_at(frequency, s, at_hz, "known") == pytest.approx(expected, abs=1e-9)


def test_s21_between_points_is_interpolated():
    frequency, s = known_sweep()
    between = datasheet.s21_db_at(frequency, s, 2.45e9, "known")
    assert 20 * math.log10(2.4) < between < 20 * math.log10(2.5)


def test_s21_outside_sweep_fails():
    frequency, s = known_sweep()
    with pytest.raises(MeasurementError, match="does not cover"):
        datasheet.s21_db_at(frequency, s, 0.5e9, "known")


def test_s21_read_in_deck_column_order(tmp_path, wrdata_writer):
    frequency, s = known_sweep()
    columns = {"s_1_1": s[:, 0, 0], "s_2_1": s[:, 1, 0], "s_1_2": s[:, 0, 1], "s_2_2": s[:, 1, 1]}
    wrdata_writer(tmp_path / "sp.dat", "frequency", frequency, columns)
    frequency, s = datasheet.read_sp_run(tmp_path)
    assert datasheet.s21_db_at(frequency, s, 4e9, "sp.dat") == pytest.approx(20 * math.log10(4), abs=1e-9)


# noise figure

def test_noise_figure_uses_the_deck_temperature(tmp_path, wrdata_writer):
    celsius = 105.0
    frequency = np.array([3.1e9, 4e9, 5e9])
    factor = np.array([2.0, 2.0, 4.0])
    source = 4 * BOLTZMANN * (celsius + 273.15) * 50
    reference = 4 * BOLTZMANN * 290 * 50
    inoise = np.sqrt(source + (factor - 1) * reference)
    columns = {"inoise_spectrum": inoise, "onoise_spectrum": inoise}
    wrdata_writer(tmp_path / "noise.dat", "frequency", frequency, columns)
    (tmp_path / "run.sp").write_text("* run at ss, 1.08 V, 105 C\n.temp 105\n.param vdd=1.08\n")

    frequency, nf = datasheet.read_noise_run(tmp_path)
    assert nf == pytest.approx(10 * np.log10(factor), abs=1e-9)


@pytest.mark.parametrize("deck", ["* no temperature\n", ".temp 27\n.temp 105\n", ".temp hot\n"])
def test_deck_temperature_unreadable(deck):
    with pytest.raises(MeasurementError):
        datasheet.deck_temperature(deck, "run.sp")


# model sweep

def test_sweep_read(tmp_path):
    rows = datasheet.read_sweep(write_sweep(tmp_path, ["# written by the model", HEADER, *GOOD_ROWS]))
    assert len(rows) == 4
    assert rows[3]["corner"] == "ss_hot"
    assert rows[3]["read_error_db"] == -0.40
    temp, s21 = datasheet.sweep_line(rows, "tt", 1.2, "s21_db", "sweep")
    assert list(temp) == [-40, 27]
    assert list(s21) == [12.1, 11.5]


def test_sweep_missing(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        datasheet.read_sweep(tmp_path / "sweep.csv")


@pytest.mark.parametrize(
    "lines, reason",
    [
        ([], "empty"),
        ([HEADER], "no rows"),
        ([HEADER, "tt,tt,1.2,27,11.5,3.6,-11.2,7.7"], "fields"),
        ([HEADER, "tt,tt,1.2,27,11.5,3.6,-11.2,7.7,0.25,1"], "fields"),
        ([HEADER, "tt,tt,1.2,27,eleven,3.6,-11.2,7.7,0.25"], "s21_db"),
        ([HEADER, "tt,tt,1.2,27,11.5,nan,-11.2,7.7,0.25"], "nf_db"),
        ([HEADER, ",tt,1.2,27,11.5,3.6,-11.2,7.7,0.25"], "corner"),
        ([HEADER, GOOD_ROWS[0], GOOD_ROWS[0]], "twice"),
        ([HEADER + ",extra", GOOD_ROWS[0] + ",1"], "exactly"),
    ],
)
def test_sweep_garbled(tmp_path, lines, reason):
    with pytest.raises(MeasurementError, match=reason):
        datasheet.read_sweep(write_sweep(tmp_path, lines))


@pytest.mark.parametrize("column", datasheet.SWEEP_COLUMNS)
def test_sweep_lacking_a_column(tmp_path, column):
    index = datasheet.SWEEP_COLUMNS.index(column)
    lines = []
    for line in [HEADER, *GOOD_ROWS]:
        fields = line.split(",")
        lines.append(",".join(fields[:index] + fields[index + 1:]))
    with pytest.raises(MeasurementError, match=f"no column {column}"):
        datasheet.read_sweep(write_sweep(tmp_path, lines))


def test_sweep_line_absent_supply(tmp_path):
    rows = datasheet.read_sweep(write_sweep(tmp_path, [HEADER, *GOOD_ROWS]))
    with pytest.raises(MeasurementError, match="ss_hot at 1.32 V"):
        datasheet.sweep_line(rows, "ss_hot", 1.32, "s21_db", "sweep")


# detector curve

def test_detector_point_on_the_curve():
    curve = (np.array([-30.0, -20.0, -10.0]), np.array([1e-4, 1e-3, 1e-2]))
    assert datasheet.detector_point(curve, -25.0, "curve") == pytest.approx(10**-3.5)
    with pytest.raises(MeasurementError, match="outside"):
        datasheet.detector_point(curve, -5.0, "curve")
