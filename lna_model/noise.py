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
    so the pad, the PMOS gate, lgm, lgo, the NMOS gate and the inverter output
    are solved as six nodes for each source in turn, and each output power is
    set against that of the 50 ohm source at 290 K. Every loss of the signal
    path up to the follower gate counts. A branch of admittance y between two
    nodes adds 4kT Re(y) across them and a shunt g adds 4kT g into its node:
    Rf, Cin, both parts of Lg with the off bypass, Cc, the shunts at the pad,
    the PMOS gate (the level shift), lgm (the 8 k to VSS), lgo and the NMOS
    gate (its bias resistor), and Cb, Lo with its damping resistor and the
    shunt at loi. The shunt at the follower gate (its bias resistor),
    everything after the follower but its own noise and the bias block add no
    noise.
    """
    omega = 2 * math.pi * frequency
    kt4 = 4 * BOLTZMANN * (p["temp"] + 273.15)
    bounce = response.nodes["bounce"]
    y_ds_p = p["g_ds_p"] + 1j * omega * p["c_ds_p"]
    y_cin = 1 / series_rc(p["r_cin"], p["c_cin"], omega)
    y_lg_pad = 1 / response.nodes["z_lg_pad"]
    y_lg = 1 / (p["r_g"] + 1j * omega * p["l_g"])
    y_cc = 1 / series_rc(p["r_cc"], p["c_cc"], omega)

    # stamps of the six nodes
    rfin, pmos_gate, lgm, lgo, nmos_gate, output_node = range(6)
    nodes = np.zeros((6, 6), dtype=complex)
    for a, b, y in ((rfin, pmos_gate, y_cin), (rfin, lgm, y_lg_pad), (lgm, lgo, y_lg), (lgo, nmos_gate, y_cc)):
        nodes[[a, b], [a, b]] += y
        nodes[[a, b], [b, a]] -= y
    nodes[rfin, rfin] += 1 / Z0 + shunt(p, "rfin", omega)
    nodes[lgm, lgm] += shunt(p, "lgm", omega)
    nodes[lgo, lgo] += shunt(p, "lgo", omega)
    nodes[pmos_gate, pmos_gate] += (
        shunt(p, "in", omega) + 1j * omega * (p["c_in"] - p["c_gs_p"]) + 1j * omega * p["c_gs_p"] * (1 - bounce) + 1 / p["rf"]
    )
    nodes[pmos_gate, output_node] = -(1 / p["rf"] + 1j * omega * p["c_gd_p"])
    nodes[nmos_gate, nmos_gate] += 1j * omega * p["c_ng"] + shunt(p, "ng", omega)
    nodes[nmos_gate, output_node] = -1j * omega * p["c_gd_n"]
    nodes[output_node, pmos_gate] = p["gm_p"] - (p["gm_p"] + y_ds_p) * bounce - (1 / p["rf"] + 1j * omega * p["c_dg_p"])
    nodes[output_node, nmos_gate] = p["gm_n"] - 1j * omega * p["c_dg_n"]
    nodes[output_node, output_node] = response.nodes["y_output"]

    def output(*currents):
        """Inverter output for currents (node, amplitude) injected into the nodes."""
        vector = np.zeros(6, dtype=complex)
        for node, current in currents:
            vector[node] += current
        return np.linalg.solve(nodes, vector)[output_node]

    def across(a, b, y):
        return abs(output((a, 1), (b, -1))) ** 2 * kt4 * y.real

    def into(node, g):
        return abs(output((node, 1))) ** 2 * kt4 * g

    signal = abs(output((rfin, 1))) ** 2 * 4 * BOLTZMANN * REFERENCE / Z0
    feedback = abs(output((pmos_gate, 1), (output_node, -1))) ** 2 * kt4 / p["rf"]
    channel = abs(output((output_node, 1))) ** 2 * p["i2_inverter"]
    source_side = across(rfin, pmos_gate, y_cin) + into(rfin, p["g_rfin_shunt"])
    lg_branch = (
        across(rfin, lgm, y_lg_pad) + into(lgm, p["g_lgm_shunt"]) + across(lgm, lgo, y_lg)
        + into(lgo, p["g_lgo_shunt"]) + across(lgo, nmos_gate, y_cc)
    )
    shunts = into(pmos_gate, p["g_in_shunt"]) + into(nmos_gate, p["g_ng_shunt"])

    # gate path, with the output held and then free, referred back to the inverter output
    path = (response.nodes["z_cb"], shunt(p, "loi", omega), response.nodes["z_peaking"], response.nodes["y_bg"])
    gate_path = 0.0
    for source, density in (
        ({"in_cb": 1}, kt4 * p["r_cb"]),
        ({"in_peaking": 1}, kt4 * response.nodes["z_peaking"].real),
        ({"into_loi": 1}, kt4 * p["g_loi_shunt"]),
    ):
        into_output, at_gate = gate_path_sources(*path, **source)
        gate_path += abs(output((output_node, into_output)) + at_gate / response.gate_divider) ** 2 * density

    # buffer noise at the output, referred back to the inverter output
    y_out_node = p["g_out"] + 1j * omega * p["c_out"] + response.nodes["y_load"]
    to_inverter = abs(response.gate_divider * response.follower) ** 2
    buffer = p["i2_buffer"] / abs(y_out_node) ** 2 / to_inverter

    sources = {
        "feedback": feedback, "channel": channel, "lg_branch": lg_branch, "source_side": source_side,
        "shunts": shunts, "gate_path": gate_path, "buffer": buffer,
    }
    factor = 1 + sum(sources.values()) / signal
    if breakdown is not None:
        breakdown.update({name: float(power / signal) for name, power in sources.items()})
    return float(10 * math.log10(factor))
