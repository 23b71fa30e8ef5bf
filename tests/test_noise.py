import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lna_meas import MeasurementError, noise

CASES = Path(__file__).resolve().parent / "cases"
PORT_OHMS = 50.0


def pad_resistors():
    values = {}
    for line in (CASES / "noise_pad.inc").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("r"):
            values[fields[0]] = float(fields[3])
    return values


def parallel(*resistors):
    return 1 / sum(1 / resistor for resistor in resistors)


def pad_loss():
    """Available power loss of the pad driven from 50 ohm."""
    r = pad_resistors()
    source = parallel(r["rsource"], r["rshunt1"])
    divider = r["rshunt1"] / (r["rsource"] + r["rshunt1"])
    thevenin = divider * r["rshunt2"] / (source + r["rseries"] + r["rshunt2"])
    output_ohms = parallel(source + r["rseries"], r["rshunt2"])
    available_gain = thevenin**2 / output_ohms * r["rsource"]
    return 1 / available_gain


def simulate(tmp_path, deck):
    subprocess.run(
        ["ngspice", "-b", str(CASES / deck)],
        cwd=tmp_path,
        env={**os.environ, "HOME": str(tmp_path), "OMP_NUM_THREADS": "1"},
        capture_output=True,
        check=True,
        timeout=60,
    )
    assert (tmp_path / "noise.dat").exists()


def test_pad_loss_is_6_db():
    assert 10 * math.log10(pad_loss()) == pytest.approx(6.02, abs=0.01)


def test_pad_at_290_k_reads_its_loss(tmp_path, run_post, read_figures):
    simulate(tmp_path, "noise_pad_16p85c.cir")
    nf = read_figures(run_post("noise_post.py", temperature=16.85))["nf_max_db"]
    assert nf == pytest.approx(10 * math.log10(pad_loss()), abs=0.01)


def test_hot_pad_is_referred_to_290_k(tmp_path, run_post, read_figures):
    simulate(tmp_path, "noise_pad_105c.cir")
    nf = read_figures(run_post("noise_post.py", temperature=105))["nf_max_db"]
    expected = 10 * math.log10(1 + (pad_loss() - 1) * 378.15 / 290)
    assert nf == pytest.approx(expected, abs=0.01)
    assert nf == pytest.approx(6.91, abs=0.01)


def test_squared_spectrum_is_refused():
    frequency = np.array([3e9, 5e9])
    inoise = np.full(2, 4 * 1.380649e-23 * 290 * PORT_OHMS * 4)
    with pytest.raises(MeasurementError, match="below 1"):
        noise.noise_factor(frequency, inoise, 16.85)


def test_band_must_be_covered(tmp_path, wrdata_writer, run_post):
    frequency = np.linspace(3.5e9, 5e9, 4)
    wrdata_writer(tmp_path / "noise.dat", "frequency", frequency,
                  {"inoise_spectrum": np.full(4, 2e-9), "onoise_spectrum": np.full(4, 1e-9)})
    result = run_post("noise_post.py", temperature=27)
    assert result.returncode != 0
    assert "does not cover" in result.stderr
    assert result.stdout == ""


GOOD = (
    " frequency inoise_spectrum onoise_spectrum\n"
    " 3.0e+09 2.0e-09 5.0e-10\n"
    " 4.0e+09 2.0e-09 5.0e-10\n"
    " 5.0e+09 2.0e-09 5.0e-10\n"
)

GARBLED = {
    "missing column": GOOD.replace(" onoise_spectrum", ""),
    "non-numeric": GOOD.replace("4.0e+09 2.0e-09", "4.0e+09 2.0e-O9"),
    "truncated row": GOOD[: GOOD.rindex("5.0e-10")],
    "empty": "",
    "header only": GOOD.splitlines()[0] + "\n",
    "no header": "\n".join(GOOD.splitlines()[1:]) + "\n",
    "nan": GOOD.replace("2.0e-09 5.0e-10\n 5.0e+09", "nan 5.0e-10\n 5.0e+09"),
    "falling frequency": GOOD.replace(" 4.0e+09", " 6.0e+09"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_fails(tmp_path, run_post, case):
    path = tmp_path / "noise.dat"
    path.write_text(GARBLED[case])
    with pytest.raises(MeasurementError, match="noise.dat"):
        noise.read_noise(path)

    result = run_post("noise_post.py", temperature=27)
    assert result.returncode != 0
    assert "noise.dat" in result.stderr
    assert result.stdout == ""


def test_good_file_passes(tmp_path, run_post, read_figures):
    (tmp_path / "noise.dat").write_text(GOOD)
    assert "nf_max_db" in read_figures(run_post("noise_post.py", temperature=27))


def test_missing_file_fails(run_post):
    result = run_post("noise_post.py", temperature=27)
    assert result.returncode != 0
    assert "not found" in result.stderr


@pytest.mark.parametrize("temperature", [None, "", "hot", "nan", "-300"])
def test_missing_or_garbled_temperature_fails(tmp_path, run_post, temperature):
    (tmp_path / "noise.dat").write_text(GOOD)
    result = run_post("noise_post.py", temperature=temperature)
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr
    assert result.stdout == ""
