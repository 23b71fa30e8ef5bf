import numpy as np

from lna_meas import MeasurementError

# sweep end points written by ngspice can miss the nominal value in the last digits
TOLERANCE = 1e-9


def check_limits(low, high, what):
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
        raise MeasurementError(f"{what} {low:g} to {high:g} Hz is not a rising pair of positive frequencies")


def check_covers(frequency, low, high, source):
    if frequency[0] > low * (1 + TOLERANCE) or frequency[-1] < high * (1 - TOLERANCE):
        raise MeasurementError(
            f"{source}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz"
            f" does not cover {low:g} to {high:g} Hz"
        )


def in_band(frequency, values, low, high, source):
    """Values from low to high, the band edges interpolated linearly in frequency."""
    check_limits(low, high, "band")
    check_covers(frequency, low, high, source)
    low = max(low, frequency[0])
    high = min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    edges = np.interp([low, high], frequency, values)
    return np.concatenate(([edges[0]], values[inside], [edges[1]]))


def in_sweep(frequency, start, stop, source):
    """Mask of the points from start to stop, after checking the sweep reaches both."""
    check_limits(start, stop, "sweep")
    check_covers(frequency, start, stop, source)
    return (frequency >= start * (1 - TOLERANCE)) & (frequency <= stop * (1 + TOLERANCE))
