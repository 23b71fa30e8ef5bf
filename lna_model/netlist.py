from lna_model import ModelError
from lna_model.spice import ROOT


def lines(schematic):
    path = ROOT / schematic
    try:
        return path, [line.split() for line in path.read_text().splitlines()]
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None


def instance(schematic, name):
    """Nodes, model and parameter text of one instance line in a project schematic."""
    path, fields = lines(schematic)
    found = [line for line in fields if line[:1] == [name]]
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} instances named {name}, one expected")
    fields = found[0]
    parameters = [field for field in fields[1:] if "=" in field]
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) < 2:
        raise ModelError(f"{path}: instance {name} has no model")
    return positional[:-1], positional[-1], " ".join(parameters)


def cell_instances(fields, cell):
    """Instance lines (split in fields) inside one subcircuit, in the order of the file."""
    inside = False
    for line in fields:
        head = line[0].lower() if line else ""
        if head == ".subckt":
            inside = len(line) > 1 and line[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and head[:1] == "x":
            yield line


def instances(schematic, cell):
    """Names of the instances in a subcircuit, in the order of the file."""
    path, fields = lines(schematic)
    found = [line[0] for line in cell_instances(fields, cell)]
    if not found:
        raise ModelError(f"{path}: no instances in {cell}")
    return found


def ports(schematic, cell):
    """Ports of a subcircuit, in the order of its .subckt line."""
    path, fields = lines(schematic)
    found = [line for line in fields if len(line) > 1 and line[0].lower() == ".subckt" and line[1] == cell]
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} definitions of {cell}, one expected")
    return [field for field in found[0][2:] if "=" not in field]


def device_on(netlist, cell, model, pin, net):
    """Name of the first instance of model in cell with the given node on net.

    Extracted netlists renumber their devices, so a device is found by what it joins.
    """
    path, fields = lines(netlist)
    for line in cell_instances(fields, cell):
        positional = [field for field in line[1:] if "=" not in field]
        if positional and positional[-1] == model and len(positional) > pin + 1 and positional[pin] == net:
            return line[0].lower()
    raise ModelError(f"{path}: no {model} in {cell} with node {pin} on {net}")
