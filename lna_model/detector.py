import math

from scipy.special import i0e

from lna_meas import MeasurementError
from lna_meas import detector as conversion
from lna_meas.compression import source_amplitude
from lna_model import ModelError
from lna_model.parameters import thermal_voltage


def squarer_rise(amplitude, n, temp):
    """DC rise of the squarer's source for a tone of this amplitude at its gate.

    In weak inversion with its bulk on VSS the drain current goes as
    exp((vg/n - vs)/Ut); the sink holds the mean current, so the source rises
    by Ut ln I0(A/(n Ut)), not n Ut ln I0 as for a device with its bulk on
    its source.
    """
    ut = thermal_voltage(temp)
    x = amplitude / (n * ut)
    return ut * (math.log(i0e(x)) + x)


def output_amplitude(s21_db, pin_dbm):
    """Tone amplitude at RFOUT for an available input power from 50 ohm."""
    return 10 ** (s21_db / 20) * source_amplitude(pin_dbm) / 2


def read_error(s21_db, n, tap, temp, pin_dbm, curve, source):
    """Gain read through the conversion curve, less S21, and the rise it reads."""
    rise = squarer_rise(tap * output_amplitude(s21_db, pin_dbm), n, temp)
    try:
        read = conversion.pout_from_dv(curve, rise, source) - pin_dbm
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    return read - s21_db, rise
