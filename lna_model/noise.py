import math

import numpy as np

from lna_model.amplifier import Z0, series_rc, shunt
from lna_model.parameters import BOLTZMANN

REFERENCE = 290.0


def gate_path_sources(z_cb, y_loi, z_peaking, y_gate, in_cb=0, in_peaking=0, into_loi=0):
    """Current into the inverter output and voltage at the follower gate, the output held at zero.

    in_cb and in_peaking are voltages in series with Cb and with the damped
    Lo, into_loi a current into loi.
    """
    to_gate = 1 / (1 + z_peaking * y_gate)
    y_peaking = y_gate * to_gate
    v_loi = (in_cb - z_cb * y_peaking * in_peaking + z_cb * into_loi) / (1 + z_cb * (y_loi + y_peaking))
    from_output = (y_loi + y_peaking) * v_loi + y_peaking * in_peaking - into_loi
    return -from_output, to_gate * (v_loi + in_peaking)


def noise_figure(p, response, frequency=4e9, breakdown=None):
    """Noise figure in dB from the resistors, the inverter's channel noise and the buffer.

    Noise injected at the inverter output returns to the NMOS gate through cgd,
    so the input, the NMOS gate and the inverter output are solved as three
    nodes for each source in turn, and each output power is set against that of
    the 50 ohm source at 290 K. Every resistor and loss of the signal path up
    to the follower gate counts, each as 4kT times its real part: Rf, the loss
    of Cin and the shunt at rfin, Lg's and Cc's loss, the shunts at the input
    (the level shift) and the NMOS gate (its bias resistor), and Cb's loss,
    Lo's loss with its damping resistor and the shunt at loi. The shunt at the
    follower gate (its bias resistor), everything after the follower but its
    own noise, the pads, which are lossless here, and the bias block add no
    noise.
    """
    omega = 2 * math.pi * frequency
    kt4 = 4 * BOLTZMANN * (p["temp"] + 273.15)
    bounce = response.nodes["bounce"]
    y_ds_p = p["g_ds_p"] + 1j * omega * p["c_ds_p"]

    # source seen from the input node, as a norton current
    y_pad = shunt(p, "rfin", omega) + 1j * omega * p["c_pad_in"]
    z_parallel = 1 / (1 / Z0 + y_pad)
    z_source = series_rc(p["r_cin"], p["c_cin"], omega) + z_parallel
    source_current = (z_parallel / Z0) / z_source

    # kcl at the input, the nmos gate and the inverter output
    y_lg = 1 / (p["r_g"] + 1j * omega * p["l_g"] + series_rc(p["r_cc"], p["c_cc"], omega))
    y_feedback = 1 / p["rf"] + 1j * omega * p["c_gd_p"]
    y_forward = 1 / p["rf"] + 1j * omega * p["c_dg_p"]
    y_cgd_n = 1j * omega * p["c_gd_n"]
    input_self = (
        1 / z_source + shunt(p, "in", omega) + 1j * omega * (p["c_in"] - p["c_gs_p"])
        + 1j * omega * p["c_gs_p"] * (1 - bounce) + 1 / p["rf"] + y_lg
    )
    gate_self = y_lg + 1j * omega * p["c_ng"] + shunt(p, "ng", omega)
    output_self = response.nodes["y_output"]
    nodes = np.array([
        [input_self, -y_lg, -y_feedback],
        [-y_lg, gate_self, -y_cgd_n],
        [p["gm_p"] - (p["gm_p"] + y_ds_p) * bounce - y_forward, p["gm_n"] - 1j * omega * p["c_dg_n"], output_self],
    ])

    def output(into_input, into_gate, into_output):
        return np.linalg.solve(nodes, np.array([into_input, into_gate, into_output]))[2]

    signal = abs(output(source_current, 0, 0)) ** 2 * 4 * BOLTZMANN * REFERENCE * Z0
    feedback = abs(output(1, 0, -1)) ** 2 * kt4 / p["rf"]
    channel = abs(output(0, 0, 1)) ** 2 * p["i2_inverter"]
    gate_loss = abs(output(-y_lg, y_lg, 0)) ** 2 * kt4 * (p["r_g"] + p["r_cc"])

    # cin's loss and the shunt at rfin, then the shunts at the input and the nmos gate
    source_side = (
        abs(output(1 / z_source, 0, 0)) ** 2 * kt4 * p["r_cin"]
        + abs(output(z_parallel / z_source, 0, 0)) ** 2 * kt4 * p["g_rfin_shunt"]
    )
    shunts = (
        abs(output(1, 0, 0)) ** 2 * kt4 * p["g_in_shunt"]
        + abs(output(0, 1, 0)) ** 2 * kt4 * p["g_ng_shunt"]
    )

    # gate path, with the output held and then free, referred back to the inverter output
    path = (response.nodes["z_cb"], shunt(p, "loi", omega), response.nodes["z_peaking"], response.nodes["y_bg"])
    gate_path = 0.0
    for source, density in (
        ({"in_cb": 1}, kt4 * p["r_cb"]),
        ({"in_peaking": 1}, kt4 * response.nodes["z_peaking"].real),
        ({"into_loi": 1}, kt4 * p["g_loi_shunt"]),
    ):
        into_output, at_gate = gate_path_sources(*path, **source)
        gate_path += abs(output(0, 0, into_output) + at_gate / response.gate_divider) ** 2 * density

    # buffer noise at the output, referred back to the inverter output
    y_out_node = p["g_out"] + 1j * omega * p["c_out"] + response.nodes["y_load"]
    to_inverter = abs(response.gate_divider * response.follower) ** 2
    buffer = p["i2_buffer"] / abs(y_out_node) ** 2 / to_inverter

    sources = {
        "feedback": feedback, "channel": channel, "gate_loss": gate_loss, "source_side": source_side,
        "shunts": shunts, "gate_path": gate_path, "buffer": buffer,
    }
    factor = 1 + sum(sources.values()) / signal
    if breakdown is not None:
        breakdown.update({name: float(power / signal) for name, power in sources.items()})
    return float(10 * math.log10(factor))
