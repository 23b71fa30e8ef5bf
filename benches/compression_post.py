#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna_meas import compression, post, wrdata  # noqa: E402


def measure():
    parser = argparse.ArgumentParser(description="output power and gain of one tone from compression.dat")
    parser.add_argument(
        "--freq", type=post.finite_float, default=4e9, help="tone frequency in Hz (default 4e9)"
    )
    parser.add_argument(
        "--tstart", type=post.finite_float, required=True,
        help="time in s before which the record is discarded",
    )
    arguments = parser.parse_args()

    path = post.run_dir() / "compression.dat"
    time, columns = wrdata.read(path, scale="time", vectors=("v(src)", "v(rfout)"), min_rows=2)

    # the source's own amplitude gives pin, so the figure follows any tone_amp the run was given
    source = compression.tone_amplitude(time, columns["v(src)"], arguments.freq, arguments.tstart, path)
    output = compression.tone_amplitude(time, columns["v(rfout)"], arguments.freq, arguments.tstart, path)
    pin_dbm = compression.available_dbm(source)
    pout_dbm = compression.load_dbm(output)
    return {"pin_dbm": pin_dbm, "pout_dbm": pout_dbm, "gain_db": pout_dbm - pin_dbm}


if __name__ == "__main__":
    post.main(measure)
