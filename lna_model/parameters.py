import json
import math
from pathlib import Path

from lna_model import ModelError, blocks
from lna_model.blocks import FREQUENCY

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
# below this a node pair of a block run has no element between them
MIN_ADMITTANCE = 1e-9

# lna_coupling: series elements with the nodes they join, and the nodes whose
# shunts the equations read; a shunt is fitted at every port it has
SERIES = {"cin": ("rfin", "in"), "cc": ("lgo", "ng"), "cb": ("inv", "loi"), "co": ("out", "rfout")}
MODEL_NODES = ("rfin", "in", "ng", "inv", "loi", "bg", "out", "rfout", "vdd", "vddo")
DAMPING = ("loi", "bg")
# the well junction from the follower's output to its own supply
ISOLATION = ("out", "vddo")
# inductor instances of the top level and the suffix of their parameters
INDUCTORS = {"xlg": "g", "xlo": "o"}

# name: (unit, block run that gives it)
PARAMETERS = {
    "temp": ("C", "corner"),
    "vdd": ("V", "corner"),
    "gm_n": ("S", "core, Y(inv, ng) at 100 MHz"),
    "gm_p": ("S", "core, Y(inv, in) at 100 MHz, with 1/rf added back"),
    "rf": ("ohm", "core, Y(in, inv) at 100 MHz"),
    "g_inv": ("S", "core, Y(inv, inv) at 100 MHz, less 1/rf"),
    "c_inv": ("F", "core, Y(inv, inv) at 4 GHz"),
    "c_in": ("F", "core, Y(in, in) at 4 GHz"),
    "c_gd_p": ("F", "core, Y(in, inv) at 4 GHz"),
    "c_dg_p": ("F", "core, Y(inv, in) at 4 GHz"),
    "c_gs_p": ("F", "core, Y(in, vdd) at 4 GHz"),
    "g_ds_p": ("S", "core, Y(vdd, inv) at 100 MHz"),
    "c_ds_p": ("F", "core, Y(vdd, inv) at 4 GHz"),
    "c_ng": ("F", "core, Y(ng, ng) at 4 GHz"),
    "c_gd_n": ("F", "core, Y(ng, inv) at 4 GHz"),
    "c_dg_n": ("F", "core, Y(inv, ng) at 4 GHz"),
    "gm_f": ("S", "core, Y(out, bg) at 100 MHz"),
    "g_ds_f": ("S", "core, Y(out, vddo) at 100 MHz"),
    "c_ds_f": ("F", "core, Y(out, vddo) at 4 GHz"),
    "c_gd_f": ("F", "core, Y(bg, vddo) at 4 GHz"),
    "g_out": ("S", "core, Y(out, out) at 100 MHz"),
    "c_out": ("F", "core, Y(out, out) at 4 GHz"),
    "c_bg": ("F", "core, Y(bg, bg) at 4 GHz"),
    "c_gs_f": ("F", "core, Y(bg, out) at 4 GHz"),
    "c_sg_f": ("F", "core, Y(out, bg) at 4 GHz"),
    "gm_sink": ("S", "core, Y(out, nsink) at 100 MHz"),
    "c_gd_sink": ("F", "core, Y(nsink, out) at 4 GHz"),
    "g_nsink": ("S", "core, Y(nsink, nsink) at 100 MHz"),
    "c_nsink": ("F", "core, Y(nsink, nsink) at 4 GHz"),
    "l_g": ("H", "xlg, lna_ind at its own l, Y(in, lgo) at 4 GHz"),
    "r_g": ("ohm", "xlg, lna_ind at its own l, Y(in, lgo) at 4 GHz"),
    "l_o": ("H", "xlo, lna_ind at its own l, Y(loi, bg) at 4 GHz"),
    "r_o": ("ohm", "xlo, lna_ind at its own l, Y(loi, bg) at 4 GHz"),
    "g_rlo": ("S", "lna_coupling, damping across Lo, Y(loi, bg) at 4 GHz"),
    "c_rlo": ("F", "lna_coupling, damping across Lo, Y(loi, bg) at 4 GHz"),
    "g_iso": ("S", "lna_coupling, isolated well junction, Y(out, vddo) at 4 GHz"),
    "c_iso": ("F", "lna_coupling, isolated well junction, Y(out, vddo) at 4 GHz"),
    "c_pad_in": ("F", "pad at RFIN, 4 GHz"),
    "c_pad_out": ("F", "pad at RFOUT, 4 GHz"),
    "g_det": ("S", "lna_detector at RFOUT in normal mode, 4 GHz"),
    "c_det": ("F", "lna_detector at RFOUT in normal mode, 4 GHz"),
    "i2_inverter": ("A2/Hz", "core, noise current into inv at 4 GHz, less that of rf"),
    "i2_buffer": ("A2/Hz", "core, noise current into out at 4 GHz"),
    "n_squarer": ("", "whole circuit in test mode, squarer Id over gm Ut"),
    "tap": ("", "whole circuit in test mode, v(tap)/v(RFOUT) at 4 GHz"),
    "iref": ("A", "whole circuit, bias reference branch"),
    "i_stack": ("A", "inverter NMOS probe, drain current"),
    "i_follower": ("A", "follower probe, drain current"),
}
for series, (a, b) in SERIES.items():
    PARAMETERS[f"c_{series}"] = ("F", f"lna_coupling, series element {series}, Y({a}, {b}) at 4 GHz")
    PARAMETERS[f"r_{series}"] = ("ohm", f"lna_coupling, series element {series}, Y({a}, {b}) at 4 GHz")


