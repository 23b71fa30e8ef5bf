#!/usr/bin/env python3
"""Plots and out-of-band table of the datasheet, from sp and noise at the five corners and the model sweep."""
import argparse
import csv
import io
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna_meas import MeasurementError, band, detector, noise, sparams  # noqa: E402
from lna_meas import config as config_file  # noqa: E402

GENERATOR = "scripts/datasheet.py (make datasheet)"
CONFIG = "signoff/lna.toml"
CORNERS = ["tt", "ss_hot", "ss_hot_lowres", "ss_cold", "ff_cold"]
BENCHES = ["sp", "noise"]
RUNS = Path("build/datasheet")
DOC = Path("doc")
SWEEP = Path("build/model/sweep.csv")
CURVE = Path("benches/detector_curve.csv")
DRAWN = ("lna_core", "lna_detector")

# each run is one ngspice thread
PARALLEL_RUNS = 4

PALETTE_COLOURS = 128

BAND_HZ = (3.1e9, 5e9)
SPAN_HZ = (0.5e9, 10e9)
OUT_OF_BAND_HZ = [1e9, 2.4e9, 4e9, 7e9]
TONE_DBM = -30.0
TONE_HZ = 4e9

NOMINAL_VDD = 1.2
TT_SUPPLIES = [1.08, 1.32]
VDD_TOLERANCE = 1e-6

LIMIT_ROWS = {
    "s21": "min", "s11": "max", "nf": "max", "s22": "max", "detector_gain": "max",
    "hg_s21_typical": "min", "hg_s21": "min", "hg_s11": "max", "hg_nf": "max", "hg_nf_corners": "max",
}

# high-gain mode at the five corners, its benches run with hg high
HIGH_GAIN_BENCHES = ["sp_hg", "noise_hg"]
HIGH_GAIN_AT = "hg=1"
HIGH_GAIN_BAND_HZ = (3.1e9, 10.6e9)
HIGH_GAIN_SPAN_HZ = (1e9, 14e9)

SWEEP_COLUMNS = [
    "corner", "process", "vdd", "temp", "s21_db", "nf_db", "ip1db_dbm", "detector_dv_mv", "read_error_db",
]
SWEEP_TEXT = {"corner", "process"}

COLOURS = {
    "tt": "tab:blue",
    "ss_hot": "tab:red",
    "ss_hot_lowres": "tab:orange",
    "ss_cold": "tab:purple",
    "ff_cold": "tab:green",
}
SPARE_COLOURS = ["tab:brown", "tab:pink", "tab:olive", "tab:cyan", "tab:gray"]

TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.I | re.M)

TRANSISTOR_SOURCE = "signoff sim {bench} at five corners (make datasheet), lna_core and lna_detector extracted, other blocks schematic"
MODEL_SOURCE = "model, build/model/sweep.csv (make model-sweep), plotted by make datasheet"


# limits and corners

def load_config(config=CONFIG):
    """Specification rows by name and corners by name, following includes."""
    rows, corners = config_file.load(config)
    return {row["name"]: row for row in rows}, {corner["name"]: corner for corner in corners}


def load_limits(rows, config=CONFIG):
    limits = {}
    for name, kind in LIMIT_ROWS.items():
        if kind not in rows.get(name, {}):
            raise MeasurementError(f"{config}: no row {name} with a {kind} bound")
        limits[name] = float(rows[name][kind])
    return limits


# transistor runs

def run_folder(out, bench, corner):
    return out / "spec" / bench / corner


def command_line(bench, corner):
    out = RUNS / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    if bench in HIGH_GAIN_BENCHES:
        command += ["--at", HIGH_GAIN_AT]
    return out, command


