import math
import os

import numpy as np
from scipy.constants import k as BOLTZMANN

from lna_meas import MeasurementError, band, wrdata

REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
ZERO_CELSIUS = 273.15

# F of a noiseless amplifier is 1 up to rounding, anything clearly below is a wrong input
FACTOR_FLOOR = 1 - 1e-9


def read_temperature(environ=os.environ):
    """Circuit temperature in degrees C from SIGNOFF_TEMP."""
    text = environ.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        raise MeasurementError("SIGNOFF_TEMP is not set, the circuit temperature is needed")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP={text!r} is not a temperature in degrees C") from None
    if not math.isfinite(celsius) or celsius <= -ZERO_CELSIUS:
        raise MeasurementError(f"SIGNOFF_TEMP={text!r} is not a physical temperature in degrees C")
    return celsius


def read_noise(path):
    """Frequency and input-referred noise in V/sqrt(Hz)."""
    frequency, columns = wrdata.read(
        path, scale="frequency", vectors=("inoise_spectrum",), min_rows=2
    )
    inoise = columns["inoise_spectrum"]
    negative = np.flatnonzero(inoise < 0)
    if negative.size:
        raise MeasurementError(f"{path}: negative noise density at {frequency[negative[0]]:g} Hz")
    return frequency, inoise


def noise_factor(frequency, inoise, celsius, source=""):
    """Noise factor referred to a 290 K source.

    ngspice gives inoise as the root spectral density, including the source
    resistor's own noise at the circuit temperature.
    """
    kelvin = celsius + ZERO_CELSIUS
    source_noise = 4 * BOLTZMANN * kelvin * SOURCE_OHMS
    reference_noise = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS
    factor = 1 + (inoise**2 - source_noise) / reference_noise

    low = np.flatnonzero(factor < FACTOR_FLOOR)
    if low.size:
        at = low[0]
        raise MeasurementError(
            f"{source}: noise factor {factor[at]:.6g} below 1 at {frequency[at]:g} Hz,"
            " less noise than the source resistor alone (is inoise squared?)"
        )
    return factor


def nf_max_db(frequency, inoise, celsius, band_limits, source):
    factor = noise_factor(frequency, inoise, celsius, source)
    nf_db = 10 * np.log10(np.maximum(factor, 1.0))
    return float(band.in_band(frequency, nf_db, *band_limits, source).max())
