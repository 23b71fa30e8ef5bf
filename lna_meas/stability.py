import numpy as np

from lna_meas import MeasurementError


def rollett(frequency, s):
    """Rollett K and |delta| at every point of an (n, 2, 2) S-parameter array."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)

    # K has no finite value without reverse transmission, and a real circuit always has some
    zero = np.flatnonzero(loop == 0)
    if zero.size:
        raise MeasurementError(f"S12 S21 is exactly zero at {frequency[zero[0]]:g} Hz")

    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def worst(frequency, k, delta_abs):
    """Lowest K and highest |delta| with the frequencies where they occur."""
    low = int(np.argmin(k))
    high = int(np.argmax(delta_abs))
    return {
        "k_min": float(k[low]),
        "k_min_hz": float(frequency[low]),
        "delta_max": float(delta_abs[high]),
        "delta_max_hz": float(frequency[high]),
    }
