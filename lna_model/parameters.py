import json
import math
from pathlib import Path

from lna_model import ModelError, blocks
from lna_model.blocks import FREQUENCY

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
# below this a node pair of a block run has no element between them
MIN_ADMITTANCE = 1e-9

# elements of the networks between the nodes they join, as the equations
# place them; a shunt is fitted at every signal node
SERIES = {"cin": ("rfin", "in"), "cc": ("lgo", "ng"), "cb": ("inv", "loi"), "co": ("out", "rfout")}
DAMPING = ("loi", "bg")
# the off bypass switch, across xlgpad
BYPASS = ("rfin", "lgm")
# the elements from the output to VDDO, the isolated well's junctions among them
ISOLATION = ("out", "vddo")
MODEL_NODES = ("rfin", "in", "lgm", "lgo", "ng", "inv", "loi", "bg", "out", "rfout", "vdd", "vddo")
# an element between two nodes that the equations do not join is kept as a
# shunt at both ends, and a larger one than this stops the fit; 10 uS (0.4 fF
# at 4 GHz) at inv and out together moves the model's S21 by 0.005 dB at tt
UNJOINED_LIMIT = 1e-5
# inductor instances of the top level, the suffix of their parameters and the
# nodes the equations place them between
INDUCTORS = {"xlgpad": ("g_pad", ("rfin", "lgm")), "xlg": ("g", ("lgm", "lgo")), "xlo": ("o", ("loi", "bg"))}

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
    "i2_inverter": ("A2/Hz", "core, noise current into inv at 4 GHz, less that of rf"),
    "i2_buffer": ("A2/Hz", "core, noise current into out at 4 GHz"),
    "n_squarer": ("", "whole circuit in test mode, squarer Id over gm Ut"),
    "tap": ("", "whole circuit in test mode, v(tap)/v(RFOUT) at 4 GHz"),
    "iref": ("A", "whole circuit, bias reference branch"),
    "i_stack": ("A", "inverter NMOS probe, drain current"),
    "i_follower": ("A", "follower probe, drain current"),
}
for name, (suffix, (a, b)) in INDUCTORS.items():
    PARAMETERS[f"l_{suffix}"] = ("H", f"{name}, lna_ind at its own l, Y({a}, {b}) at 4 GHz")
    PARAMETERS[f"r_{suffix}"] = ("ohm", f"{name}, lna_ind at its own l, Y({a}, {b}) at 4 GHz")


def touching(groups, *nodes):
    """Instances of the networks that have every one of the nodes as a port."""
    found = [name for names, ports in groups.values() if set(nodes) <= set(ports) for name in names]
    return ", ".join(found) or "no network"


