import pytest

from lna_meas import MeasurementError, netlist

CASES = "tests/cases"


def test_op_deck_follows_the_core():
    assert netlist.probe_differences() == []


def test_op_deck_follows_the_high_gain_blocks():
    assert netlist.block_probe_differences() == []


def test_block_drift_is_reported():
    blocks = {"stage2": (f"{CASES}/probe_stage2_drift.spice", "lna_stage2", "xmn2")}
    assert netlist.block_probe_differences(blocks=blocks) == [
        f"{netlist.OP_DECK} stage2_w=72u, {CASES}/probe_stage2_drift.spice xmn2 w=144u"
    ]


def test_block_without_its_device_fails():
    blocks = {"stage2": (f"{CASES}/probe_core.spice", "lna_core", "xmn2")}
    with pytest.raises(MeasurementError, match="no instance xmn2"):
        netlist.block_probe_differences(blocks=blocks)


def test_drift_is_reported():
    deck = f"{CASES}/probe_op_drift.sp"
    core = f"{CASES}/probe_core.spice"
    assert netlist.probe_differences(deck, core) == [f"{deck} sink_ng=36, {core} xmsk ng=37"]


@pytest.mark.parametrize(
    "deck, core, message",
    [
        (f"{CASES}/none.sp", netlist.CORE, "none.sp: can't read"),
        (netlist.OP_DECK, f"{CASES}/none.spice", "none.spice: can't read"),
        (f"{CASES}/probe_op_no_param.sp", f"{CASES}/probe_core.spice", "no .param inverter_ng"),
        (netlist.OP_DECK, f"{CASES}/probe_core_no_sink.spice", "no instance xmsk"),
        (netlist.OP_DECK, netlist.OP_DECK, "no subcircuit lna_core"),
    ],
)
def test_check_that_cannot_run_fails(deck, core, message):
    with pytest.raises(MeasurementError, match=message):
        netlist.probe_differences(deck, core)
