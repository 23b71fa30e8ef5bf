import numpy as np
import pytest

from lna_meas import MeasurementError, stability, wrdata

PORT_OHMS = 50.0

# a 50 fF coupling capacitor between 100 Mohm and 2 Gohm shunts, nearly open at 10 MHz
FREQUENCY = 10e6
CAPACITANCE = 50e-15
SHUNT_IN = 100e6
SHUNT_OUT = 2e9


def s_from_abcd(a, b, c, d):
    denominator = a + b / PORT_OHMS + c * PORT_OHMS + d
    s = np.empty((1, 2, 2), dtype=complex)
    s[0, 0, 0] = (a + b / PORT_OHMS - c * PORT_OHMS - d) / denominator
    s[0, 0, 1] = 2 * (a * d - b * c) / denominator
    s[0, 1, 0] = 2 / denominator
    s[0, 1, 1] = (-a + b / PORT_OHMS - c * PORT_OHMS + d) / denominator
    return s


def coupling_network():
    reactance = -1 / (2 * np.pi * FREQUENCY * CAPACITANCE)
    series = 1j * reactance
    g_in, g_out = 1 / SHUNT_IN, 1 / SHUNT_OUT
    s = s_from_abcd(1 + series * g_out, series, g_in + g_out + series * g_in * g_out, 1 + series * g_in)

    # pi network with a lossless series arm: K = 1 + 2 G1 G2 X^2
    k_exact = 1 + 2 * g_in * g_out * reactance**2
    return s, k_exact


def k_read_back(tmp_path, wrdata_writer, s, decimals):
    path = tmp_path / f"sp_{decimals}.dat"
    columns = {"s_1_1": s[:, 0, 0], "s_2_1": s[:, 1, 0], "s_1_2": s[:, 0, 1], "s_2_2": s[:, 1, 1]}
    wrdata_writer(path, "frequency", [FREQUENCY], columns, decimals=decimals)

    frequency, columns = wrdata.read(path, scale="frequency")
    s_read = np.empty((1, 2, 2), dtype=complex)
    s_read[0] = [[columns["s_1_1"][0], columns["s_1_2"][0]], [columns["s_2_1"][0], columns["s_2_2"][0]]]
    return stability.rollett(frequency, s_read)[0][0]


def test_k_near_one_matches_closed_form(tmp_path, wrdata_writer):
    s, k_exact = coupling_network()
    assert np.all(np.abs(s[0]) < 1)
    assert abs(s[0, 0, 0]) > 0.99999 and abs(s[0, 1, 1]) > 0.99999
    margin = k_exact - 1
    assert 5e-7 < margin < 2e-6

    assert stability.rollett(np.array([FREQUENCY]), s)[0][0] == pytest.approx(k_exact, abs=1e-8)
    assert k_read_back(tmp_path, wrdata_writer, s, 16) == pytest.approx(k_exact, abs=1e-8)

    # seven significant digits, as a single-precision reader would keep, lose most of the margin
    k_short = k_read_back(tmp_path, wrdata_writer, s, 6)
    assert abs(k_short - k_exact) > margin / 2


def pad_s(loss_db):
    """A matched symmetric pad, so K = (a^2 + 1/a^2) / 2 and |delta| = 1/a^2 with a the voltage loss."""
    through = 10 ** (-loss_db / 20)
    return np.array([[0.0, through], [through, 0.0]], dtype=complex)


def pad_k(loss_db):
    a = 10 ** (loss_db / 20)
    return (a**2 + a**-2) / 2


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_values_found_anywhere(order):
    losses = [1.0, 2.0, 3.0, 6.0]
    if order == "falling":
        losses.reverse()
    frequency = np.array([10e6, 1e9, 5e9, 20e9])
    s = np.stack([pad_s(loss) for loss in losses])

    k, delta_abs = stability.rollett(frequency, s)
    assert k == pytest.approx([pad_k(loss) for loss in losses], rel=1e-12)
    worst = stability.worst(frequency, k, delta_abs)

    # the lowest-loss pad has both the lowest K and the highest |delta|
    at = losses.index(1.0)
    assert worst["k_min"] == pytest.approx(pad_k(1.0), rel=1e-12)
    assert worst["k_min_hz"] == frequency[at]
    assert worst["delta_max"] == pytest.approx(10 ** (-2 / 20), rel=1e-12)
    assert worst["delta_max_hz"] == frequency[at]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_k_and_delta_at_different_points(order):
    frequency = np.array([10e6, 1e9, 20e9])
    k = np.array([1.5, 3.0, 1.2])
    delta_abs = np.array([0.9, 0.2, 0.4])
    if order == "falling":
        k, delta_abs = k[::-1], delta_abs[::-1]
    worst = stability.worst(frequency, k, delta_abs)
    assert worst["k_min"] == 1.2
    assert worst["delta_max"] == 0.9
    assert worst["k_min_hz"] == frequency[list(k).index(1.2)]
    assert worst["delta_max_hz"] == frequency[list(delta_abs).index(0.9)]


def test_zero_reverse_gain_fails():
    s = np.stack([pad_s(3.0), pad_s(3.0)])
    s[1, 0, 1] = 0
    with pytest.raises(MeasurementError, match="exactly zero at 2e\\+10 Hz"):
        stability.rollett(np.array([1e9, 20e9]), s)
