import math

import numpy as np

from lna_meas.compression import available_dbm as source_power_dbm
from lna_model import ModelError

# the polynomial is fitted over this share of the swept input
FIT_SPAN = {"inverter": 0.12, "follower": 0.3}
FIT_ORDER = 5


def polynomial(drive, response, span):
    """First three coefficients of the stage's transfer about its operating point."""
    inside = np.abs(drive) <= span + 1e-12
    if np.count_nonzero(inside) < 4 * FIT_ORDER:
        raise ModelError(f"stage sweep holds {np.count_nonzero(inside)} points within {span} V")
    coefficients = np.polynomial.polynomial.polyfit(drive[inside], response[inside], FIT_ORDER)
    return coefficients[1], coefficients[2], coefficients[3]


def cascade(first, divider, second):
    """Coefficients of two stages in cascade, with a linear divider between them."""
    a1, a2, a3 = first
    b1, b2, b3 = second
    c1 = b1 * divider * a1
    c2 = b1 * divider * a2 + b2 * (divider * a1) ** 2
    c3 = b1 * divider * a3 + 2 * b2 * divider**2 * a1 * a2 + b3 * (divider * a1) ** 3
    return c1, c2, c3


def intercept_amplitude(c1, c3):
    """Input amplitude of the third-order intercept."""
    return math.sqrt(4 / 3 * abs(c1 / c3))


def compression_amplitude(c1, c3):
    """Input amplitude at which the fundamental gain has fallen by 1 dB."""
    return math.sqrt(4 / 3 * abs(c1 / c3) * (1 - 10 ** (-1 / 20)))


def available_dbm(amplitude, input_per_source):
    """Available source power that puts this amplitude at the inverter input."""
    return source_power_dbm(amplitude / abs(input_per_source))
