from pathlib import Path

import numpy as np
import skrf

from lna_meas import MeasurementError, band, stability, wrdata

PORT_OHMS = 50.0
NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")


def read_sp(path):
    """Frequency and an (n, 2, 2) S-parameter array from a wrdata file."""
    frequency, columns = wrdata.read(path, scale="frequency", complex_vectors=NAMES, min_rows=2)
    s = np.empty((frequency.size, 2, 2), dtype=np.complex128)
    s[:, 0, 0] = columns["s_1_1"]
    s[:, 0, 1] = columns["s_1_2"]
    s[:, 1, 0] = columns["s_2_1"]
    s[:, 1, 1] = columns["s_2_2"]
    return frequency, s


def magnitude_db(frequency, values, name):
    magnitude = np.abs(values)
    zero = np.flatnonzero(magnitude == 0)
    if zero.size:
        raise MeasurementError(f"{name} is exactly zero at {frequency[zero[0]]:g} Hz")
    return 20 * np.log10(magnitude)


def figures(frequency, s, band_limits, sweep_limits, source):
    """Band and whole-sweep figures of an amplifier's S-parameters."""
    low, high = band_limits
    s21 = band.in_band(frequency, magnitude_db(frequency, s[:, 1, 0], "S21"), low, high, source)
    s11 = band.in_band(frequency, magnitude_db(frequency, s[:, 0, 0], "S11"), low, high, source)
    s22 = band.in_band(frequency, magnitude_db(frequency, s[:, 1, 1], "S22"), low, high, source)

    sweep = band.in_sweep(frequency, *sweep_limits, source)
    k, delta_abs = stability.rollett(frequency[sweep], s[sweep])
    worst = stability.worst(frequency[sweep], k, delta_abs)

    return {
        "s21_min_db": float(s21.min()),
        "s21_ripple_db": float(s21.max() - s21.min()),
        "s11_max_db": float(s11.max()),
        "s22_max_db": float(s22.max()),
        "k_min": worst["k_min"],
        "delta_max": worst["delta_max"],
    }


def write_touchstone(path, frequency, s):
    path = Path(path)
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=PORT_OHMS
    )
    try:
        network.write_touchstone(filename=path.stem, dir=path.parent)
    except OSError as error:
        raise MeasurementError(f"{path}: can't write ({error})") from None