def table():
    """Every parameter by name, with the shunts of lna_coupling's ports and a bond wire for each supply pin."""
    rows = dict(PARAMETERS)
    for pin in blocks.supplies():
        rows[f"l_bond_{pin}"] = ("H", f"bench supply, the bond wire that feeds {pin.upper()}")
        rows[f"r_bond_{pin}"] = ("ohm", f"bench supply, the pad resistance in series with {pin.upper()}'s bond wire")
    for node in blocks.coupling_ports():
        rows[f"g_{node}_shunt"] = ("S", f"lna_coupling, shunt at {node} at 4 GHz, elements to the supplies included")
        rows[f"c_{node}_shunt"] = ("F", f"lna_coupling, shunt at {node} at 4 GHz, elements to the supplies included")
    return rows


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def fit(whole, figures, vdd, temp):
    """Named model parameters from the figures of the whole-circuit and block runs."""
    omega = 2 * math.pi * FREQUENCY

    def y(prefix, row, column, point):
        key = f"{prefix}_{row}_{column}_{point}"
        try:
            return complex(figures[f"{key}_re"], figures[f"{key}_im"])
        except KeyError:
            raise ModelError(f"block runs: no admittance {key}") from None

    def element(prefix, a, b, what, point=1):
        """Admittance of the element between two nodes, read as -Y(a, b)."""
        admittance = -y(prefix, a, b, point)
        if not abs(admittance) > MIN_ADMITTANCE:
            raise ModelError(f"block runs: {what} reads {abs(admittance):.3g} S between {a} and {b}, no element")
        return admittance

    def core(row, column, point):
        return y("c", row, column, point)

    def coupling(row, column):
        return y("p", row, column, 1)

    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    p = {"temp": temp, "vdd": vdd}

    # inverter and follower
    feedback = element("c", "in", "inv", "rf", 0).real
    if not feedback > MIN_ADMITTANCE:
        raise ModelError(f"block runs: rf reads {feedback:.3g} S at 100 MHz")
    p["rf"] = 1 / feedback
    p["gm_n"] = core("inv", "ng", 0).real
    p["gm_p"] = core("inv", "in", 0).real + 1 / p["rf"]
    p["g_inv"] = core("inv", "inv", 0).real - 1 / p["rf"]
    p["c_inv"] = core("inv", "inv", 1).imag / omega
    p["c_in"] = core("in", "in", 1).imag / omega
    p["c_gd_p"] = -core("in", "inv", 1).imag / omega
    p["c_dg_p"] = -core("inv", "in", 1).imag / omega
    p["c_gs_p"] = -core("in", "vdd", 1).imag / omega
    p["g_ds_p"] = -core("vdd", "inv", 0).real
    p["c_ds_p"] = -core("vdd", "inv", 1).imag / omega
    p["c_ng"] = core("ng", "ng", 1).imag / omega
    p["c_gd_n"] = -core("ng", "inv", 1).imag / omega
    p["c_dg_n"] = -core("inv", "ng", 1).imag / omega
    p["gm_f"] = -core("out", "bg", 0).real
    p["g_ds_f"] = -core("out", "vddo", 0).real
    p["c_ds_f"] = -core("out", "vddo", 1).imag / omega
    p["c_gd_f"] = -core("bg", "vddo", 1).imag / omega
    p["g_out"] = core("out", "out", 0).real
    p["c_out"] = core("out", "out", 1).imag / omega
    p["c_bg"] = core("bg", "bg", 1).imag / omega
    p["c_gs_f"] = -core("bg", "out", 1).imag / omega
    p["c_sg_f"] = -core("out", "bg", 1).imag / omega
    p["gm_sink"] = core("out", "nsink", 0).real
    p["c_gd_sink"] = -core("nsink", "out", 1).imag / omega
    p["g_nsink"] = core("nsink", "nsink", 0).real
    p["c_nsink"] = core("nsink", "nsink", 1).imag / omega

    # series elements as r + 1/(j omega c), shunts and the damping as g + j omega c
    ports = blocks.coupling_ports()
    missing = [node for node in MODEL_NODES if node not in ports]
    if missing:
        raise ModelError(f"lna_coupling has no port {', '.join(missing)}, which the model's equations read")
    for series, (a, b) in SERIES.items():
        impedance = 1 / element("p", a, b, f"series element {series}")
        if not impedance.imag < 0:
            raise ModelError(f"block runs: series element {series} is not capacitive ({impedance:.4g} ohm)")
        p[f"r_{series}"] = impedance.real
        p[f"c_{series}"] = -1 / (omega * impedance.imag)
    damping = element("p", *DAMPING, "the damping across Lo")
    p["g_rlo"] = damping.real
    p["c_rlo"] = damping.imag / omega
    isolation = -coupling(*ISOLATION)
    p["g_iso"] = isolation.real
    p["c_iso"] = isolation.imag / omega

    # an element from a signal node to a supply (xiso at out, rbg at bg) is a
    # shunt there, because that supply's bank holds it; the row sum alone would
    # drop it
    supplies = [node for node in ports if node in blocks.supplies()]
    for node in ports:
        shunt = sum(coupling(node, other) for other in ports if node in supplies or other not in supplies)
        p[f"g_{node}_shunt"] = shunt.real
        p[f"c_{node}_shunt"] = shunt.imag / omega

    for pin in blocks.supplies():
        p[f"l_bond_{pin}"] = whole[f"l_bond_{pin}"]
        p[f"r_bond_{pin}"] = whole[f"r_bond_{pin}"]
    for name, suffix in INDUCTORS.items():
        a, b = blocks.nets(name)
        impedance = 1 / element(blocks.INDUCTORS[name], a, b, name)
        if not impedance.imag > 0:
            raise ModelError(f"block runs: {name} is not inductive ({impedance:.4g} ohm)")
        p[f"r_{suffix}"] = impedance.real
        p[f"l_{suffix}"] = impedance.imag / omega
    p["c_pad_in"] = y("q", "rfin", "rfin", 1).imag / omega
    p["c_pad_out"] = y("q", "rfout", "rfout", 1).imag / omega
    p["g_det"] = y("d", "rfout", "rfout", 1).real
    p["c_det"] = y("d", "rfout", "rfout", 1).imag / omega

    # noise and currents
    p["i2_inverter"] = figures["noise_inv"] - kt4 / p["rf"]
    p["i2_buffer"] = figures["noise_out"]
    p["i_stack"] = figures["inverter_n_ids"]
    p["i_follower"] = figures["follower_ids"]
    p["iref"] = whole["iref"]

    # squarer
    if not whole["squarer_gm"] > 0:
        raise ModelError(f"whole circuit in test mode: squarer gm reads {whole['squarer_gm']:.3g} S")
    p["n_squarer"] = whole["squarer_ids"] / (whole["squarer_gm"] * thermal_voltage(temp))
    p["tap"] = whole["tap_ratio"]
    check(p, "block runs")
    return p


def check(p, source):
    rows = table()
    missing = [name for name in rows if name not in p]
    if missing:
        raise ModelError(f"{source}: no {', '.join(missing)}")
    unknown = [name for name in p if name not in rows]
    if unknown:
        raise ModelError(f"{source}: unknown parameter {', '.join(unknown)}")
    for name, value in p.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{source}: {name} = {value!r} is not a finite number")


def write(path, p):
    check(p, path)
    rows = {name: {"value": p[name], "unit": unit, "run": run} for name, (unit, run) in table().items()}
    Path(path).write_text(json.dumps(rows, indent=1) + "\n")


def read(path):
    try:
        rows = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: parameter file not found") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: can't read parameters ({error})") from None
    if not isinstance(rows, dict):
        raise ModelError(f"{path}: parameters must be a table")
    try:
        p = {name: row["value"] for name, row in rows.items()}
    except (TypeError, KeyError):
        raise ModelError(f"{path}: each parameter needs a value") from None
    check(p, path)
    return p
