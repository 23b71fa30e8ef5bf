
import pytest

from lna_meas import MeasurementError, netlist

CASES = "tests/cases"



def core(case):
    return netlist.subcircuits(netlist.read(f"{CASES}/{case}"))["lna_core"]


def test_extracted_core_is_labelled():
    assert netlist.label(f"{CASES}/cells_extracted.spice") == "core extracted, rest schematic"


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
        netlist.label(f"{CASES}/{case}")


def test_both_drawn_blocks_are_labelled():
    assert netlist.label(f"{CASES}/cells_both_extracted.spice") == "core and detector extracted, rest schematic"


def copy_cells(folder, case):
    folder.mkdir()
    (folder / "cells.spice").write_text(open(f"{CASES}/{case}").read())
    return folder


def test_runs_share_a_label(tmp_path):
    folders = [copy_cells(tmp_path / name, "cells_both_extracted.spice") for name in ("a", "b")]
    assert netlist.runs_label(folders) == "core and detector extracted, rest schematic"


def test_runs_on_different_netlists_fail(tmp_path):
    folders = [copy_cells(tmp_path / "a", "cells_both_extracted.spice"), copy_cells(tmp_path / "b", "cells_extracted.spice")]
    with pytest.raises(MeasurementError, match="2 different sets of netlists"):
        netlist.runs_label(folders)
