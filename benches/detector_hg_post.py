#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import detector_post  # noqa: E402
from lna_meas import detector, post  # noqa: E402


def measure():
    figures = detector_post.measure()

    # the read takes the whole command line; the curve and the tone are read
    # from it again for the output level
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--curve", type=Path, required=True)
    parser.add_argument("--pin-dbm", type=post.finite_float, required=True)
    arguments, _ = parser.parse_known_args()

    pout_dbm = figures["gain_read_db"] + arguments.pin_dbm
    figures.update(detector.curve_margins(detector.read_curve(arguments.curve), pout_dbm))
    return figures


if __name__ == "__main__":
    post.main(measure)
