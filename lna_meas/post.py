import argparse
import math
import os
import re
import sys
from pathlib import Path

from lna_meas import MeasurementError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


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


def read_figures(path, names):
    """The named figures from `name = number` lines of a log, each printed exactly once."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasurementError(f"{path}: can't read ({error})") from None

    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in found:
            raise MeasurementError(f"{path}:{number}: {name} printed a second time")
        try:
            value = float(field)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {name} is not a number: {field!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is not finite: {field!r}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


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
