import json
import math

import numpy as np
import pytest

from lna_model import ModelError, amplifier, compression, detector, noise, parameters

OMEGA = 2 * math.pi * 4e9


def test_inverter_gain_sums_both_transconductances():
    gain = amplifier.inverter_gain(10e-3, 20e-3, 1.0, 0.0, 1e15, 0.0, 0.0, 1 / 500, OMEGA)
    assert gain == pytest.approx(-15.0, rel=1e-9)


def test_inverter_gain_boost_acts_on_nmos_alone():
    gain = amplifier.inverter_gain(10e-3, 20e-3, 2.0, 0.0, 1e15, 0.0, 0.0, 1 / 500, OMEGA)
    assert gain == pytest.approx(-25.0, rel=1e-9)


def test_inverter_gain_supply_bounce_takes_from_pmos():
    gain = amplifier.inverter_gain(10e-3, 20e-3, 1.0, 0.5, 1e15, 0.0, 0.0, 1 / 500, OMEGA)
    assert gain == pytest.approx(-12.5, rel=1e-9)


def test_lg_boost_below_resonance():
    # a coupling capacitor far larger than the gate leaves 1/(1 - (f/f0)^2)
    l_g, c_gate = 2e-9, 200e-15
    f0 = amplifier.lg_resonance(l_g, c_gate)
    boost = amplifier.lg_boost(f0 / 2, l_g, 0.0, 0.0, 1j * 2 * math.pi * (f0 / 2) * c_gate)
    assert boost == pytest.approx(4 / 3, rel=1e-9)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * 200e-15)), rel=1e-12)


def test_lg_boost_at_resonance_is_q():
    l_g, c_gate, r_g = 2e-9, 200e-15, 5.0
    f0 = amplifier.lg_resonance(l_g, c_gate)
    q = 2 * math.pi * f0 * l_g / r_g
    boost = amplifier.lg_boost(f0, l_g, r_g, 0.0, 1j * 2 * math.pi * f0 * c_gate)
    assert boost == pytest.approx(-1j * q, rel=1e-9)


def test_follower_gain_into_50_ohm():
    gain = amplifier.follower_gain(50e-3, 0.0, 60e-3, 0.0, 1 / 50, OMEGA)
    assert gain == pytest.approx(0.625, rel=1e-9)


def test_supply_bounce():
    # 20 mS of pmos, a follower pulling 10 mS worth of drive, 1 S of supply
    assert amplifier.supply_bounce(20e-3, 10e-3, 1.0) == pytest.approx(10e-3 / 1.02, rel=1e-9)


def test_squarer_rise_small_tone():
    ut = parameters.thermal_voltage(27.0)
    x = 10e-3 / (1.5 * ut)
    expected = ut * math.log(1 + x**2 / 4 + x**4 / 64 + x**6 / 2304)
    assert detector.squarer_rise(10e-3, 1.5, 27.0) == pytest.approx(expected, rel=1e-6)
    # bulk on vss: the rise goes as 1/n^2 for a small tone
    ratio = detector.squarer_rise(1e-3, 1.0, 27.0) / detector.squarer_rise(1e-3, 2.0, 27.0)
    assert ratio == pytest.approx(4.0, rel=1e-3)


def test_squarer_rise_large_tone():
    ut = parameters.thermal_voltage(27.0)
    x = 40.0
    expected = ut * (x - 0.5 * math.log(2 * math.pi * x) + math.log(1 + 1 / (8 * x)))
    assert detector.squarer_rise(x * 1.2 * ut, 1.2, 27.0) == pytest.approx(expected, rel=1e-4)


def test_output_amplitude():
    # -30 dBm available is 20 mV of source amplitude, 10 mV matched; 20 dB more gain
    assert detector.output_amplitude(20.0, -30.0) == pytest.approx(0.1, rel=1e-9)


def test_cascade_and_intercept():
    first = (10.0, 0.0, -40.0)
    second = (0.5, 0.0, -0.2)
    c1, c2, c3 = compression.cascade(first, 0.9, second)
    assert c1 == pytest.approx(4.5)
    assert c2 == pytest.approx(0.0)
    assert c3 == pytest.approx(0.5 * 0.9 * -40.0 - 0.2 * 9.0**3)
    amplitude = compression.intercept_amplitude(c1, c3)
    assert amplitude == pytest.approx(math.sqrt(4 / 3 * 4.5 / (18 + 145.8)))
    assert compression.compression_amplitude(c1, c3) / amplitude == pytest.approx(math.sqrt(1 - 10 ** (-0.05)))


def test_cascade_second_order_product():
    c1, c2, c3 = compression.cascade((2.0, 1.0, 0.0), 1.0, (1.0, 3.0, 0.0))
    assert (c1, c2, c3) == pytest.approx((2.0, 1.0 + 12.0, 12.0))


