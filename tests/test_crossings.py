import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(specification)
specification.loader.exec_module(crossings)


def read(case, names):
    return crossings.read_figures((CASES / case).read_text(), names, case)


def test_met_and_missed():
    figures = read("crossings_sp.txt", crossings.FIGURES["sp"])
    assert figures == {"s21_min_db": 10.8041, "s11_max_db": -6.5, "k_min": 5.38, "delta_max": 0.9992}
    assert crossings.judge("s21_min_db", figures["s21_min_db"])
    assert crossings.judge("k_min", figures["k_min"])
    assert crossings.judge("delta_max", figures["delta_max"])
    assert not crossings.judge("s11_max_db", figures["s11_max_db"])
    assert crossings.cell("s11_max_db", figures) == "-6.5 missed"
    assert crossings.cell("s21_min_db", figures) == "10.8 met"


def test_bounds_are_inclusive():
    assert crossings.judge("sink_margin_v", 0.1)
    assert crossings.judge("nf_max_db", 5.0)
    assert not crossings.judge("sink_margin_v", 0.0999)
    assert not crossings.judge("nf_max_db", 5.001)


@pytest.mark.parametrize("case", ["crossings_twice_rising.txt", "crossings_twice_falling.txt"])
def test_worst_of_two(case):
    figures = read(case, ["s21_min_db", "nf_max_db", "delta_max"])
    assert figures == {"s21_min_db": 9.4, "nf_max_db": 4.1, "delta_max": -1.02}
    assert crossings.judge("s21_min_db", figures["s21_min_db"])
    assert not crossings.judge("delta_max", figures["delta_max"])


@pytest.mark.parametrize(
    "case, names, culprit",
    [
        ("crossings_garbled.txt", crossings.FIGURES["op"], "sink_margin_v"),
        ("crossings_not_number.txt", ["s21_min_db"], "s21_min_db"),
        ("crossings_nan.txt", ["nf_max_db"], "nf_max_db"),
        ("crossings_missing.txt", crossings.FIGURES["op"], "sink_margin_v"),
    ],
)
def test_unreadable_figure_fails(case, names, culprit):
    with pytest.raises(crossings.FigureError, match=culprit):
        read(case, names)


def test_figure_absent_from_table_is_not_a_pass():
    assert crossings.cell("k_min", {}) == "not run"


def test_limits_follow_the_configuration():
    assert crossings.LIMITS["s21_min_db"] == ("min", 9.0)
    assert crossings.LIMITS["s11_max_db"] == ("max", -7.0)
    assert crossings.LIMITS["delta_max"] == ("max_abs", 1.0)


def test_configuration_short_of_a_row_fails():
    with pytest.raises(crossings.FigureError, match="nf_max_db"):
        crossings.load_limits("tests/cases/crossings_limits_short.toml")
