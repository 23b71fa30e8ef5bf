import importlib.util
from pathlib import Path

import pytest

from lna_meas import MeasurementError, netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases"

specification = importlib.util.spec_from_file_location("typical", ROOT / "scripts" / "typical.py")
typical = importlib.util.module_from_spec(specification)
specification.loader.exec_module(typical)


def core(case):
    return netlist.subcircuits(netlist.read(f"{CASES}/{case}"))["lna_core"]


def test_extracted_core_is_labelled():
    assert typical.netlist_label(f"{CASES}/cells_extracted.spice") == "core extracted, rest schematic"


def test_netlist_kind():
    schematic = core("probe_core.spice")
    assert netlist.kind(schematic, schematic) == "schematic"
    assert netlist.kind(core("cells_extracted.spice"), schematic) == "extracted"


@pytest.mark.parametrize(
    "case, message",
    [
        ("cells_mixed.spice", "can't tell which netlist lna_core is"),
        ("cells_no_core.spice", "no subcircuit lna_core"),
        ("none.spice", "can't read"),
    ],
)
def test_unknown_netlist_fails(case, message):
    with pytest.raises(MeasurementError, match=message):
        typical.netlist_label(f"{CASES}/{case}")