def simulate(bench, corner):
    out, command = command_line(bench, corner)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)

    # signoff sim exits with 1 when a row misses, which is no fault of the run
    if result.returncode not in (0, 1):
        raise MeasurementError(f"{' '.join(command)}: exit code {result.returncode}: {result.stderr.strip()}")
    check_extracted(ROOT / out)
    if bench not in HIGH_GAIN_BENCHES:
        return run_folder(ROOT / out, bench, corner)

    # signoff names the folder by the value as it prints it (hg_1.0)
    name = HIGH_GAIN_AT.split("=")[0]
    folders = sorted((ROOT / out / "spec" / bench).glob(f"{corner}_{name}_*"))
    if len(folders) != 1:
        raise MeasurementError(f"{out}: {len(folders)} run folders of {bench} at {corner} with {name} set, 1 expected")
    return folders[0]


def check_extracted(out):
    netlists = out / "netlists"
    for cell in DRAWN:
        if (netlists / f"{cell}.schematic.spice").exists() or not (netlists / f"{cell}.spice").exists():
            raise MeasurementError(f"{out}: {cell} was not simulated extracted (make layout)")


def simulate_corners():
    jobs = [(bench, corner) for corner in CORNERS for bench in BENCHES]
    jobs += [(bench, corner) for corner in CORNERS for bench in HIGH_GAIN_BENCHES]
    for bench, corner in jobs:
        print(" ".join(command_line(bench, corner)[1]), flush=True)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {job: pool.submit(simulate, *job) for job in jobs}

    folders = {}
    errors = []
    for job, future in futures.items():
        try:
            folders[job] = future.result()
        except (MeasurementError, OSError) as error:
            errors.append(str(error))
    if errors:
        raise MeasurementError("\n".join(errors))
    return folders


# reading and reduction

def value_at(frequency, values, at_hz, source):
    """A real quantity at one frequency, linear between sweep points."""
    band.check_covers(frequency, at_hz, at_hz, source)
    return float(np.interp(at_hz, frequency, values))


def s21_db(frequency, s):
    return sparams.magnitude_db(frequency, s[:, 1, 0], "S21")


def s21_db_at(frequency, s, at_hz, source):
    return value_at(frequency, s21_db(frequency, s), at_hz, source)


def deck_temperature(text, source):
    found = TEMP_LINE.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"{source}: {len(found)} .temp lines, exactly one expected")
    return noise.read_temperature({"SIGNOFF_TEMP": found[0]})


def nf_db(frequency, inoise, celsius, source):
    factor = noise.noise_factor(frequency, inoise, celsius, source)
    return 10 * np.log10(np.maximum(factor, 1.0))


def read_sp_run(folder):
    return sparams.read_sp(folder / "sp.dat")


def read_noise_run(folder):
    deck = folder / "run.sp"
    try:
        text = deck.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{deck}: can't read ({error})") from None
    celsius = deck_temperature(text, deck)
    path = folder / "noise.dat"
    frequency, inoise = noise.read_noise(path)
    return frequency, nf_db(frequency, inoise, celsius, path)


