import argparse
import math
import os
import sys
from pathlib import Path

from lna_meas import MeasurementError


def finite_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not finite")
    return value


def run_dir():
    """The run folder named by SIGNOFF_DIR."""
    text = os.environ.get("SIGNOFF_DIR")
    if not text:
        raise MeasurementError("SIGNOFF_DIR is not set")
    folder = Path(text)
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR={text} is not a folder")
    return folder


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")


def main(measure):
    """Run measure() and print its figures, or exit 1 with the reason on stderr."""
    script = Path(sys.argv[0]).name
    try:
        report(measure())
    except MeasurementError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        sys.exit(1)