def test_polynomial_recovers_known_coefficients():
    drive = np.linspace(-0.3, 0.3, 301)
    response = -5 * drive + 2 * drive**2 - 30 * drive**3
    assert compression.polynomial(drive, response, 0.2) == pytest.approx((-5, 2, -30), rel=1e-6)


def test_polynomial_needs_points():
    with pytest.raises(ModelError):
        compression.polynomial(np.linspace(-1, 1, 11), np.zeros(11), 0.1)


def test_available_power():
    # 10 mV at the input with half the source amplitude reaching it: 20 mV, -30 dBm
    assert compression.available_dbm(0.01, 0.5) == pytest.approx(-30.0, abs=1e-9)


def feedback_amplifier(temp=16.85):
    """Parameters that leave a bare shunt-feedback stage: Rf 500, G 0.1 S, no capacitance.

    Lg is left out and the NMOS gate has next to no capacitance, so the gate
    follows the input; the huge coupling capacitors pass everything.
    """
    p = {name: 0.0 for name in parameters.PARAMETERS}
    big = 1.0
    p.update(
        temp=temp, vdd=1.2, rf=500.0, gm_n=0.05, gm_p=0.05, g_inv=0.0,
        gm_f=0.05, g_out=0.06, c_cin=big, c_cb=1e-18, c_co=big, c_cc=big,
        c_ng=1e-21, l_g=1e-15, g_bg_shunt=1e-3, g_vdd_shunt=1e12, r_bond=1.0, l_bond=0.0,
        g_nsink=1.0, c_nsink=0.0,
    )
    return p


def test_feedback_noise_figure_known_answer():
    # F - 1 = (Rs/Rf)(1 + G Rs)^2 / (G Rs - Rs/Rf)^2 with the stage at 290 K
    p = feedback_amplifier()
    response = amplifier.solve(p)
    rs, rf, g = 50.0, 500.0, 0.1
    expected = 1 + (rs / rf) * (1 + g * rs) ** 2 / (g * rs - rs / rf) ** 2
    assert noise.noise_figure(p, response) == pytest.approx(10 * math.log10(expected), abs=1e-4)


def test_feedback_noise_figure_channel_noise():
    p = feedback_amplifier()
    kt4 = 4 * parameters.BOLTZMANN * 290.0
    p["i2_inverter"] = kt4 * 0.1
    response = amplifier.solve(p)
    rs, rf, g = 50.0, 500.0, 0.1
    feedback = (rs / rf) * (1 + g * rs) ** 2 / (g * rs - rs / rf) ** 2
    channel = (1 / rs + 1 / rf) ** 2 * 0.1 * rs / (g - 1 / rf) ** 2
    assert noise.noise_figure(p, response) == pytest.approx(10 * math.log10(1 + feedback + channel), abs=1e-4)


def test_feedback_amplifier_match_and_gain():
    # open output, so A = -(G - 1/Rf) Rf and the input is Rf/(1 - A)
    p = feedback_amplifier()
    response = amplifier.solve(p)
    assert response.inverter == pytest.approx(-49.0, abs=1e-2)
    z_in = 1 / response.nodes["y_in"]
    assert z_in.real == pytest.approx(500 / 50, rel=1e-6)


def parameter_file(tmp_path, change=None):
    p = feedback_amplifier()
    path = tmp_path / "parameters.json"
    parameters.write(path, p)
    if change:
        rows = json.loads(path.read_text())
        change(rows)
        path.write_text(json.dumps(rows))
    return path


def test_parameter_file_round_trip(tmp_path):
    assert parameters.read(parameter_file(tmp_path)) == feedback_amplifier()


def test_parameter_file_missing(tmp_path):
    with pytest.raises(ModelError, match="not found"):
        parameters.read(tmp_path / "none.json")


def test_parameter_file_garbled(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"rf": {"value": 500.0}, "gm_n": ')
    with pytest.raises(ModelError, match="can't read"):
        parameters.read(path)


def test_parameter_file_short_a_parameter(tmp_path):
    with pytest.raises(ModelError, match="no gm_n"):
        parameters.read(parameter_file(tmp_path, lambda rows: rows.pop("gm_n")))


def test_parameter_file_value_not_a_number(tmp_path):
    def garble(rows):
        rows["rf"]["value"] = "500 ohm"

    with pytest.raises(ModelError, match="rf"):
        parameters.read(parameter_file(tmp_path, garble))


def test_parameter_file_value_not_finite(tmp_path):
    path = parameter_file(tmp_path)
    path.write_text(path.read_text().replace('"value": 500.0', '"value": NaN', 1))
    with pytest.raises(ModelError, match="rf"):
        parameters.read(path)


def test_bench_needs_signoff(monkeypatch):
    from lna_model import spice

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ModelError, match="SIGNOFF_HEADER"):
        spice.environment()