def read_sweep(path):
    """Rows of the model sweep, numbers as floats."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: model sweep not found (make model-sweep)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: can't read ({error})") from None

    numbered = [
        (number, line)
        for number, line in enumerate(lines, start=1)
        if line.strip() and not line.lstrip().startswith("#")
    ]
    if not numbered:
        raise MeasurementError(f"{path}: model sweep is empty")

    number, header = numbered[0]
    names = [name.strip() for name in next(csv.reader([header]))]
    missing = [name for name in SWEEP_COLUMNS if name not in names]
    if missing:
        raise MeasurementError(f"{path}:{number}: no column {', '.join(missing)}")
    if len(names) != len(SWEEP_COLUMNS):
        raise MeasurementError(f"{path}:{number}: header must hold exactly {','.join(SWEEP_COLUMNS)}")

    rows = []
    seen = set()
    for number, line in numbered[1:]:
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        row = {}
        for name, field in zip(names, fields):
            if name in SWEEP_TEXT:
                if not field:
                    raise MeasurementError(f"{path}:{number}: {name} is empty")
                row[name] = field
                continue
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {name} {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: {name} is not finite")
            row[name] = value
        key = (row["corner"], round(row["vdd"], 6), row["temp"])
        if key in seen:
            raise MeasurementError(
                f"{path}:{number}: {row['corner']} at {row['vdd']:g} V and {row['temp']:g} C twice"
            )
        seen.add(key)
        rows.append(row)

    if not rows:
        raise MeasurementError(f"{path}: model sweep has a header and no rows")
    return rows


def sweep_corners(rows):
    return list(dict.fromkeys(row["corner"] for row in rows))


def sweep_supplies(rows, corner):
    return sorted({row["vdd"] for row in rows if row["corner"] == corner})


def sweep_line(rows, corner, vdd, column, source):
    """Temperatures and one column of a corner at one supply, by rising temperature."""
    chosen = sorted(
        (row["temp"], row[column])
        for row in rows
        if row["corner"] == corner and abs(row["vdd"] - vdd) <= VDD_TOLERANCE
    )
    if not chosen:
        raise MeasurementError(f"{source}: no rows of {corner} at {vdd:g} V")
    return np.array([temp for temp, _ in chosen]), np.array([value for _, value in chosen])


def detector_point(curve, pout_dbm, source):
    """Rise of DETP - DETN at an output power, linear in log10 of the rise."""
    pout, dv = curve
    if not pout[0] <= pout_dbm <= pout[-1]:
        raise MeasurementError(
            f"{source}: {pout_dbm:.2f} dBm outside the curve, {pout[0]:.2f} to {pout[-1]:.2f} dBm"
        )
    return float(10 ** np.interp(pout_dbm, pout, np.log10(dv)))


# plots

def colour(corner, corners):
    if corner in COLOURS:
        return COLOURS[corner]
    others = [name for name in corners if name not in COLOURS]
    return SPARE_COLOURS[others.index(corner) % len(SPARE_COLOURS)]


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def mark_band(axis):
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.92", zorder=0)


def band_limit(axis, value, label):
    axis.hlines(value, BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, colors="black", linestyles="dashed", label=label)


def save(figure, name, footer, title):
    figure.text(0.01, 0.012, footer, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # a palette keeps the committed picture near a fifth of its RGBA size, and the octree
    # method is used because median cut loses the legend's colours when few pixels have them
    text = PngInfo()
    for key, value in [("Title", title), ("Software", GENERATOR), ("Source", footer)]:
        text.add_text(key, value)
    path = ROOT / DOC / name
    palette = Image.open(buffer).convert("RGB").quantize(PALETTE_COLOURS, method=Image.Quantize.FASTOCTREE)
    palette.save(path, optimize=True, pnginfo=text)
    print(f"{DOC / name}: {path.stat().st_size} bytes")


def span(frequency):
    return (frequency >= SPAN_HZ[0]) & (frequency <= SPAN_HZ[1])


def plot_s21(sp_runs, limits):
    figure, (axis,) = new_figure()
    mark_band(axis)
    for corner, (frequency, s) in sp_runs.items():
        inside = span(frequency)
        values = s21_db(frequency, s)
        axis.plot(frequency[inside] / 1e9, values[inside], color=colour(corner, CORNERS), label=corner)
    band_limit(axis, limits["s21"], f"limit {limits['s21']:g} dB")
    axis.set_xlim(SPAN_HZ[0] / 1e9, SPAN_HZ[1] / 1e9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_title("S21, band 3.1 to 5 GHz shaded")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "datasheet_s21.png", TRANSISTOR_SOURCE.format(bench="sp"), "S21 against frequency")


def plot_reflection(sp_runs, limits):
    figure, axes = new_figure(2)
    panels = [(0, "S11", "s11", "limit"), (1, "S22", "s22", "stretch limit")]
    for (index, name, row, word), axis in zip(panels, axes):
        mark_band(axis)
        for corner, (frequency, s) in sp_runs.items():
            inside = span(frequency)
            values = sparams.magnitude_db(frequency, s[:, index, index], name)
            axis.plot(frequency[inside] / 1e9, values[inside], color=colour(corner, CORNERS), label=corner)
        band_limit(axis, limits[row], f"{word} {limits[row]:g} dB")
        axis.set_ylabel(f"{name} (dB)")
        axis.grid(alpha=0.3)
    axes[0].set_title("S11 and S22, band 3.1 to 5 GHz shaded")
    axes[0].legend(fontsize=7, ncol=2)
    axes[1].legend(handles=axes[1].get_legend_handles_labels()[0][-1:], fontsize=7)
    axes[1].set_xlim(SPAN_HZ[0] / 1e9, SPAN_HZ[1] / 1e9)
    axes[1].set_xlabel("frequency (GHz)")
    save(figure, "datasheet_s11_s22.png", TRANSISTOR_SOURCE.format(bench="sp"), "S11 and S22 against frequency")


def plot_nf(noise_runs, limits):
    figure, (axis,) = new_figure()
    mark_band(axis)
    for corner, (frequency, values) in noise_runs.items():
        axis.plot(frequency / 1e9, values, color=colour(corner, CORNERS), label=corner)
    band_limit(axis, limits["nf"], f"limit {limits['nf']:g} dB")
    axis.set_xlim(3.0, 5.1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_title("Noise figure referred to 290 K, 3.1 to 5 GHz")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "datasheet_nf.png", TRANSISTOR_SOURCE.format(bench="noise"), "Noise figure against frequency")


def plot_curve(curve, tt_s21_db):
    pout, dv = curve
    operating_pout = TONE_DBM + tt_s21_db
    operating_dv = detector_point(curve, operating_pout, CURVE)

    figure, (axis,) = new_figure()
    axis.semilogx(dv * 1e3, pout, marker="o", markersize=3, color=COLOURS["tt"], label="tt, 1.2 V, 27 C")
    axis.plot(
        operating_dv * 1e3, operating_pout, marker="D", color="black", linestyle="none",
        label=f"{TONE_DBM:g} dBm tone at tt, S21 {tt_s21_db:.2f} dB at 4 GHz",
    )
    axis.set_xlabel("DETP - DETN rise (mV)")
    axis.set_ylabel("output power at 4 GHz into 50 ohm (dBm)")
    axis.set_title("Detector conversion curve")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    footer = f"{CURVE} ({curve_source()}), tone point from S21 at tt in make datasheet"
    save(figure, "datasheet_detector_curve.png", footer, "Detector conversion curve")


def curve_source():
    """What the committed curve's first line says made it."""
    first = (ROOT / CURVE).read_text(encoding="ascii").splitlines()[0]
    if not first.startswith("# written by "):
        raise MeasurementError(f"{CURVE}: first line does not name its generator")
    return "make curve: " + first.removeprefix("# written by ").removesuffix("; do not edit")


