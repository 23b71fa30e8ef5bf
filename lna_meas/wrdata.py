import re
from pathlib import Path

import numpy as np

from lna_meas import MeasurementError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


def parse_header(path, line):
    names = line.split()
    if not names:
        raise MeasurementError(f"{path}:1: empty header line")
    if NUMBER.fullmatch(names[0]):
        raise MeasurementError(f"{path}:1: no header of vector names (set wr_vecnames in the deck)")

    # a complex vector fills two adjacent columns under the same name
    groups = []
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            groups.append((name, index, True))
            index += 2
        else:
            groups.append((name, index, False))
            index += 1

    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise MeasurementError(f"{path}:1: vector {name} appears more than once in the header")
        seen.add(name)
    if groups[0][2]:
        raise MeasurementError(f"{path}:1: scale {groups[0][0]} must be a single real column")
    if len(groups) < 2:
        raise MeasurementError(f"{path}:1: header names no vector after the scale {names[0]}")
    return names, groups


def parse_row(path, number, line, width):
    tokens = line.split()
    if len(tokens) != width:
        raise MeasurementError(
            f"{path}:{number}: {len(tokens)} columns where the header names {width}"
        )
    values = []
    for token in tokens:
        if NON_FINITE.fullmatch(token):
            raise MeasurementError(f"{path}:{number}: non-finite value {token}")
        if not NUMBER.fullmatch(token):
            raise MeasurementError(f"{path}:{number}: {token!r} is not a number")
        values.append(float(token))
    return values


def read(path, scale=None, vectors=(), complex_vectors=(), min_rows=1):
    """Return (scale array, {name: array}) from a wrdata file.

    Columns come back as float64, or complex128 where the name repeats.
    The scale must rise strictly from row to row.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: can't read ({error})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names, groups = parse_header(path, lines[0])
    scale_name = groups[0][0]
    if scale is not None and scale_name != scale:
        raise MeasurementError(f"{path}:1: scale is {scale_name}, expected {scale}")
    kinds = {name: is_complex for name, _, is_complex in groups[1:]}
    for name, is_complex in [(name, False) for name in vectors] + [(name, True) for name in complex_vectors]:
        if name not in kinds:
            raise MeasurementError(f"{path}:1: vector {name} missing from the header")
        if kinds[name] != is_complex:
            expected = "complex" if is_complex else "real"
            raise MeasurementError(f"{path}:1: vector {name} is not {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            raise MeasurementError(f"{path}:{number}: blank line inside the data")
        rows.append(parse_row(path, number, line, len(names)))
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    table = np.array(rows, dtype=np.float64)
    scale_values = table[:, 0]
    falling = np.flatnonzero(np.diff(scale_values) <= 0)
    if falling.size:
        raise MeasurementError(f"{path}:{falling[0] + 3}: {scale_name} does not rise strictly")

    columns = {}
    for name, index, is_complex in groups[1:]:
        if is_complex:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            columns[name] = table[:, index].copy()
    return scale_values, columns


def uniform_step(time, source):
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    uneven = np.flatnonzero(np.abs(steps - step) > 1e-6 * step)
    if uneven.size:
        raise MeasurementError(
            f"{source}: time step not uniform near {time[uneven[0]]:g} s (linearize the record)"
        )
    return step
