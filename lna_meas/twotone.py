import math

import numpy as np

from lna_meas import MeasurementError, wrdata

LOAD_OHMS = 50.0
FLOOR_MARGIN_DB = 20.0


def read_record(path, vector):
    time, columns = wrdata.read(path, scale="time", vectors=(vector,), min_rows=2)
    return time, columns[vector]


def whole_hertz(frequency, name):
    if not (math.isfinite(frequency) and frequency > 0 and frequency == round(frequency)):
        raise MeasurementError(f"{name} = {frequency!r} Hz must be a positive whole number of Hz")
    return int(round(frequency))


def whole_periods(time, period, tstart, least, source, what, kind="period"):
    """First sample, count of whole periods, samples a period and step of a record after tstart.

    The FFT bins fall on the tones only when a period holds a whole number of
    samples, so anything else is refused.
    """
    step = wrdata.uniform_step(time, source)
    per_period = period / step
    slip = abs(per_period - round(per_period)) * time.size / per_period
    if slip > 1e-3:
        raise MeasurementError(
            f"{source}: {per_period:.6f} samples per {period:g} s period,"
            f" {what} would fall between FFT bins"
        )
    per_period = int(round(per_period))

    first = int(np.searchsorted(time, tstart - 1e-6 * step))
    periods = (time.size - first) // per_period
    if periods < least:
        needed = f"one {kind}" if least == 1 else f"{least} whole {kind}s"
        raise MeasurementError(f"{source}: record after {tstart:g} s is shorter than {needed} of {period:g} s")
    return first, periods, per_period, step


def tone_levels(time, voltage, f1, f2, tstart, source):
    """Tone and IM3 powers in dBm into the load, from whole common periods after tstart."""
    hz1 = whole_hertz(f1, "f1")
    hz2 = whole_hertz(f2, "f2")
    if hz1 == hz2:
        raise MeasurementError("f1 and f2 must differ")
    common = math.gcd(hz1, hz2)
    period = 1.0 / common

    first, periods, per_period, step = whole_periods(time, period, tstart, 1, source, "the tones", "common period")
    count = periods * per_period
    spectrum = np.fft.rfft(voltage[first : first + count])

    # bin k sits at k / (count step), so a tone of f Hz lands on bin f / common * periods
    bins = {
        "f1": hz1 // common * periods,
        "f2": hz2 // common * periods,
        "im3_low": (2 * hz1 - hz2) // common * periods,
        "im3_high": (2 * hz2 - hz1) // common * periods,
    }
    for name, index in bins.items():
        if not 0 < index < count // 2:
            raise MeasurementError(
                f"{source}: {name} tone falls outside the FFT range of step {step:g} s"
            )

    magnitude = np.abs(spectrum)
    floor = float(np.median(magnitude[1:]))
    levels = {}
    for name, index in bins.items():
        amplitude = 2 * magnitude[index] / count
        if magnitude[index] <= floor * 10 ** (FLOOR_MARGIN_DB / 20):
            raise MeasurementError(
                f"{source}: {name} at bin {index} is not {FLOOR_MARGIN_DB:g} dB above"
                " the median bin level, too small to measure"
            )
        levels[name] = 10 * np.log10(amplitude**2 / (2 * LOAD_OHMS) / 1e-3)
    return levels


def iip3_dbm(levels, pin_dbm):
    """Input IP3 of the worse side: pin + (P_fund - P_im3) / 2."""
    low = pin_dbm + (levels["f1"] - levels["im3_low"]) / 2
    high = pin_dbm + (levels["f2"] - levels["im3_high"]) / 2
    return float(min(low, high))
