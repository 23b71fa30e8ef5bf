import json
import math
from pathlib import Path

import numpy as np
import pytest

from lna_model import ModelError, amplifier, blocks, compression, detector, netlist, noise, parameters

OMEGA = 2 * math.pi * 4e9
STAGE2_TOP = Path(__file__).resolve().parent / "cases" / "top_stage2.spice"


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
    # both parts of lg in series and a coupling capacitor far larger than the gate leave 1/(1 - (f/f0)^2)
    l_pad, l_g, c_gate = 0.4e-9, 2.05e-9, 200e-15
    f0 = amplifier.lg_resonance(l_pad + l_g, c_gate)
    omega = 2 * math.pi * f0 / 2
    boost, _ = amplifier.lg_branch(1j * omega * l_pad, 0.0, 1j * omega * l_g, 0.0, 0.0, 1j * omega * c_gate)
    assert boost == pytest.approx(4 / 3, rel=1e-9)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(2.45e-9 * 200e-15)), rel=1e-12)


def test_lg_boost_at_resonance_is_q():
    l_pad, l_g, c_gate, r_pad, r_g = 0.4e-9, 2.05e-9, 200e-15, 1.0, 4.0
    f0 = amplifier.lg_resonance(l_pad + l_g, c_gate)
    omega = 2 * math.pi * f0
    q = omega * (l_pad + l_g) / (r_pad + r_g)
    boost, _ = amplifier.lg_branch(r_pad + 1j * omega * l_pad, 0.0, r_g + 1j * omega * l_g, 0.0, 0.0, 1j * omega * c_gate)
    assert boost == pytest.approx(-1j * q, rel=1e-9)


def test_lg_branch_admittance_is_the_series_circuit():
    z_pad, z_g, z_cc = 1 + 1j * OMEGA * 0.4e-9, 4 + 1j * OMEGA * 2.05e-9, amplifier.series_rc(0.5, 2e-12, OMEGA)
    y_gate = 1e-4 + 1j * OMEGA * 200e-15
    boost, branch = amplifier.lg_branch(z_pad, 0.0, z_g, 0.0, z_cc, y_gate)
    assert branch == pytest.approx(1 / (z_pad + z_g + z_cc + 1 / y_gate), rel=1e-12)
    assert boost == pytest.approx(branch / y_gate, rel=1e-12)


def test_lg_branch_bypass_off_doubles_xlgpad():
    # an off switch that resonates with xlgpad at sqrt(2) f makes it look twice its size at f
    l_pad, l_g, c_gate = 0.4e-9, 2.05e-9, 200e-15
    c_bypass = 1 / (2 * OMEGA**2 * l_pad)
    z_pad = amplifier.bridged_inductor(l_pad, 0.0, 0.0, c_bypass, OMEGA)
    assert z_pad == pytest.approx(2j * OMEGA * l_pad, rel=1e-12)
    boost, _ = amplifier.lg_branch(z_pad, 0.0, 1j * OMEGA * l_g, 0.0, 0.0, 1j * OMEGA * c_gate)
    assert boost == pytest.approx(1 / (1 - OMEGA**2 * (2 * l_pad + l_g) * c_gate), rel=1e-9)


def test_lg_branch_shunt_at_lgm():
    # with xlg and cc shorted, the 8 k at lgm sits beside the gate behind xlgpad
    l_pad, c_gate, g_lgm = 0.4e-9, 200e-15, 1 / 8000
    z_pad = 1j * OMEGA * l_pad
    boost, branch = amplifier.lg_branch(z_pad, g_lgm, 0.0, 0.0, 0.0, 1j * OMEGA * c_gate)
    y_node = g_lgm + 1j * OMEGA * c_gate
    assert boost == pytest.approx(1 / (1 + z_pad * y_node), rel=1e-12)
    assert branch == pytest.approx(1 / (z_pad + 1 / y_node), rel=1e-12)


