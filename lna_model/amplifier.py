import math
from dataclasses import dataclass

Z0 = 50.0
MILLER_ITERATIONS = 40


def series_rc(r, c, omega):
    return r + 1 / (1j * omega * c)


def shunt(p, node, omega):
    return p[f"g_{node}_shunt"] + 1j * omega * p[f"c_{node}_shunt"]


def lg_resonance(l_g, c_gate):
    """Series resonance of Lg with the gate capacitance behind it, 1/(2 pi sqrt(L C))."""
    return 1 / (2 * math.pi * math.sqrt(l_g * c_gate))


def lg_branch(z_lg_pad, y_lgm, z_lg, y_lgo, z_coupling, y_gate):
    """NMOS gate voltage over the pad voltage, and the branch's admittance at the pad.

    The branch is a ladder from the pad: xlgpad with the off bypass across it,
    the shunt at lgm, xlg, the shunt at lgo, Cc and the gate. With no shunts
    and no bypass it is one series circuit, and a lossless gate capacitance C
    behind Cc sees k/(1 - (f/f0)^2 + j (f/f0)/Q), k being the Cc divider and
    f0 that of both parts of Lg. The miller term makes the gate admittance
    complex, so the ladder is kept whole.
    """
    z_gate = 1 / y_gate
    to_gate = z_gate / (z_coupling + z_gate)
    y_lgo_total = y_lgo + 1 / (z_coupling + z_gate)
    to_lgo = 1 / (1 + z_lg * y_lgo_total)
    y_lgm_total = y_lgm + y_lgo_total * to_lgo
    to_lgm = 1 / (1 + z_lg_pad * y_lgm_total)
    return to_lgm * to_lgo * to_gate, y_lgm_total * to_lgm


def supply_admittance(p, pin, omega):
    """A supply pin's own bank, and its bond wire and pad to the bench's source."""
    return shunt(p, pin, omega) + 1 / (p[f"r_bond_{pin}"] + 1j * omega * p[f"l_bond_{pin}"])


def follower_gain(gm_f, c_sg_f, g_out, c_out, y_load, omega, y_drain=0.0, c_gd_f=0.0, y_supply=None):
    """Source follower into its load admittance: output and VDDO over the gate voltage.

    c_sg_f is the forward capacitance from the gate to the output. The drain
    current gm_f (v_g - v_out) + y_drain (v_vddo - v_out) +
    j omega c_gd_f (v_vddo - v_g) returns through VDDO, which its own bank and
    bond wire hold to y_supply. y_drain is gds, cds and the well junction from
    VDDO to the output. With y_supply None, VDDO is held.
    """
    drive = gm_f + 1j * omega * c_sg_f
    y_node = g_out + 1j * omega * c_out + y_load
    if y_supply is None:
        return drive / y_node, 0.0
    y_gd = 1j * omega * c_gd_f

    # kcl at the output and at vddo
    y_vddo = y_supply + y_drain + y_gd
    determinant = y_node * y_vddo - y_drain * (gm_f + y_drain)
    output = (drive * y_vddo + y_drain * (y_gd - gm_f)) / determinant
    vddo = (y_node * (y_gd - gm_f) + (gm_f + y_drain) * drive) / determinant
    return output, vddo


def bridged_inductor(l, r, g_across, c_across, omega):
    """An inductor with its loss, bridged by g + j omega c: z/(1 + z y).

    Lo with its damping resistor, and xlgpad with the off bypass switch.
    """
    z_inductor = r + 1j * omega * l
    return z_inductor / (1 + z_inductor * (g_across + 1j * omega * c_across))


def input_admittance(p, gain, bounce, omega):
    """PMOS gate node: its shunt, cgs with the VDD bounce, and Rf with cgd times (1 - A)."""
    return (
        shunt(p, "in", omega)
        + 1j * omega * (p["c_in"] - p["c_gd_p"] - p["c_gs_p"])
        + 1j * omega * p["c_gs_p"] * (1 - bounce)
        + (1 / p["rf"] + 1j * omega * p["c_gd_p"]) * (1 - gain)
    )


