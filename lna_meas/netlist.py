import math
import re
from pathlib import Path

from lna_meas import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
OP_DECK = "benches/op.sp"
CORE = "circuits/lna_core.spice"

# headroom probe of benches/op.sp and the core device it repeats
PROBES = {"inverter": "xmn1", "sink": "xmsk"}
SIZES = ("w", "l", "ng")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")
EXTRACTED = re.compile(r"x\d+")


def read(path):
    try:
        return (ROOT / path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: can't read ({error.strerror})") from None


def statements(text):
    """Lines in lower case, continuations joined, comments dropped."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def parameters(text):
    values = {}
    for line in statements(text):
        if line.startswith(".param"):
            values.update(ASSIGNMENT.findall(line))
    return values


def subcircuits(text):
    """Statements inside each .subckt, by subcircuit name."""
    cells = {}
    body = None
    for line in statements(text):
        words = line.split()
        if words[0] == ".subckt":
            body = cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append(line)
    return cells


def instances(body):
    return {line.split()[0]: dict(ASSIGNMENT.findall(line)) for line in body if not line.startswith(".")}


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MeasurementError(f"{where}: {text} is not a number")
    return float(match[1]) * SCALES.get(match[2], 1)


def probe_differences(deck=OP_DECK, core=CORE):
    """Every probe size in the deck that differs from the core device it repeats."""
    return block_probe_differences(deck, {probe: (core, "lna_core", name) for probe, name in PROBES.items()})


# probes of the high-gain blocks: probe name, netlist, subcircuit, device
BLOCK_PROBES = {
    "stage2": ("circuits/lna_stage2.spice", "lna_stage2", "xmn2"),
    "reference": ("circuits/lna_bias.spice", "lna_bias", "xmna"),
}


def block_probe_differences(deck=OP_DECK, blocks=None):
    """Every probe size in the deck that differs from the block device it repeats."""
    probes = parameters(read(deck))
    differences = []
    for probe, (path, cell, name) in (blocks or BLOCK_PROBES).items():
        cells = subcircuits(read(path))
        if cell not in cells:
            raise MeasurementError(f"{path}: no subcircuit {cell}")
        devices = instances(cells[cell])
        if name not in devices:
            raise MeasurementError(f"{path}: no instance {name} in {cell}")
        for size in SIZES:
            key = f"{probe}_{size}"
            if key not in probes:
                raise MeasurementError(f"{deck}: no .param {key}")
            if size not in devices[name]:
                raise MeasurementError(f"{path}: {name} has no {size}")
            drawn = devices[name][size]
            if not math.isclose(value(probes[key], deck), value(drawn, path), rel_tol=1e-9):
                differences.append(f"{deck} {key}={probes[key]}, {path} {name} {size}={drawn}")
    return differences


def kind(body, schematic):
    """'schematic' or 'extracted', for a cell's subcircuit body against its schematic's."""
    devices = instances(body)
    if devices.keys() == instances(schematic).keys():
        return "schematic"

    # magic numbers its devices (x0, x1, ...) and gives each transistor its drain area
    calls = [name for name in devices if name.startswith("x")]
    if calls and all(EXTRACTED.fullmatch(name) for name in calls) and any("ad" in devices[name] for name in calls):
        return "extracted"
    raise MeasurementError("neither its schematic nor a Magic extraction")


# the drawn blocks, with the words a table or a header uses for them
DRAWN = {"lna_core": "core", "lna_detector": "detector"}
TOP_CELL = "lna_core"


def label(path):
    """Which netlists a run simulated, read from its cells.spice against circuits/:
    'core extracted, rest schematic', 'core and detector extracted, rest schematic' or 'schematic'."""
    cells = subcircuits(read(path))
    if TOP_CELL not in cells:
        raise MeasurementError(f"{path}: no subcircuit {TOP_CELL}")

    kinds = {}
    for name, body in cells.items():
        schematic = subcircuits(read(ROOT / "circuits" / f"{name}.spice")).get(name, [])
        try:
            kinds[name] = kind(body, schematic)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: can't tell which netlist {name} is, {error}") from None

    others = [name for name in kinds if name not in DRAWN and kinds[name] != "schematic"]
    if others:
        raise MeasurementError(f"{path}: {', '.join(others)} extracted, which has no label")
    extracted = [word for name, word in DRAWN.items() if kinds.get(name) == "extracted"]
    return " and ".join(extracted) + " extracted, rest schematic" if extracted else "schematic"


def runs_label(folders):
    """The one label of a set of run folders; they must all have simulated the same netlists."""
    labels = {label(Path(folder) / "cells.spice") for folder in folders}
    if len(labels) != 1:
        raise MeasurementError(f"the runs simulated {len(labels)} different sets of netlists: {sorted(labels)}")
    return labels.pop()
