import math

import numpy as np

from lna_model.amplifier import Z0, series_rc, shunt
from lna_model.parameters import BOLTZMANN

REFERENCE = 290.0


def noise_figure(p, response, frequency=4e9, breakdown=None):
    """Noise figure in dB from Rf, the inverter's channel noise, Lg's loss and the buffer.

    Noise injected at the inverter output returns to the NMOS gate through cgd,
    so the input, the NMOS gate and the inverter output are solved as three
    nodes for each source in turn, and each output power is set against that of
    the 50 ohm source at 290 K. The DC blocks, pads and bias resistors add no
    noise here.
    """
    omega = 2 * math.pi * frequency
    kt4 = 4 * BOLTZMANN * (p["temp"] + 273.15)
    bounce = response.nodes["bounce"]

    # source seen from the input node, as a norton current
    y_pad = shunt(p, "rfin", omega) + 1j * omega * p["c_pad_in"]
    z_parallel = 1 / (1 / Z0 + y_pad)
    z_source = series_rc(p["r_cin"], p["c_cin"], omega) + z_parallel
    source_current = (z_parallel / Z0) / z_source

    # kcl at the input, the nmos gate and the inverter output
    y_lg = 1 / (p["r_g"] + 1j * omega * p["l_g"] + series_rc(p["r_cc"], p["c_cc"], omega))
    y_feedback = 1 / p["rf"] + 1j * omega * p["c_gd_p"]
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
        [p["gm_p"] * (1 - bounce) - y_feedback, p["gm_n"] - y_cgd_n, output_self],
    ])

    def output(into_input, into_gate, into_output):
        return np.linalg.solve(nodes, np.array([into_input, into_gate, into_output]))[2]

    signal = abs(output(source_current, 0, 0)) ** 2 * 4 * BOLTZMANN * REFERENCE * Z0
    feedback = abs(output(1, 0, -1)) ** 2 * kt4 / p["rf"]
    channel = abs(output(0, 0, 1)) ** 2 * p["i2_inverter"]
    gate_loss = abs(output(-y_lg, y_lg, 0)) ** 2 * kt4 * p["r_g"]

    # buffer noise at the output, referred back to the inverter output
    y_out_node = p["g_out"] + 1j * omega * p["c_out"] + response.nodes["y_load"]
    to_inverter = abs(response.cb_divider * response.follower) ** 2
    buffer = p["i2_buffer"] / abs(y_out_node) ** 2 / to_inverter

    factor = 1 + (feedback + channel + gate_loss + buffer) / signal
    if breakdown is not None:
        breakdown.update(
            feedback=feedback / signal, channel=channel / signal,
            gate_loss=gate_loss / signal, buffer=buffer / signal,
        )
    return float(10 * math.log10(factor))