def test_follower_gain_into_50_ohm():
    gain, vddo = amplifier.follower_gain(50e-3, 0.0, 60e-3, 0.0, 1 / 50, OMEGA)
    assert gain == pytest.approx(0.625, rel=1e-9)
    assert vddo == 0.0


def test_follower_gain_on_a_moving_supply():
    # gds 10 mS to a 1 S supply: kcl at the output and at vddo by hand
    gm, gds, y_supply, y_node = 50e-3, 10e-3, 1.0, 70e-3 + 1 / 50
    gain, vddo = amplifier.follower_gain(gm, 0.0, 70e-3, 0.0, 1 / 50, OMEGA, gds, 0.0, y_supply)
    assert y_node * gain == pytest.approx(gm + gds * vddo, rel=1e-9)
    drain_current = gm * (1 - gain) + gds * (vddo - gain)
    assert y_supply * vddo + drain_current == pytest.approx(0.0, abs=1e-12)
    held, _ = amplifier.follower_gain(gm, 0.0, 70e-3, 0.0, 1 / 50, OMEGA, gds, 0.0, 1e12)
    assert abs(gain) < abs(held)


def test_supply_bounce():
    # 20 mS of pmos and 1 S of supply
    assert amplifier.supply_bounce(20e-3, 0.0, -10.0, 1.0) == pytest.approx(20e-3 / 1.02, rel=1e-9)


def test_supply_bounce_pmos_drain():
    # 4 mS of pmos gds under a gain of -5 cancels its 20 mS
    assert amplifier.supply_bounce(20e-3, 4e-3, -5.0, 1.0) == pytest.approx(0.0, abs=1e-15)


def test_inverter_gain_pmos_drain_on_a_moving_supply():
    gain = amplifier.inverter_gain(10e-3, 20e-3, 1.0, 0.5, 1e15, 0.0, 0.0, 1 / 500, OMEGA, 2e-3)
    assert gain == pytest.approx(-(5e-3 - 1e-3 + 20e-3) * 500, rel=1e-9)


def test_gate_path_without_lo_is_the_cb_divider():
    z_cb = amplifier.series_rc(0.7, 3e-12, OMEGA)
    y_gate = 1e-4 + 1j * OMEGA * 150e-15
    z_peaking = amplifier.bridged_inductor(0.0, 0.0, 0.0, 0.0, OMEGA)
    divider, branch = amplifier.gate_path(z_cb, 0.0, z_peaking, y_gate)
    assert divider == pytest.approx((1 / y_gate) / (z_cb + 1 / y_gate), rel=1e-12)
    assert branch == pytest.approx(1 / (z_cb + 1 / y_gate), rel=1e-12)


def test_gate_path_series_lc_into_a_capacitor():
    l_o, c_series, c_gate = 2.1e-9, 3e-12, 150e-15
    z_peaking = amplifier.bridged_inductor(l_o, 0.0, 0.0, 0.0, OMEGA)
    divider, _ = amplifier.gate_path(amplifier.series_rc(0.0, c_series, OMEGA), 0.0, z_peaking, 1j * OMEGA * c_gate)
    assert divider == pytest.approx(1 / (1 - OMEGA**2 * l_o * c_gate + c_gate / c_series), rel=1e-12)


def test_gate_path_follows_lo():
    c_series, c_gate = 3e-12, 150e-15

    def divider(l_o):
        z_peaking = amplifier.bridged_inductor(l_o, 0.0, 0.0, 0.0, OMEGA)
        return amplifier.gate_path(amplifier.series_rc(0.0, c_series, OMEGA), 0.0, z_peaking, 1j * OMEGA * c_gate)[0]

    # 4.2 nH and 150 fF resonate near 6.3 GHz, so the peaking grows
    assert divider(4.2e-9) == pytest.approx(1 / (1 - OMEGA**2 * 4.2e-9 * c_gate + c_gate / c_series), rel=1e-12)
    assert abs(divider(4.2e-9)) > 1.25 * abs(divider(2.1e-9))


