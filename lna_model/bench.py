import csv
import math
import os
import sys

from lna_meas import MeasurementError
from lna_meas import detector as conversion
from lna_model import ModelError, amplifier, blocks, compression, detector, noise, parameters, spice

CURVE = spice.ROOT / "benches" / "detector_curve.csv"
TONE_DBM = -30.0
# the read error is predicted over the whole temperature range at the corner's
# process and supply
READ_TEMPERATURES = (-40.0, 0.0, 27.0, 65.0, 105.0)
COLUMNS = (
    "temp", "vdd", "s21_db", "s11_db", "nf_db", "ip1db_dbm", "iip3_dbm",
    "detector_dv_mv", "read_error_db", "iref_ua", "transistor_s21_db",
)


def corner_value(name):
    text = os.environ.get(name)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ModelError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name}={text!r} is not finite")
    return value


def stage_compression(paths, folder, whole, p, response, tag):
    """Input 1 dB compression and IIP3 in dBm from the stages' swept transfers."""
    boost = abs(response.boost)
    inverter_drive = p["gm_p"] - 1 / p["rf"] + p["gm_n"] * boost
    inverter_load = 1 / (inverter_drive / abs(response.inverter) - p["g_inv"] - 1 / p["rf"])
    follower_load = 1 / (p["gm_f"] / abs(response.follower) - p["g_out"])
    if not (inverter_load > 0 and follower_load > 0):
        raise ModelError(f"no resistive load gives the 4 GHz stage gains ({inverter_load:.4g}, {follower_load:.4g} ohm)")
    drive, inverter, follower = blocks.transfer_sweeps(
        paths, folder, whole, p["temp"], tag, boost, inverter_load, follower_load
    )
    first = compression.polynomial(drive, inverter, compression.FIT_SPAN["inverter"])
    second = compression.polynomial(drive, follower, compression.FIT_SPAN["follower"])
    c1, _, c3 = compression.cascade(first, abs(response.gate_divider), second)
    to_source = response.nodes["in_per_source"]
    return (
        compression.available_dbm(compression.compression_amplitude(c1, c3), to_source),
        compression.available_dbm(compression.intercept_amplitude(c1, c3), to_source),
    )


def evaluate(paths, folder, vdd, temp, curve):
    """Block runs, fit and model at one supply and temperature."""
    tag = f"{temp:g}C".replace("-", "m")
    whole = blocks.whole(paths, folder, vdd, temp, tag)
    figures = blocks.admittances(paths, folder, whole, temp, tag)
    path = folder / f"parameters_{tag}.json"
    parameters.write(path, parameters.fit(whole, figures, vdd, temp))

    # the model runs from the file, so what it was given is what is kept
    p = parameters.read(path)

    response = amplifier.solve(p)
    s21_db = amplifier.db(response.s21)
    ip1db, iip3 = stage_compression(paths, folder, whole, p, response, tag)
    error, rise = detector.read_error(s21_db, p["n_squarer"], p["tap"], temp, TONE_DBM, curve, CURVE)
    return {
        "temp": temp,
        "vdd": vdd,
        "s21_db": s21_db,
        "s11_db": amplifier.db(response.s11),
        "nf_db": noise.noise_figure(p, response),
        "ip1db_dbm": ip1db,
        "iip3_dbm": iip3,
        "detector_dv_mv": 1e3 * rise,
        "read_error_db": error,
        "iref_ua": 1e6 * p["iref"],
        "transistor_s21_db": amplifier.db(complex(whole["s21_re"], whole["s21_im"])),
    }


def main():
    header, netlist, folder = spice.environment()
    vdd = corner_value("SIGNOFF_VDD")
    temp = corner_value("SIGNOFF_TEMP")
    try:
        curve = conversion.read_curve(CURVE)
    except MeasurementError as error:
        raise ModelError(str(error)) from None

    temperatures = sorted(set(READ_TEMPERATURES) | {temp})
    rows = {t: evaluate((header, netlist), folder, vdd, t, curve) for t in temperatures}
    with open(folder / "model.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for t in temperatures:
            writer.writerow({key: f"{rows[t][key]:.6g}" for key in COLUMNS})

    here = rows[temp]
    figures = {
        "s21_error_db": abs(here["s21_db"] - here["transistor_s21_db"]),
        "s21_db": here["s21_db"],
        "transistor_s21_db": here["transistor_s21_db"],
        "s11_db": here["s11_db"],
        "nf_db": here["nf_db"],
        "ip1db_dbm": here["ip1db_dbm"],
        "iip3_dbm": here["iip3_dbm"],
        "detector_dv_mv": here["detector_dv_mv"],
        "read_error_db": abs(here["read_error_db"]),
        "read_error_temp_db": max(abs(rows[t]["read_error_db"]) for t in READ_TEMPERATURES),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} came out as {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"lna_model: error: {error}", file=sys.stderr)
        sys.exit(1)
