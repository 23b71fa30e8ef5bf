import numpy as np

from lna_model import ModelError, spice
from lna_model.netlist import device_on, instance, instances, ports

FREQUENCY = 4e9
LOW_FREQUENCY = 100e6
# a linear sweep whose first point is the low frequency and whose last is 4 GHz;
# ngspice gives one point for "lin 2"
SWEEP_POINTS = 40
SWEEP_SPAN = 0.3
SWEEP_STEP = 0.002
TOP = "circuits/lna.spice"
CORE = "circuits/lna_core.spice"
# short-circuit noise current of the core at these ports, the others held
NOISE_PORTS = ("inv", "out")
# block name in the deck for each inductor instance that the equations name
INDUCTORS = {"xlgpad": "lgpad", "xlg": "lg", "xlo": "lo"}
# bias and control blocks, whose nets carry DC levels and no signal
BIAS = ("xbias", "xswitch")

# top-level pins by role
# a pin that is no supply, ground, rf port or meter pin is a control input,
# driven through 1 k and low unless the mode holds it high
RF_PORTS = ("rfin", "rfout")
METER = ("detp", "detn")
TEST_MODE_HIGH = ("te",)
BOND_WIRE = {"l_bond": 1e-9, "r_bond": 0.3}


def ground(net):
    """VSS and every other ground pin of the top level sit on the ports' ground."""
    return net.startswith("vss")


def supplies():
    """Supply pins of the top level, each fed through its own bond wire."""
    return tuple(pin for pin in ports(TOP, "lna") if pin.startswith("vdd"))


def nets(name):
    """Top-level nets of one instance in lna.spice, the grounds left out."""
    return tuple(net for net in instance(TOP, name)[0] if not ground(net))


def held_nets():
    """Nets held at their DC level with no signal: those of the bias and control blocks and the control and meter pins."""
    found = [net for name in BIAS for net in nets(name)]
    found += [pin for pin in ports(TOP, "lna") if pin not in RF_PORTS and not ground(pin)]
    return tuple(net for net in dict.fromkeys(found) if net not in supplies())


def signal_nodes():
    """Nets the equations can read: those of the core and its inductors, the RF ports and the supplies, less the held nets."""
    found = [*RF_PORTS, *supplies(), *nets("xcore")]
    found += [net for name in INDUCTORS for net in nets(name)]
    held = held_nets()
    return tuple(net for net in dict.fromkeys(found) if net not in held)


def networks():
    """Every other top-level instance, as passive networks on the signal nodes.

    Instances that share a net which is neither a signal node nor held form one
    network, whose block run leaves that net free. Returns each network's
    block name with its instances and its ports, the signal nodes it touches.
    """
    order = instances(TOP, "lna")
    own = {"xcore", *INDUCTORS, *BIAS}
    signal = signal_nodes()
    fixed = set(signal) | set(held_nets())
    groups = []
    for name in order:
        if name in own:
            continue
        names, free = {name}, set(nets(name)) - fixed
        for other in [group for group in groups if group[1] & free]:
            groups.remove(other)
            names, free = names | other[0], free | other[1]
        groups.append((names, free))
    found = {}
    for names, _ in groups:
        names = tuple(sorted(names, key=order.index))
        touched = dict.fromkeys(net for name in names for net in nets(name))
        found[names[0].removeprefix("x")] = (names, tuple(net for net in touched if net in signal))
    return dict(sorted(found.items(), key=lambda item: order.index(item[1][0][0])))


def probed_nodes():
    """Every top-level net that a block run holds at its operating point."""
    return tuple(dict.fromkeys(net for name in instances(TOP, "lna") for net in nets(name)))


def block(prefix, name, label=None):
    """Instance line of one top-level block, its nets prefixed and the grounds on ground."""
    nodes, model, parameters = instance(TOP, name)
    line = f"{label or name} " + " ".join("0" if ground(net) else f"{prefix}_{net}" for net in nodes)
    return f"{line} {model} {parameters}".rstrip() + "\n"


