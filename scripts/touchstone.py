#!/usr/bin/env python3
"""Touchstone files of the sp testbench at every corner of the sign-off configuration."""
import glob
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lna_meas import config as config_file  # noqa: E402
CONFIG = "signoff/lna.toml"
RUNS = "build/signoff/lna.sim.sp/spec/sp"
OUTPUT = "build/touchstone"


def corners(config=CONFIG):
    names = [corner["name"] for corner in config_file.load(config)[1]]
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
