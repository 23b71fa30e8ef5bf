#!/usr/bin/env python3
"""S21 and noise figure at tt with the inverter and follower devices in the kit's rfmode=1."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import FigureError, copy_project, schematic_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COPY = os.path.join(ROOT, "build", "rfmode")
OUTPUT = os.path.join(ROOT, "build", "rfmode.txt")
CORE = "circuits/lna_core.spice"
DEVICES = ["xmp1", "xmn1", "xmsf"]
BENCHES = {"sp": "s21_min_db", "noise": "nf_max_db"}
RUNS = "build/rfmode_runs"



def set_rfmode(lines, devices):
    found = set()
    index = 0
    while index < len(lines):
        fields = lines[index].split()
        if not fields or fields[0].lower() not in devices:
            index += 1
            continue

        # the instance may run on over continuation lines
        last = index
        while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
            last += 1
        statement = " ".join(lines[index:last + 1])
        if re.search(r"\brfmode\s*=", statement, re.I):
            for line in range(index, last + 1):
                lines[line] = re.sub(r"\brfmode\s*=\s*\S+", "rfmode=1", lines[line], flags=re.I)
        else:
            lines[last] = lines[last].rstrip() + " rfmode=1"
        found.add(fields[0].lower())
        index = last + 1

    missing = [device for device in devices if device not in found]
    if missing:
        raise FigureError(f"{CORE}: no instance {', '.join(missing)}")
    return lines


def main():
    try:
        copy_project(COPY, CORE, lambda lines: set_rfmode(lines, DEVICES))
        before, after = (schematic_figures(root, BENCHES, "tt", RUNS) for root in (ROOT, COPY))
    except (FigureError, OSError) as error:
        print(f"rfmode: {error}", file=sys.stderr)
        return 1

    rows = [f"{'figure':12} {'rfmode=0':>10} {'rfmode=1':>10} {'change':>8}"]
    for name in BENCHES.values():
        rows.append(f"{name:12} {before[name]:10.3f} {after[name]:10.3f} {after[name] - before[name]:+8.3f}")
    text = "\n".join(rows) + f"\n\nrfmode=1 on {', '.join(DEVICES)} of {CORE}, tt, schematic\n"

    with open(OUTPUT, "w") as stream:
        stream.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
