import math

import numpy as np

from lna_meas import MeasurementError, twotone

SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
COMPRESSION_DB = 1.0
MIN_PERIODS = 4


def available_dbm(amplitude):
    """Available power of a source of this peak EMF behind 50 ohm."""
    return float(10 * np.log10(amplitude**2 / (8 * SOURCE_OHMS) / 1e-3))


def source_amplitude(pin_dbm):
    """Peak EMF behind 50 ohm that makes pin_dbm available."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10))


def load_dbm(amplitude):
    """Power of a sinusoid of this peak amplitude across the 50 ohm load."""
    return float(10 * np.log10(amplitude**2 / (2 * LOAD_OHMS) / 1e-3))


def tone_amplitude(time, voltage, frequency, tstart, source):
    """Peak amplitude at frequency, from whole periods after tstart."""
    hertz = twotone.whole_hertz(frequency, "frequency")
    first, periods, per_period, step = twotone.whole_periods(
        time, 1.0 / hertz, tstart, MIN_PERIODS, source, "the tone"
    )
    count = periods * per_period
    if not periods < count // 2:
        raise MeasurementError(f"{source}: tone falls outside the FFT range of step {step:g} s")

    # the tone lands on bin `periods`, because the window holds exactly that many
    magnitude = np.abs(np.fft.rfft(voltage[first : first + count]))
    floor = float(np.median(magnitude[1:]))
    if magnitude[periods] <= floor * 10 ** (twotone.FLOOR_MARGIN_DB / 20):
        raise MeasurementError(
            f"{source}: tone at bin {periods} is not {twotone.FLOOR_MARGIN_DB:g} dB above"
            " the median bin level, too small to measure"
        )
    return float(2 * magnitude[periods] / count)


def one_db_point(pin_dbm, gain_db):
    """Small-signal gain (at the lowest level) and the input power where gain is 1 dB below it.

    The input power is interpolated linearly between the two levels that straddle
    the first fall of 1 dB.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if pin_dbm.shape != gain_db.shape or pin_dbm.ndim != 1:
        raise MeasurementError("input powers and gains must be two lists of the same length")
    if pin_dbm.size < 2:
        raise MeasurementError(f"{pin_dbm.size} levels, at least 2 needed")
    if not (np.all(np.isfinite(pin_dbm)) and np.all(np.isfinite(gain_db))):
        raise MeasurementError("input powers and gains must be finite")
    if np.any(np.diff(pin_dbm) <= 0):
        raise MeasurementError("input powers must rise strictly")

    small_signal = float(gain_db[0])
    target = small_signal - COMPRESSION_DB
    below = np.flatnonzero(gain_db <= target)
    if not below.size:
        raise MeasurementError(
            f"gain falls by at most {small_signal - gain_db.min():.3g} dB up to {pin_dbm[-1]:g} dBm,"
            f" compression of {COMPRESSION_DB:g} dB is not reached"
        )
    index = int(below[0])
    fraction = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
    return small_signal, float(pin_dbm[index - 1] + fraction * (pin_dbm[index] - pin_dbm[index - 1]))

