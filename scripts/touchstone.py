#!/usr/bin/env python3
"""Touchstone files of the sp testbench at every corner of the sign-off configuration."""
import glob
import os
import shutil
import subprocess
import sys

import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/lna.toml"
RUNS = "build/signoff/lna.sim.sp/spec/sp"
OUTPUT = "build/touchstone"


def corners(config=CONFIG):
    names = []
    pending = [config]
    while pending:
        with open(os.path.join(ROOT, pending.pop()), "rb") as stream:
            data = tomllib.load(stream)
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
        names += [corner["name"] for corner in data.get("corner", [])]
    if not names:
        sys.exit(f"touchstone: {config} names no corner")
    return names


def main():
    names = corners()
    command = ["signoff", "sim", CONFIG, "sp", "--corner", ",".join(names), "--samples", "0"]
    print(" ".join(command), flush=True)

    # signoff sim exits with 1 when a row misses, so only a missing file marks a failed run
    subprocess.run(command, cwd=ROOT)

    output = os.path.join(ROOT, OUTPUT)
    os.makedirs(output, exist_ok=True)
    for old in glob.glob(os.path.join(output, "lna_*.s2p")):
        os.remove(old)

    missing = []
    for name in names:
        source = os.path.join(ROOT, RUNS, name, "lna.s2p")
        if not os.path.isfile(source):
            missing.append(f"{name}: no {os.path.relpath(source, ROOT)}")
            continue
        target = os.path.join(output, f"lna_{name}.s2p")
        shutil.copy(source, target)
        print(f"S-parameters at {name}: {os.path.relpath(target, ROOT)}")

    for line in missing:
        print(f"touchstone: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