def table():
    """Every parameter by name, with the networks' elements, a shunt at each signal node and a bond wire for each supply pin."""
    rows = dict(PARAMETERS)
    groups = blocks.networks()
    for series, (a, b) in SERIES.items():
        run = f"{touching(groups, a, b)}, series element {series}, Y({a}, {b}) at 4 GHz"
        rows[f"c_{series}"] = ("F", run)
        rows[f"r_{series}"] = ("ohm", run)
    for name, what, (a, b) in (
        ("rlo", "damping across Lo", DAMPING),
        ("bypass", "bypass switch off across xlgpad", BYPASS),
        ("iso", "elements from the output to VDDO", ISOLATION),
    ):
        run = f"{touching(groups, a, b)}, {what}, Y({a}, {b}) at 4 GHz"
        rows[f"g_{name}"] = ("S", run)
        rows[f"c_{name}"] = ("F", run)
    for pin in blocks.supplies():
        rows[f"l_bond_{pin}"] = ("H", f"bench supply, the bond wire that feeds {pin.upper()}")
        rows[f"r_bond_{pin}"] = ("ohm", f"bench supply, the pad resistance in series with {pin.upper()}'s bond wire")
    for node in blocks.signal_nodes():
        if node in blocks.supplies():
            run = f"{touching(groups, node)}, shunt at {node} at 4 GHz, its elements to ground"
        else:
            run = f"{touching(groups, node)}, shunt at {node} at 4 GHz, elements to the supplies included"
        rows[f"g_{node}_shunt"] = ("S", run)
        rows[f"c_{node}_shunt"] = ("F", run)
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

    groups = blocks.networks()

    def network(row, column):
        """Y(row, column) of every network that has both nodes as ports, summed at 4 GHz."""
        return sum(y(prefix, row, column, 1) for prefix, (_, ports) in groups.items() if {row, column} <= set(ports))

    def joined(a, b, what):
        admittance = -network(a, b)
        if not abs(admittance) > MIN_ADMITTANCE:
            raise ModelError(f"block runs: {what} reads {abs(admittance):.3g} S between {a} and {b}, no element")
        return admittance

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

    # series elements as r + 1/(j omega c), the others as g + j omega c
    nodes = blocks.signal_nodes()
    missing = [node for node in MODEL_NODES if node not in nodes]
    if missing:
        raise ModelError(f"the top level has no signal node {', '.join(missing)}, which the model's equations read")
    for series, (a, b) in SERIES.items():
        impedance = 1 / joined(a, b, f"series element {series}")
        if not impedance.imag < 0:
            raise ModelError(f"block runs: series element {series} is not capacitive ({impedance:.4g} ohm)")
        p[f"r_{series}"] = impedance.real
        p[f"c_{series}"] = -1 / (omega * impedance.imag)
    damping = joined(*DAMPING, "the damping across Lo")
    p["g_rlo"] = damping.real
    p["c_rlo"] = damping.imag / omega
    for name, pair in (("bypass", BYPASS), ("iso", ISOLATION)):
        admittance = -network(*pair)
        p[f"g_{name}"] = admittance.real
        p[f"c_{name}"] = admittance.imag / omega

    # shunts
    # an element from a signal node to a supply (xiso at out, rbg at bg) stays a
    # shunt there, because that supply's bank holds it; only the elements that
    # the equations place between two signal nodes leave the diagonal
    supplies = blocks.supplies()
    pairs = {frozenset(pair) for pair in (*SERIES.values(), DAMPING, BYPASS)}
    signal = [node for node in nodes if node not in supplies]
    for index, a in enumerate(signal):
        for b in signal[index + 1:]:
            coupling = max(abs(network(a, b)), abs(network(b, a)))
            if frozenset((a, b)) not in pairs and coupling > UNJOINED_LIMIT:
                raise ModelError(
                    f"block runs: {touching(groups, a, b)} join {a} and {b} with {coupling:.3g} S, "
                    "an element the model's equations do not have"
                )
    for node in nodes:
        if node in supplies:
            shunt = sum(network(node, other) for other in nodes)
        else:
            shunt = network(node, node) + sum(network(node, other) for other in signal if frozenset((node, other)) in pairs)
        p[f"g_{node}_shunt"] = shunt.real
        p[f"c_{node}_shunt"] = shunt.imag / omega

    for pin in supplies:
        p[f"l_bond_{pin}"] = whole[f"l_bond_{pin}"]
        p[f"r_bond_{pin}"] = whole[f"r_bond_{pin}"]
    for name, (suffix, pair) in INDUCTORS.items():
        a, b = blocks.nets(name)
        if {a, b} != set(pair):
            raise ModelError(f"{blocks.TOP}: {name} joins {a} and {b}, where the equations place it between {' and '.join(pair)}")
        impedance = 1 / element(blocks.INDUCTORS[name], a, b, name)
        if not impedance.imag > 0:
            raise ModelError(f"block runs: {name} is not inductive ({impedance:.4g} ohm)")
        p[f"r_{suffix}"] = impedance.real
        p[f"l_{suffix}"] = impedance.imag / omega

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