def plot_model(rows, column, name, unit, limit, path, source):
    corners = sweep_corners(rows)
    if "tt" not in corners:
        raise MeasurementError(f"{source}: no rows of tt")

    figure, (axis,) = new_figure()
    for corner in corners:
        temp, values = sweep_line(rows, corner, NOMINAL_VDD, column, source)
        label = f"{corner}, {NOMINAL_VDD:g} V"
        axis.plot(temp, values, marker="o", markersize=3, color=colour(corner, corners), label=label)
    for vdd, style in zip(TT_SUPPLIES, ["--", "-."]):
        temp, values = sweep_line(rows, "tt", vdd, column, source)
        axis.plot(temp, values, linestyle=style, color=colour("tt", corners), label=f"tt, {vdd:g} V")
    axis.axhline(limit, color="black", linestyle="dashed", linewidth=1, label=f"limit {limit:g} {unit}")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel(f"{name} at 4 GHz ({unit})")
    axis.set_title(f"{name[0].upper()}{name[1:]} at 4 GHz against temperature, model")
    axis.grid(alpha=0.3)
    axis.margins(y=0.2)
    axis.legend(fontsize=7, ncol=2, loc="best")
    save(figure, path, MODEL_SOURCE, f"Model {name} against temperature")


def plot_read_error(rows, limit, source):
    corners = sweep_corners(rows)
    supplies = sorted({row["vdd"] for row in rows})
    styles = [":", "-", "-.", (0, (1, 1)), (0, (3, 1, 1, 1, 1, 1))]

    figure, (axis,) = new_figure()
    for corner in corners:
        for vdd in sweep_supplies(rows, corner):
            temp, values = sweep_line(rows, corner, vdd, "read_error_db", source)
            style = styles[supplies.index(vdd) % len(styles)]
            axis.plot(temp, values, linestyle=style, marker="o", markersize=2, color=colour(corner, corners))
    for sign in (1, -1):
        axis.axhline(sign * limit, color="black", linestyle="dashed", linewidth=1)

    corner_keys = [Line2D([], [], color=colour(corner, corners), label=corner) for corner in corners]
    supply_keys = [
        Line2D([], [], color="0.3", linestyle=styles[index % len(styles)], label=f"{vdd:g} V")
        for index, vdd in enumerate(supplies)
    ]
    limit_key = [Line2D([], [], color="black", linestyle="dashed", label=f"limit \u00b1{limit:g} dB")]
    axis.legend(handles=corner_keys + supply_keys + limit_key, fontsize=7, ncol=3, loc="best")
    axis.margins(y=0.3)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("read minus S21 at 4 GHz (dB)")
    axis.set_title("Detector-read gain error against temperature, model")
    axis.grid(alpha=0.3)
    save(figure, "datasheet_read_error.png", MODEL_SOURCE, "Model detector-read gain error against temperature")