def gate_path(z_cb, y_loi, z_peaking, y_gate):
    """Follower gate over inverter output, and the admittance the path loads the inverter with.

    Cb runs to loi, which has its own shunt, and Lo with its damping runs on
    to the gate. Nothing is divided by an admittance, so an open gate or a
    zero Lo is a valid input.
    """
    to_gate = 1 / (1 + z_peaking * y_gate)
    y_loi_total = y_loi + y_gate * to_gate
    to_loi = 1 / (1 + z_cb * y_loi_total)
    return to_loi * to_gate, y_loi_total * to_loi


def inverter_gain(gm_p, gm_n, boost, bounce, rf, c_dg_p, c_dg_n, y_output, omega, y_ds_p=0.0):
    """Inverter output over its input: both transconductances into the output node.

    y_output is every admittance at the output, rf and the gate-drain
    capacitances included. c_dg_p and c_dg_n are the forward capacitances from
    each gate to the output, which differ from the gate-drain capacitances by
    the channel's transcapacitance. The PMOS gate is the input and its source
    moves by bounce times the input, which adds gm_p and y_ds_p times the move
    to its current; the NMOS gate sees the Lg boost.
    """
    pmos = gm_p - (gm_p + y_ds_p) * bounce
    drive = (pmos - 1 / rf - 1j * omega * c_dg_p) + (gm_n - 1j * omega * c_dg_n) * boost
    return -drive / y_output


@dataclass
class Response:
    s21: complex
    s11: complex
    inverter: complex
    boost: complex
    follower: complex
    gate_divider: complex
    f0: float
    nodes: dict