def test_bridged_inductor_damped():
    # omega L equal to R: j R R / (R + j R) = R (1 + j) / 2
    r = 100.0
    z = amplifier.bridged_inductor(r / OMEGA, 0.0, 1 / r, 0.0, OMEGA)
    assert z == pytest.approx(r * (1 + 1j) / 2, rel=1e-12)
    # the damping and lo's own loss
    z = amplifier.bridged_inductor(2.1e-9, 6.6, 1 / r, 0.0, OMEGA)
    z_inductor = 6.6 + 1j * OMEGA * 2.1e-9
    assert z == pytest.approx(z_inductor * r / (z_inductor + r), rel=1e-12)


def test_gate_path_shunt_at_loi():
    # cb into loi with a shunt there, lo shorted: the gate and the shunt in parallel
    z_cb = amplifier.series_rc(0.0, 3e-12, OMEGA)
    y_loi, y_gate = 1j * OMEGA * 20e-15, 1j * OMEGA * 150e-15
    divider, branch = amplifier.gate_path(z_cb, y_loi, 0.0, y_gate)
    assert divider == pytest.approx(1 / (1 + z_cb * (y_loi + y_gate)), rel=1e-12)
    assert branch == pytest.approx(1 / (z_cb + 1 / (y_loi + y_gate)), rel=1e-12)


def test_gate_path_noise_in_series_with_cb_acts_as_the_output():
    z_cb = amplifier.series_rc(0.7, 3e-12, OMEGA)
    z_peaking = amplifier.bridged_inductor(2.1e-9, 6.6, 1e-2, 0.0, OMEGA)
    y_loi, y_gate = 1e-5 + 1j * OMEGA * 20e-15, 1e-4 + 1j * OMEGA * 150e-15
    divider, branch = amplifier.gate_path(z_cb, y_loi, z_peaking, y_gate)
    into_output, at_gate = noise.gate_path_sources(z_cb, y_loi, z_peaking, y_gate, in_cb=1)
    assert at_gate == pytest.approx(divider, rel=1e-12)
    assert into_output == pytest.approx(-branch, rel=1e-12)