def pin_drives(pins, vdd, test_mode):
    """Sources and loads on the top-level pins, as every bench has them."""
    lines = []
    for pin in pins:
        if pin in supplies():
            lines += [
                f"* {pin} through its own bond wire and pad",
                f"v{pin} {pin}_sup 0 {vdd}",
                f"l{pin} {pin}_sup {pin}_bond {BOND_WIRE['l_bond']:g}",
                f"r{pin} {pin}_bond {pin} {BOND_WIRE['r_bond']:g}",
            ]
        elif ground(pin):
            lines.append(f"v{pin} {pin} 0 0")
        elif pin in RF_PORTS:
            number = RF_PORTS.index(pin) + 1
            lines.append(f"vp{number} {pin} 0 dc 0 ac {1 if number == 1 else 0} portnum {number} z0 50")
        elif pin not in METER:
            level = vdd if test_mode and pin in TEST_MODE_HIGH else 0
            lines += [f"v{pin} {pin}drv 0 {level}", f"r{pin} {pin}drv {pin} 1k"]
    lines.append(f"rmeter {' '.join(METER)} 10meg")
    return "\n".join(lines) + "\n"


def header(header_path, netlist_path, title, temp):
    return (
        f"{title}\n.include {header_path}\n.temp {temp}\n.include {netlist_path}\n"
        f".include {spice.ROOT / 'circuits' / 'lna.spice'}\n"
    )


def whole(paths, folder, vdd, temp, tag):
    """Operating point of the whole circuit, its S21 at 4 GHz, and the detector in test mode."""
    header_path, netlist_path = paths
    pins = ports(TOP, "lna")
    nodes = probed_nodes()
    probes = {node: f"v({node})" if node in pins else f"v(xdut.{node})" for node in nodes}

    def deck(title, test_mode, lines):
        text = header(header_path, netlist_path, title, temp)
        text += pin_drives(pins, vdd, test_mode) + f"xdut {' '.join(pins)} lna\n"
        return text + "\n".join(lines) + "\n.end\n"

    # normal mode
    control = [".control", "op"]
    for node, probe in probes.items():
        control += [f"let m_v_{node} = {probe}", f"print m_v_{node}"]
    control += [
        "let m_iref = @n.xdut.xbias.xmna.nsg13_lv_nmos[ids]",
        "print m_iref",
        "let m_idd = -(" + " + ".join(f"i(v{pin})" for pin in supplies()) + ")",
        "print m_idd",
        f"sp lin 1 {FREQUENCY:g} {FREQUENCY:g}",
    ]
    for name, part in (("s21_re", "real(s_2_1)"), ("s21_im", "imag(s_2_1)"), ("s11_re", "real(s_1_1)"), ("s11_im", "imag(s_1_1)")):
        control += [f"let m_{name} = {part}", f"print m_{name}"]
    control.append(".endc")
    figures = ["iref", "idd", "s21_re", "s21_im", "s11_re", "s11_im"]
    normal = spice.run(
        deck("lna operating point and s21 for the model", False, control),
        f"whole_{tag}", folder, [f"v_{node}" for node in nodes] + figures,
    )

    # test mode
    # the amplifier's nets start at their normal-mode voltages, because at tt and
    # 65 C the test-mode operating point does not converge from scratch (gmin and
    # source stepping and the transient start all fail at xiso's diode)
    amplifier_nets = [net for net in nodes if net in nets("xcore") + nets("xcoupling")]
    start = " ".join(f"{probes[net]}={normal[f'v_{net}']:.9g}" for net in amplifier_nets)
    # the squarer, one finger of it once extracted; its current over gm gives the slope factor
    squarer = device_on(netlist_path, "lna_detector", "sg13_lv_nmos", 1, "tap")
    control = [
        f".nodeset {start}",
        ".control",
        "op",
        f"let m_squarer_ids = @n.xdut.xdetector.{squarer}.nsg13_lv_nmos[ids]",
        "print m_squarer_ids",
        f"let m_squarer_gm = @n.xdut.xdetector.{squarer}.nsg13_lv_nmos[gm]",
        "print m_squarer_gm",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let m_tap_ratio = mag(v(xdut.xdetector.tap)/v(rfout))",
        "print m_tap_ratio",
        "let m_test_out = mag(v(rfout))",
        "print m_test_out",
        ".endc",
    ]
    figures = ["squarer_ids", "squarer_gm", "tap_ratio", "test_out"]
    test = spice.run(deck("lna detector in test mode for the model", True, control), f"test_{tag}", folder, figures)
    bonds = {f"{name}_{pin}": value for pin in supplies() for name, value in BOND_WIRE.items()}
    return dict(normal, **test, **bonds)