def write_out_of_band(sp_runs, corners):
    header = ["corner", "VDD (V)", "temp (C)", *(f"{at / 1e9:g} GHz" for at in OUT_OF_BAND_HZ)]
    lines = [header]
    for corner, (frequency, s) in sp_runs.items():
        values = [f"{s21_db_at(frequency, s, at, corner):.2f}" for at in OUT_OF_BAND_HZ]
        lines.append([corner, f"{corners[corner]['vdd']:g}", f"{corners[corner]['temp']:g}", *values])
    widths = [max(len(line[index]) for line in lines) for index in range(len(header))]
    table = [
        "  ".join([line[0].ljust(widths[0]), *(text.rjust(width) for text, width in zip(line[1:], widths[1:]))])
        for line in lines
    ]
    text = "\n".join([
        f"S21 in dB at each corner, written by {GENERATOR} from signoff sim sp.",
        "lna_core and lna_detector are simulated as their extracted layouts and the other blocks as schematics.",
        "",
        *table,
    ]) + "\n"

    (ROOT / DOC / "datasheet_out_of_band.txt").write_text(text)
    print(text, end="")


# main

def plot_high_gain(sp_runs, noise_runs, limits):
    """S21, S11 and noise figure with hg high at every corner, with the rows at every corner and at tt."""
    figure, axes = new_figure(3)
    figure.set_size_inches(6.4, 7.2)
    for corner in sp_runs:
        frequency, s = sp_runs[corner]
        inside = (frequency >= HIGH_GAIN_SPAN_HZ[0]) & (frequency <= HIGH_GAIN_SPAN_HZ[1])
        noise_frequency, noise_values = noise_runs[corner]
        curves = [
            (frequency[inside], s21_db(frequency, s)[inside]),
            (frequency[inside], sparams.magnitude_db(frequency, s[:, 0, 0], "S11")[inside]),
            (noise_frequency, noise_values),
        ]
        for (x, y), axis in zip(curves, axes):
            axis.plot(x / 1e9, y, color=colour(corner, list(sp_runs)), label=corner)
    rows = [
        ("S21 (dB)", [("hg_s21", "dashed"), ("hg_s21_typical", "dotted")]),
        ("S11 (dB)", [("hg_s11", "dashed")]),
        ("NF (dB)", [("hg_nf_corners", "dashed"), ("hg_nf", "dotted")]),
    ]
    for (label, lines), axis in zip(rows, axes):
        axis.axvspan(HIGH_GAIN_BAND_HZ[0] / 1e9, HIGH_GAIN_BAND_HZ[1] / 1e9, color="0.92", zorder=0)
        for row, style in lines:
            where = " at tt" if row in ("hg_s21_typical", "hg_nf") else ""
            axis.hlines(limits[row], HIGH_GAIN_BAND_HZ[0] / 1e9, HIGH_GAIN_BAND_HZ[1] / 1e9, colors="black",
                        linestyles=style, label=f"{row} {limits[row]:g} dB{where}")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=6, ncol=2)
    axes[1].legend(handles=axes[1].get_legend_handles_labels()[0][-1:], fontsize=6)
    axes[2].legend(handles=axes[2].get_legend_handles_labels()[0][-2:], fontsize=6)
    axes[0].set_title("High-gain mode at the five corners, band 3.1 to 10.6 GHz shaded")
    axes[-1].set_xlim(HIGH_GAIN_SPAN_HZ[0] / 1e9, HIGH_GAIN_SPAN_HZ[1] / 1e9)
    axes[-1].set_xlabel("frequency (GHz)")
    footer = (f"signoff sim sp_hg, noise_hg --at {HIGH_GAIN_AT} (make datasheet),"
              " lna_core, lna_detector extracted, rest schematic")
    save(figure, "datasheet_high_gain.png", footer, "High-gain mode S21, S11 and noise figure against frequency")