def solve(p, frequency=4e9):
    """S21 and S11 of the whole amplifier between 50 ohm ports."""
    omega = 2 * math.pi * frequency

    # output side: rfout node, co, follower
    y_rfout = 1 / Z0 + shunt(p, "rfout", omega)
    z_co = series_rc(p["r_co"], p["c_co"], omega)
    y_load = shunt(p, "out", omega) + 1 / (z_co + 1 / y_rfout)
    y_sink_gate = sink_gate_admittance(p, omega)
    y_drain = p["g_ds_f"] + p["g_iso"] + 1j * omega * (p["c_ds_f"] + p["c_iso"])
    a_follower, output_bounce = follower_gain(
        p["gm_f"], p["c_sg_f"], p["g_out"], p["c_out"], y_load + y_sink_gate, omega,
        y_drain, p["c_gd_f"], supply_admittance(p, "vddo", omega),
    )
    out_to_rfout = (1 / y_rfout) / (z_co + 1 / y_rfout)

    # buffer gate through cb and the damped lo, with the miller shares of cgs and cgd
    y_bg = (
        shunt(p, "bg", omega)
        + 1j * omega * (p["c_bg"] - p["c_gs_f"] - p["c_gd_f"])
        + 1j * omega * p["c_gs_f"] * (1 - a_follower)
        + 1j * omega * p["c_gd_f"] * (1 - output_bounce)
    )
    z_cb = series_rc(p["r_cb"], p["c_cb"], omega)
    z_peaking = bridged_inductor(p["l_o"], p["r_o"], p["g_rlo"], p["c_rlo"], omega)
    gate_divider, y_gate_path = gate_path(z_cb, shunt(p, "loi", omega), z_peaking, y_bg)

    # inverter, with the miller share of cgd at the nmos gate
    y_output = p["g_inv"] + 1 / p["rf"] + 1j * omega * p["c_inv"] + shunt(p, "inv", omega) + y_gate_path
    y_supply = supply_admittance(p, "vdd", omega)
    y_ds_p = p["g_ds_p"] + 1j * omega * p["c_ds_p"]

    # both gates from the pad: cin to the pmos gate, the lg branch to the nmos gate
    z_cin = series_rc(p["r_cin"], p["c_cin"], omega)
    z_cc = series_rc(p["r_cc"], p["c_cc"], omega)
    z_lg_pad = bridged_inductor(p["l_g_pad"], p["r_g_pad"], p["g_bypass"], p["c_bypass"], omega)
    branch = (z_lg_pad, shunt(p, "lgm", omega), p["r_g"] + 1j * omega * p["l_g"], shunt(p, "lgo", omega), z_cc)
    gain = -(p["gm_n"] + p["gm_p"]) / y_output
    boost = 1.0
    for _ in range(MILLER_ITERATIONS):
        bounce = supply_bounce(p["gm_p"], y_ds_p, gain, y_supply)
        y_gate = gate_admittance(p, gain / boost, omega)
        pad_to_gate, y_lg_branch = lg_branch(*branch, y_gate)
        y_in = input_admittance(p, gain, bounce, omega)
        in_per_rfin = 1 / (1 + z_cin * y_in)
        # the boost stays NMOS gate over PMOS gate, the input of the inverter gain
        boost = pad_to_gate / in_per_rfin
        gain = inverter_gain(
            p["gm_p"], p["gm_n"], boost, bounce, p["rf"], p["c_dg_p"], p["c_dg_n"], y_output, omega, y_ds_p
        )
    c_gate = (y_gate / (1j * omega)).real
    f0 = lg_resonance(p["l_g_pad"] + p["l_g"], p["c_cc"] * c_gate / (p["c_cc"] + c_gate))

    # pad: its shunt, cin into the pmos gate, the lg branch
    y_rfin = shunt(p, "rfin", omega) + y_in * in_per_rfin + y_lg_branch
    z_rfin = 1 / y_rfin
    s11 = (z_rfin - Z0) / (z_rfin + Z0)
    rfin_per_source = z_rfin / (z_rfin + Z0)

    s21 = 2 * rfin_per_source * in_per_rfin * gain * gate_divider * a_follower * out_to_rfout
    nodes = {
        "y_in": y_in, "y_rfin": y_rfin, "y_output": y_output, "y_load": y_load, "y_rfout": y_rfout,
        "z_cin": z_cin, "z_co": z_co, "y_gate": y_gate, "in_per_source": rfin_per_source * in_per_rfin,
        "z_cb": z_cb, "z_peaking": z_peaking, "y_bg": y_bg, "z_lg_pad": z_lg_pad, "y_lg_branch": y_lg_branch,
        "bounce": bounce, "output_bounce": output_bounce * gate_divider * gain,
    }
    return Response(s21, s11, gain, boost, a_follower, gate_divider, f0, nodes)


def sink_gate_admittance(p, omega):
    """Extra load at the output: the sink's gate is held only by its mirror,
    so cgd lifts it with the output and the sink's gm follows."""
    lift = 1j * omega * p["c_gd_sink"] / (p["g_nsink"] + 1j * omega * p["c_nsink"])
    return (p["gm_sink"] - 1j * omega * p["c_gd_sink"]) * lift


def supply_bounce(gm_p, y_ds_p, gain, y_supply):
    """VDD over the input voltage.

    The PMOS draws gm_p (v_vdd - v_in) + y_ds_p (v_vdd - v_inv) from VDD,
    which its own bank and bond wire hold only to y_supply. The follower's
    current returns through VDDO and does not reach VDD.
    """
    return (gm_p + y_ds_p * gain) / (y_supply + gm_p + y_ds_p)


def gate_admittance(p, gate_gain, omega):
    """NMOS gate node: its gate, wire and bias resistor, and cgd times (1 - v_inv/v_ng)."""
    miller = 1j * omega * p["c_gd_n"] * (1 - gate_gain)
    return 1j * omega * (p["c_ng"] - p["c_gd_n"]) + miller + shunt(p, "ng", omega)


def db(value):
    return 20 * math.log10(abs(value))
