import csv
import math
from pathlib import Path

import numpy as np

from lna_meas import MeasurementError, wrdata

HEADER = ["pout_dbm", "dv_v"]
FREQUENCY_TOLERANCE = 1.0
MIN_WINDOW_SAMPLES = 10


def check_curve(pout_dbm, dv_v, source):
    if len(pout_dbm) < 2:
        raise MeasurementError(f"{source}: conversion curve needs at least two rows")
    if np.any(dv_v <= 0):
        raise MeasurementError(f"{source}: conversion curve has a dv_v that is not positive")
    if np.any(np.diff(pout_dbm) <= 0):
        raise MeasurementError(f"{source}: pout_dbm must rise strictly from row to row")
    if np.any(np.diff(dv_v) <= 0):
        raise MeasurementError(f"{source}: dv_v must rise strictly with pout_dbm")


def write_curve(path, pairs, generator):
    """Write (pout_dbm, dv_v) pairs as a conversion curve, sorted by pout_dbm."""
    rows = sorted((float(pout), float(dv)) for pout, dv in pairs)
    pout_dbm = np.array([pout for pout, _ in rows])
    dv_v = np.array([dv for _, dv in rows])
    if not (np.all(np.isfinite(pout_dbm)) and np.all(np.isfinite(dv_v))):
        raise MeasurementError(f"{path}: conversion curve values must be finite")
    check_curve(pout_dbm, dv_v, path)

    with open(path, "w", newline="") as stream:
        stream.write(f"# written by {generator}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(HEADER)
        for pout, dv in rows:
            writer.writerow([repr(pout), repr(dv)])


def read_curve(path):
    """Rows of a conversion curve CSV as (pout_dbm, dv_v) arrays."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: conversion curve not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: can't read ({error})") from None

    numbered = [
        (number, line)
        for number, line in enumerate(lines, start=1)
        if line.strip() and not line.lstrip().startswith("#")
    ]
    if not numbered:
        raise MeasurementError(f"{path}: conversion curve is empty")
    number, header = numbered[0]
    if [name.strip() for name in header.split(",")] != HEADER:
        raise MeasurementError(f"{path}:{number}: header must be {','.join(HEADER)}")

    pout_dbm = []
    dv_v = []
    for number, line in numbered[1:]:
        fields = line.split(",")
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where 2 are needed")
        try:
            pout, dv = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {line.strip()!r} is not two numbers") from None
        if not (math.isfinite(pout) and math.isfinite(dv)):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        pout_dbm.append(pout)
        dv_v.append(dv)

    pout_dbm = np.array(pout_dbm)
    dv_v = np.array(dv_v)
    check_curve(pout_dbm, dv_v, path)
    return pout_dbm, dv_v


def pout_from_dv(curve, dv, source):
    """Output power for a detector voltage, linear in log10(dv) between curve rows."""
    pout_dbm, dv_v = curve
    if not dv > 0:
        raise MeasurementError(f"detector reads dv = {dv:.6g} V, the tone must raise the output")
    if not dv_v[0] <= dv <= dv_v[-1]:
        raise MeasurementError(
            f"{source}: dv = {dv:.6g} V outside the curve, {dv_v[0]:.6g} to {dv_v[-1]:.6g} V"
        )
    return float(np.interp(np.log10(dv), np.log10(dv_v), pout_dbm))


def s21_db_at(path, frequency_hz):
    frequency, columns = wrdata.read(path, scale="frequency", complex_vectors=("s_2_1",))
    match = np.flatnonzero(np.abs(frequency - frequency_hz) <= FREQUENCY_TOLERANCE)
    if not match.size:
        raise MeasurementError(f"{path}: no point at {frequency_hz:g} Hz")
    magnitude = abs(columns["s_2_1"][match[0]])
    if magnitude == 0:
        raise MeasurementError(f"{path}: S21 is exactly zero at {frequency_hz:g} Hz")
    return float(20 * np.log10(magnitude))


def read_detector(path):
    time, columns = wrdata.read(path, scale="time", vectors=("vdet",), min_rows=2)
    return time, columns["vdet"]


def window_mean(time, voltage, window, source):
    start, stop = window
    if not start < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is not rising")
    step = wrdata.uniform_step(time, source)
    if start < time[0] - step / 2 or stop > time[-1] + step / 2:
        raise MeasurementError(
            f"{source}: window {start:g} to {stop:g} s outside the record {time[0]:g} to {time[-1]:g} s"
        )
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MIN_WINDOW_SAMPLES:
        raise MeasurementError(f"{source}: window {start:g} to {stop:g} s holds too few samples")
    return float(voltage[inside].mean())


def gain_figures(s21_db, dv, curve, pin_dbm, source):
    gain_read = pout_from_dv(curve, dv, source) - pin_dbm
    return {
        "s21_4g_db": s21_db,
        "gain_read_db": gain_read,
        "gain_error_db": abs(gain_read - s21_db),
    }


def curve_margins(curve, pout_dbm):
    """Output power read through the curve, and its distance from the curve's lowest and top rows."""
    pout_rows, _ = curve
    return {
        "pout_read_dbm": float(pout_dbm),
        "floor_margin_db": float(pout_dbm - pout_rows[0]),
        "top_margin_db": float(pout_rows[-1] - pout_dbm),
    }