def transistor_sheets(limits, corners):
    folders = simulate_corners()
    sp_runs = {corner: read_sp_run(folders[("sp", corner)]) for corner in CORNERS}
    noise_runs = {corner: read_noise_run(folders[("noise", corner)]) for corner in CORNERS}

    plot_s21(sp_runs, limits)
    plot_reflection(sp_runs, limits)
    plot_nf(noise_runs, limits)
    frequency, s = sp_runs["tt"]
    plot_curve(detector.read_curve(ROOT / CURVE), s21_db_at(frequency, s, TONE_HZ, "tt"))
    write_out_of_band(sp_runs, corners)
    plot_high_gain({corner: read_sp_run(folders[("sp_hg", corner)]) for corner in CORNERS},
                   {corner: read_noise_run(folders[("noise_hg", corner)]) for corner in CORNERS}, limits)


def model_sheets(path, limits):
    rows = read_sweep(path)
    plot_model(rows, "s21_db", "S21", "dB", limits["s21"], "datasheet_model_gain.png", path)
    plot_model(rows, "nf_db", "noise figure", "dB", limits["nf"], "datasheet_model_nf.png", path)
    plot_read_error(rows, limits["detector_gain"], path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sweep", type=Path, default=SWEEP, help=f"model sweep CSV (default {SWEEP})")
    arguments = parser.parse_args()

    (ROOT / DOC).mkdir(exist_ok=True)
    try:
        rows, corners = load_config()
        limits = load_limits(rows)
    except (MeasurementError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # the model plots are attempted even when a run failed, so both reasons are reported
    errors = []
    try:
        transistor_sheets(limits, corners)
    except (MeasurementError, OSError) as error:
        errors.append(str(error))
    try:
        model_sheets(arguments.sweep, limits)
    except (MeasurementError, OSError) as error:
        errors.append(str(error))

    for error in errors:
        print(f"datasheet: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
