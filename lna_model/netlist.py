from lna_model import ModelError
from lna_model.spice import ROOT


def instance(schematic, name):
    """Nodes, model and parameter text of one instance line in a project schematic."""
    path = ROOT / schematic
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} instances named {name}, one expected")
    fields = found[0]
    parameters = [field for field in fields[1:] if "=" in field]
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) < 2:
        raise ModelError(f"{path}: instance {name} has no model")
    return positional[:-1], positional[-1], " ".join(parameters)