def test_gate_path_noise_in_series_with_lo():
    # lo's source with the output held: loi sees the gate through lo, the gate the rest
    z_cb = amplifier.series_rc(0.0, 3e-12, OMEGA)
    z_peaking = amplifier.bridged_inductor(2.1e-9, 0.0, 0.0, 0.0, OMEGA)
    y_gate = 1j * OMEGA * 150e-15
    _, at_gate = noise.gate_path_sources(z_cb, 0.0, z_peaking, y_gate, in_peaking=1)
    z_gate = 1 / y_gate
    assert at_gate == pytest.approx(z_gate / (z_cb + z_peaking + z_gate), rel=1e-12)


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
    follows the pad; the huge coupling capacitors pass everything.
    """
    p = {name: 0.0 for name in parameters.table()}
    big = 1.0
    p.update(
        temp=temp, vdd=1.2, rf=500.0, gm_n=0.05, gm_p=0.05, g_inv=0.0,
        gm_f=0.05, g_out=0.06, c_cin=big, c_cb=1e-18, c_co=big, c_cc=big,
        c_ng=1e-21, l_g=1e-15, l_g_pad=1e-15, g_bg_shunt=1e-3, g_nsink=1.0, c_nsink=0.0,
    )
    for pin in blocks.supplies():
        p.update({f"g_{pin}_shunt": 1e12, f"r_bond_{pin}": 1.0})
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


@pytest.mark.parametrize(
    "name, shunt",
    [("g_in_shunt", 1 / 1600), ("g_lgm_shunt", 1 / 8000)],
    ids=["level_shift", "lgm_8k"],
)
def test_feedback_noise_figure_input_shunt(name, shunt):
    # a shunt g at the input: Rf's term grows with (1/Rs + G + g)^2 and the shunt
    # adds g Rs. With lg left out, the 8 k at lgm is such a shunt too.
    p = feedback_amplifier()
    p[name] = shunt
    response = amplifier.solve(p)
    rs, rf, g = 50.0, 500.0, 0.1
    feedback = rf * rs * (1 / rs + g + shunt) ** 2 / (g * rf - 1) ** 2
    expected = 1 + feedback + shunt * rs
    assert noise.noise_figure(p, response) == pytest.approx(10 * math.log10(expected), abs=1e-4)


def test_feedback_noise_figure_dc_block_loss():
    # r in cin feeds the pmos gate alone, the nmos gate sitting on the pad: the
    # stage draws I = (G vs + gm_p e_r)/D, D = 1 + gm_p r + G Rs, from the source,
    # and the output is vs + e_r - (Rs + r + Rf) I - Rf i_f
    p = feedback_amplifier()
    p["r_cin"] = 2.0
    response = amplifier.solve(p)
    rs, rf, gm_p, g, r = 50.0, 500.0, 0.05, 0.1, 2.0
    d = 1 + gm_p * r + g * rs
    source = 1 - (rs + r + rf) * g / d
    loss = 1 - (rs + r + rf) * gm_p / d
    expected = 1 + (loss**2 * r + rf) / (source**2 * rs)
    assert noise.noise_figure(p, response) == pytest.approx(10 * math.log10(expected), abs=1e-4)


def test_feedback_amplifier_match_and_gain():
    # open output, so A = -(G - 1/Rf) Rf and the input is Rf/(1 - A)
    p = feedback_amplifier()
    response = amplifier.solve(p)
    assert response.inverter == pytest.approx(-49.0, abs=1e-2)
    z_in = 1 / response.nodes["y_rfin"]
    assert z_in.real == pytest.approx(500 / 50, rel=1e-6)


def test_solve_carries_lo_to_the_follower_gate():
    p = feedback_amplifier()
    p.update(c_cb=3e-12, c_bg=150e-15, g_bg_shunt=0.0, r_o=0.0, g_rlo=0.0, c_rlo=0.0)
    y_gate = 1j * OMEGA * 150e-15
    results = {}
    for l_o in (2.1e-9, 4.2e-9):
        response = amplifier.solve(dict(p, l_o=l_o))
        expected = 1 / (1 + (amplifier.series_rc(0.0, 3e-12, OMEGA) + 1j * OMEGA * l_o) * y_gate)
        assert response.gate_divider == pytest.approx(expected, rel=1e-9)
        results[l_o] = response.s21
    assert abs(amplifier.db(results[4.2e-9]) - amplifier.db(results[2.1e-9])) > 1.0


class BlockFigures(dict):
    """Block-run admittances that read zero wherever a test sets nothing, except those taken away."""

    absent = ()

    def __missing__(self, key):
        if key in self.absent or not key.endswith(("_re", "_im")):
            raise KeyError(key)
        return 0.0


def block_figures():
    figures = BlockFigures(noise_inv=1e-22, noise_out=1e-22, inverter_n_ids=5.8e-3, follower_ids=7e-3)

    def element(prefix, a, b, admittance):
        figures[f"{prefix}_{a}_{b}_1_re"] = -admittance.real
        figures[f"{prefix}_{a}_{b}_1_im"] = -admittance.imag

    figures["c_in_inv_0_re"] = -1 / 800
    for series, (a, b) in parameters.SERIES.items():
        element("coupling", a, b, 1j * OMEGA * 3e-12)
    element("coupling", "loi", "bg", 1 / 100 + 0j)
    element("lgpad", "rfin", "lgm", 1 / (1.3 + 1j * OMEGA * 0.4e-9))
    element("lg", "lgm", "lgo", 1 / (6.4 + 1j * OMEGA * 2.05e-9))
    element("lo", "loi", "bg", 1 / (6.6 + 1j * OMEGA * 2.1e-9))
    return figures


WHOLE = {"iref": 96e-6, "squarer_ids": 1.4e-6, "squarer_gm": 3.5e-5, "tap_ratio": 0.47}
WHOLE.update({f"{name}_{pin}": value for pin in blocks.supplies() for name, value in blocks.BOND_WIRE.items()})


def test_fit_reads_each_inductor_and_the_damping():
    p = parameters.fit(WHOLE, block_figures(), 1.2, 27.0)
    assert p["l_g_pad"] == pytest.approx(0.4e-9, rel=1e-9)
    assert p["r_g_pad"] == pytest.approx(1.3, rel=1e-9)
    assert p["l_g"] == pytest.approx(2.05e-9, rel=1e-9)
    assert p["r_g"] == pytest.approx(6.4, rel=1e-9)
    assert p["l_o"] == pytest.approx(2.1e-9, rel=1e-9)
    assert p["r_o"] == pytest.approx(6.6, rel=1e-9)
    assert p["g_rlo"] == pytest.approx(0.01, rel=1e-9)
    assert p["c_cb"] == pytest.approx(3e-12, rel=1e-9)
    assert p["rf"] == pytest.approx(800, rel=1e-9)


def test_fit_refuses_a_zero_admittance():
    figures = block_figures()
    figures["coupling_inv_loi_1_im"] = 0.0
    with pytest.raises(ModelError, match="cb"):
        parameters.fit(WHOLE, figures, 1.2, 27.0)


def test_fit_refuses_a_missing_admittance():
    figures = block_figures()
    figures.absent = ("lo_loi_bg_1_re",)
    del figures["lo_loi_bg_1_re"]
    with pytest.raises(ModelError, match="no admittance"):
        parameters.fit(WHOLE, figures, 1.2, 27.0)


def test_fit_refuses_a_capacitor_for_lo():
    figures = block_figures()
    figures["lo_loi_bg_1_re"] = 0.0
    figures["lo_loi_bg_1_im"] = -OMEGA * 1e-12
    with pytest.raises(ModelError, match="xlo"):
        parameters.fit(WHOLE, figures, 1.2, 27.0)


def test_fit_refuses_a_squarer_without_gm():
    with pytest.raises(ModelError, match="squarer gm"):
        parameters.fit(dict(WHOLE, squarer_gm=0.0), block_figures(), 1.2, 27.0)


def test_model_nodes_are_the_schematic_signal_nodes():
    assert set(parameters.MODEL_NODES) <= set(blocks.signal_nodes())
    assert {"vdd", "vddo"} <= set(blocks.supplies())
    for name in ("xcore", "xcoupling", "xlgpad", "xlg", "xbypass", "xlo"):
        nodes, model, _ = netlist.instance(blocks.TOP, name)
        assert len(nodes) == len(netlist.ports(f"circuits/{model}.spice", model))


EXTRACTED = """* lna_detector, extracted by Magic
.subckt lna_core vdd vss in
X4 vdd tap out vss sg13_lv_nmos w=2.5u l=1u
.ends lna_core
.subckt lna_detector vdd vss rfout detb detp detn
X3 detp vss cap_cmim l=20u w=20u
X13 vdd rep detn vss sg13_lv_nmos ad=0.85p w=2.5u l=1u
X19 vdd tap detp vss sg13_lv_nmos ad=0.85p w=2.5u l=1u
X21 tap vdd vss rhigh l=36u w=0.5u b=0
.ends lna_detector
"""


def test_squarer_found_by_its_gate_in_an_extracted_netlist(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(EXTRACTED)
    assert netlist.device_on(path, "lna_detector", "sg13_lv_nmos", 1, "tap") == "x19"
    assert netlist.device_on(path, "lna_detector", "sg13_lv_nmos", 1, "rep") == "x13"


def test_squarer_found_by_name_in_the_schematic():
    found = netlist.device_on("circuits/lna_detector.spice", "lna_detector", "sg13_lv_nmos", 1, "tap")
    assert found == "xmsq"


@pytest.mark.parametrize("text", ["", EXTRACTED.replace("vdd tap detp", "vdd rep2 detp"),
                                  EXTRACTED.replace(".subckt lna_detector", ".subckt lna_other")],
                         ids=["empty", "no gate on tap", "no detector"])
def test_squarer_missing_fails(tmp_path, text):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    with pytest.raises(ModelError, match="no sg13_lv_nmos in lna_detector"):
        netlist.device_on(path, "lna_detector", "sg13_lv_nmos", 1, "tap")


def test_each_inductor_block_carries_its_own_inductance():
    for name, prefix in blocks.INDUCTORS.items():
        _, _, instance_parameters = netlist.instance(blocks.TOP, name)
        line = blocks.block(prefix, name)
        assert "l=" in instance_parameters
        assert line.split()[-1] == instance_parameters.split()[-1]
        assert line.split()[1].startswith(f"{prefix}_")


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


def test_every_supply_pin_has_its_own_bond_wire():
    text = blocks.pin_drives(netlist.ports(blocks.TOP, "lna"), 1.2, False)
    for pin in blocks.supplies():
        assert f"l{pin} {pin}_sup {pin}_bond 1e-09" in text
        assert f"r{pin} {pin}_bond {pin} 0.3" in text
    assert "vvss vss 0 0" in text
    assert "vvsso vsso 0 0" in text


def test_a_further_control_pin_is_driven_low():
    text = blocks.pin_drives(("vdd", "vss", "rfin", "rfout", "te", "extra", "detp", "detn"), 1.2, True)
    assert "vte tedrv 0 1.2" in text
    assert "vextra extradrv 0 0" in text
    assert "rextra extradrv extra 1k" in text


def test_core_grounds_sit_on_ground():
    nodes, _, _ = netlist.instance(blocks.TOP, "xcore")
    line = blocks.block("c", "xcore").split()
    for net, node in zip(nodes, line[1:]):
        assert node == ("0" if net.startswith("vss") else f"c_{net}")


def test_fit_refuses_a_top_level_without_a_model_node(monkeypatch):
    nodes = tuple(node for node in blocks.signal_nodes() if node != "lgm")
    monkeypatch.setattr(blocks, "signal_nodes", lambda: nodes)
    with pytest.raises(ModelError, match="no signal node lgm"):
        parameters.fit(WHOLE, block_figures(), 1.2, 27.0)


def test_fit_refuses_an_inductor_moved(monkeypatch):
    nets = blocks.nets
    monkeypatch.setattr(blocks, "nets", lambda name: ("in", "lgm") if name == "xlgpad" else nets(name))
    with pytest.raises(ModelError, match="xlgpad joins in and lgm"):
        parameters.fit(WHOLE, block_figures(), 1.2, 27.0)


def test_networks_of_the_top_level():
    found = blocks.networks()
    assert found["bypass"] == (("xbypass",), ("rfin", "lgm"))
    assert found["padin"] == (("xpadin",), ("rfin",))
    assert found["detector"] == (("xdetector",), ("vdd", "rfout"))
    assert not {"nbias", "pdb"} & set(found["coupling"][1])
    assert {"hgon", "nbias", "pdb"} <= set(blocks.held_nets())
    assert not {"xcore", "xbias", "xswitch", *blocks.INDUCTORS} & {name for names, _ in found.values() for name in names}


def test_fit_sums_the_networks_at_the_pad():
    # 80 fF of pad, 50 fF of cin's bottom plate and 5 fF of the switch's junction
    figures = block_figures()
    figures["padin_rfin_rfin_1_im"] = OMEGA * 80e-15
    figures["coupling_rfin_rfin_1_im"] = OMEGA * (3e-12 + 50e-15)
    figures["bypass_rfin_rfin_1_im"] = OMEGA * (10e-15 + 5e-15)
    figures["bypass_rfin_lgm_1_im"] = -OMEGA * 10e-15
    figures["bypass_lgm_rfin_1_im"] = -OMEGA * 10e-15
    figures["bypass_lgm_lgm_1_re"] = 1 / 8000
    figures["bypass_lgm_lgm_1_im"] = OMEGA * (10e-15 + 20e-15)
    p = parameters.fit(WHOLE, figures, 1.2, 27.0)
    assert p["c_rfin_shunt"] == pytest.approx(135e-15, rel=1e-9)
    assert p["c_bypass"] == pytest.approx(10e-15, rel=1e-9)
    assert p["g_lgm_shunt"] == pytest.approx(1 / 8000, rel=1e-9)
    assert p["c_lgm_shunt"] == pytest.approx(20e-15, rel=1e-9)
    assert p["c_cin"] == pytest.approx(3e-12, rel=1e-9)


@pytest.fixture
def stage2_top(monkeypatch):
    monkeypatch.setattr(blocks, "TOP", str(STAGE2_TOP))


def test_an_extra_stage_is_one_network(stage2_top):
    names, ports = blocks.networks()["stage2"]
    assert names == ("xstage2", "xlg2", "xlp2", "xloh")
    assert ports == ("vddo", "inv", "out")
    assert {"hgon", "hgoff", "stage2_bias"} <= set(blocks.held_nets())
    assert set(blocks.signal_nodes()) == set(parameters.MODEL_NODES)


def test_an_extra_stage_deck_leaves_its_own_nets_free(stage2_top):
    names, _ = blocks.networks()["stage2"]
    v = {node: 0.5 for node in blocks.probed_nodes()}
    deck = blocks.network_deck("stage2", names, v)
    assert "xstage2 0 stage2_vddo 0 stage2_inv stage2_hgon stage2_stage2_bias" in deck
    assert "vstage2_inv stage2_inv 0 dc 0.5 ac 0" in deck
    assert "vstage2_hgon stage2_hgon 0 dc 0.5\n" in deck
    for net in ("stage2_in", "stage2_gate", "stage2_peak", "loh", "bgh"):
        assert f"vstage2_{net} " not in deck


def test_fit_takes_an_extra_stage_at_inv_and_out(stage2_top):
    # a tenth of a femtofarad from inv to out stays a shunt at both ends
    figures = block_figures()
    figures["coupling_inv_inv_1_im"] = OMEGA * 3e-12
    figures["coupling_out_out_1_im"] = OMEGA * 3e-12
    figures["stage2_inv_inv_1_im"] = OMEGA * 100e-15
    figures["stage2_out_out_1_im"] = OMEGA * 300e-15
    figures["stage2_out_vddo_1_im"] = -OMEGA * 200e-15
    figures["stage2_inv_out_1_im"] = -OMEGA * 0.1e-15
    p = parameters.fit(WHOLE, figures, 1.2, 27.0)
    assert p["c_inv_shunt"] == pytest.approx(100e-15, rel=1e-9)
    assert p["c_out_shunt"] == pytest.approx(300e-15, rel=1e-9)
    assert p["c_iso"] == pytest.approx(200e-15, rel=1e-9)


def test_fit_refuses_an_element_the_equations_lack(stage2_top):
    figures = block_figures()
    figures["stage2_inv_out_1_im"] = -OMEGA * 10e-15
    with pytest.raises(ModelError, match="xstage2, xlg2, xlp2, xloh join inv and out"):
        parameters.fit(WHOLE, figures, 1.2, 27.0)


def test_fit_reads_forward_capacitances_apart():
    figures = block_figures()
    figures["c_in_inv_1_im"] = -OMEGA * 40e-15
    figures["c_inv_in_1_im"] = -OMEGA * 60e-15
    figures["c_out_bg_1_im"] = -OMEGA * 120e-15
    figures["c_bg_out_1_im"] = -OMEGA * 160e-15
    p = parameters.fit(WHOLE, figures, 1.2, 27.0)
    assert p["c_gd_p"] == pytest.approx(40e-15, rel=1e-9)
    assert p["c_dg_p"] == pytest.approx(60e-15, rel=1e-9)
    assert p["c_gs_f"] == pytest.approx(160e-15, rel=1e-9)
    assert p["c_sg_f"] == pytest.approx(120e-15, rel=1e-9)