def held(prefix, node, volts, ac=False):
    return f"v{prefix}_{node} {prefix}_{node} 0 dc {volts:.9g}" + (" ac 0" if ac else "")


def admittance_prints(prefix, ports, driven, points):
    """Print the column of Y for the driven port: current into each port, per frequency."""
    lines = []
    for port in ports:
        for index, point in enumerate(points):
            name = f"m_{prefix}_{port}_{driven}_{index}"
            lines.append(f"let {name}_re = -real(i(v{prefix}_{port})[{point}])")
            lines.append(f"let {name}_im = -imag(i(v{prefix}_{port})[{point}])")
            lines.append(f"print {name}_re")
            lines.append(f"print {name}_im")
    return lines


def network_deck(prefix, names, v):
    """One network's instances on nets of their own: signal nodes driven, held nets at their DC level, the rest free."""
    signal, levels = signal_nodes(), held_nets()
    deck = f"\n* {', '.join(names)}\n" + "".join(block(prefix, name) for name in names)
    for node in dict.fromkeys(net for name in names for net in nets(name)):
        if node in signal:
            deck += held(prefix, node, v[node], True) + "\n"
        elif node in levels:
            deck += held(prefix, node, v[node]) + "\n"
    return deck


def admittances(paths, folder, op, temp, tag):
    """Port admittances of the core, the inductors and every network, the core's noise currents and its branch currents."""
    header_path, netlist_path = paths
    v = {node: op[f"v_{node}"] for node in probed_nodes()}
    points = (0, SWEEP_POINTS - 1)
    deck = header(header_path, netlist_path, "lna block admittances for the model", temp)

    # core, extracted
    deck += "\n* core\n" + block("c", "xcore")
    for node in nets("xcore"):
        if node in NOISE_PORTS:
            deck += f"vc_{node} c_{node}_held 0 dc {v[node]:.9g} ac 0\n"
            deck += f"vsense_{node} c_{node} c_{node}_held 0\n"
            deck += f"hc_{node} c_{node}_noise 0 vsense_{node} 1\n"
        else:
            deck += held("c", node, v[node], True) + "\n"

    # inductors, each with its own instance parameters
    for name, prefix in INDUCTORS.items():
        deck += f"\n* {name}\n" + block(prefix, name)
        for node in nets(name):
            deck += held(prefix, node, v[node], True) + "\n"

    # every other instance, as networks
    found = networks()
    for prefix, (names, _) in found.items():
        deck += network_deck(prefix, names, v)

    # device probes at the core's node voltages, for the branch currents
    deck += "\n* device probes\n"
    probes = {"inverter_n": "xmn1", "inverter_p": "xmp1", "follower": "xmsf", "sink": "xmsk"}
    for probe, device in probes.items():
        nodes, model, parameters = instance(CORE, device)
        deck += f"x{probe} {probe}_dd {probe}_g {probe}_s {probe}_b {model} {parameters}\n"
        deck += f"v{probe}_sense {probe}_d {probe}_dd 0\n"
        for terminal, net in zip("dgsb", nodes):
            deck += f"v{probe}_{terminal} {probe}_{terminal} 0 dc {0.0 if ground(net) else v[net]:.9g}\n"

    control = ["op"]
    for probe, device in probes.items():
        for quantity in ("gm", "gds", "ids"):
            control.append(f"let m_{probe}_{quantity} = @n.x{probe}.n{instance(CORE, device)[1]}[{quantity}]")
            control.append(f'print m_{probe}_{quantity}')
    groups = {"c": nets("xcore")}
    groups.update({prefix: nets(name) for name, prefix in INDUCTORS.items()})
    groups.update({prefix: ports for prefix, (_, ports) in found.items()})
    expect = [f"{probe}_ids" for probe in probes] + [f"noise_{node}" for node in NOISE_PORTS]

    # one sweep per port index, every block driven at its own port of that index
    for index in range(max(len(group) for group in groups.values())):
        driven = {prefix: group[index] for prefix, group in groups.items() if index < len(group)}
        for prefix, port in driven.items():
            control.append(f"alter @v{prefix}_{port}[acmag] = 1")
        control.append(f"ac lin {SWEEP_POINTS} {LOW_FREQUENCY:g} {FREQUENCY:g}")
        for prefix, port in driven.items():
            control += admittance_prints(prefix, groups[prefix], port, points)
            expect += [f"{prefix}_{row}_{port}_{index}_{part}" for row in groups[prefix] for index in range(len(points)) for part in ("re", "im")]
            control.append(f"alter @v{prefix}_{port}[acmag] = 0")
    for node in NOISE_PORTS:
        control.append(f"noise v(c_{node}_noise) vc_in lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        control.append(f"let m_noise_{node} = onoise_spectrum^2")
        control.append(f"print m_noise_{node}")
        control.append("setplot const")
    deck += "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    return spice.run(deck, f"blocks_{tag}", folder, expect)


def transfer_sweeps(paths, folder, op, temp, tag, boost, inverter_load, follower_load):
    """DC transfer of the inverter and the follower about the operating point.

    The inverter's inputs move together, the NMOS gate by the magnitude of the
    Lg boost, and its output works into inverter_load (ohm) returned to the
    operating voltage, so the sweep has the 4 GHz gain. The follower drives
    follower_load the same way.
    """
    header_path, netlist_path = paths
    v = {node: op[f"v_{node}"] for node in probed_nodes()}
    deck = header(header_path, netlist_path, "lna stage transfers for the model", temp)
    deck += "vsweep sweep 0 0\n"

    # inverter
    deck += block("i", "xcore", "xinverter")
    deck += f"ei_in i_in i_in0 sweep 0 1\nvi_in0 i_in0 0 dc {v['in']:.9g}\n"
    deck += f"ei_ng i_ng i_ng0 sweep 0 {boost:.9g}\nvi_ng0 i_ng0 0 dc {v['ng']:.9g}\n"
    deck += f"ri_load i_inv i_inv0 {inverter_load:.9g}\nvi_inv0 i_inv0 0 dc {v['inv']:.9g}\n"
    for node in [node for node in nets("xcore") if node not in ("in", "ng", "inv")]:
        deck += held("i", node, v[node]) + "\n"

    # follower
    deck += block("f", "xcore", "xfollower")
    deck += f"ef_bg f_bg f_bg0 sweep 0 1\nvf_bg0 f_bg0 0 dc {v['bg']:.9g}\n"
    deck += f"rf_load f_out f_out0 {follower_load:.9g}\nvf_out0 f_out0 0 dc {v['out']:.9g}\n"
    for node in [node for node in nets("xcore") if node not in ("bg", "out")]:
        deck += held("f", node, v[node]) + "\n"

    deck += f"""
.control
set wr_singlescale
set wr_vecnames
set numdgt=16
dc vsweep {-SWEEP_SPAN:g} {SWEEP_SPAN:g} {SWEEP_STEP:g}
wrdata transfer_{tag}.dat v(i_inv) v(f_out)
let m_points = length(v(i_inv))
print m_points
.endc
.end
"""
    figures = spice.run(deck, f"transfer_{tag}", folder, ["points"])
    path = folder / f"transfer_{tag}.dat"
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] != int(figures["points"]) or table.shape[1] < 3:
        raise ModelError(f"{path}: {table.shape} where {int(figures['points'])} rows of 3 are expected")
    return table[:, 0], table[:, 1] - v["inv"], table[:, 2] - v["out"]
