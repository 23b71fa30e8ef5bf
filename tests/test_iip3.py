import numpy as np
import pytest

from lna_meas import MeasurementError, twotone

F1 = 4.0e9
F2 = 4.1e9
STEP = 1e-12
TSTART = 3e-9
PIN_DBM = -30.0


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


def two_tone(amplitudes, stop=25e-9, step=STEP, seed=1):
    """A linearized record with the given peak amplitudes at f1, f2, 2f1-f2 and 2f2-f1."""
    time = np.arange(int(round(stop / step)) + 1) * step
    frequencies = [F1, F2, 2 * F1 - F2, 2 * F2 - F1]
    phases = [0.3, 1.1, -0.7, 2.0]
    voltage = sum(
        amplitude * np.cos(2 * np.pi * frequency * time + phase)
        for amplitude, frequency, phase in zip(amplitudes, frequencies, phases)
    )
    voltage += 1e-6 * np.random.default_rng(seed).standard_normal(time.size)

    # a start-up transient that must be discarded
    voltage = voltage + np.where(time < TSTART, 0.4 * np.exp(-time / 1e-9), 0.0)
    return time, voltage


def arguments(*extra):
    return ["--f1", F1, "--f2", F2, "--pin-dbm", PIN_DBM, "--tstart", TSTART, *extra]


@pytest.mark.parametrize("worse", ["lower", "upper"])
def test_known_iip3(tmp_path, wrdata_writer, run_post, read_figures, worse):
    # unequal tones, so pairing a tone with the wrong IM3 product moves the answer
    fundamental = [0.5, 0.25]
    im3 = [5e-3, 1e-3] if worse == "lower" else [1e-3, 2.5e-3]
    time, voltage = two_tone(fundamental + im3)
    wrdata_writer(tmp_path / "iip3.dat", "time", time, {"v(rfout)": voltage})

    lower = PIN_DBM + (dbm(0.5) - dbm(im3[0])) / 2
    upper = PIN_DBM + (dbm(0.25) - dbm(im3[1])) / 2
    assert abs(lower - upper) > 2

    iip3 = read_figures(run_post("iip3_post.py", *arguments()))["iip3_dbm"]
    assert iip3 == pytest.approx(min(lower, upper), abs=0.01)
    assert iip3 == pytest.approx(-10.0, abs=0.01)


def test_tone_levels_in_dbm():
    time, voltage = two_tone([0.5, 0.25, 5e-3, 1e-3])
    levels = twotone.tone_levels(time, voltage, F1, F2, TSTART, "iip3.dat")
    assert levels["f1"] == pytest.approx(dbm(0.5), abs=0.01)
    assert levels["f2"] == pytest.approx(dbm(0.25), abs=0.01)
    assert levels["im3_low"] == pytest.approx(dbm(5e-3), abs=0.01)
    assert levels["im3_high"] == pytest.approx(dbm(1e-3), abs=0.01)
    assert levels["f1"] == pytest.approx(3.979, abs=0.001)


def test_im3_below_floor_fails(tmp_path, wrdata_writer, run_post):
    time, voltage = two_tone([0.5, 0.25, 1e-8, 1e-8])
    wrdata_writer(tmp_path / "iip3.dat", "time", time, {"v(rfout)": voltage})
    result = run_post("iip3_post.py", *arguments())
    assert result.returncode != 0
    assert "median bin level" in result.stderr
    assert result.stdout == ""


def test_tones_off_bins_fail(tmp_path, wrdata_writer, run_post):
    time, voltage = two_tone([0.5, 0.25, 5e-3, 1e-3], step=1.1e-12)
    wrdata_writer(tmp_path / "iip3.dat", "time", time, {"v(rfout)": voltage})
    result = run_post("iip3_post.py", *arguments())
    assert result.returncode != 0
    assert "between FFT bins" in result.stderr


def test_record_shorter_than_common_period_fails(tmp_path, wrdata_writer, run_post):
    time, voltage = two_tone([0.5, 0.25, 5e-3, 1e-3], stop=12e-9)
    wrdata_writer(tmp_path / "iip3.dat", "time", time, {"v(rfout)": voltage})
    result = run_post("iip3_post.py", *arguments())
    assert result.returncode != 0
    assert "shorter than one common period" in result.stderr


def test_uneven_step_fails():
    time, voltage = two_tone([0.5, 0.25, 5e-3, 1e-3])
    time[100] += 0.3 * STEP
    with pytest.raises(MeasurementError, match="not uniform"):
        twotone.tone_levels(time, voltage, F1, F2, TSTART, "iip3.dat")


def test_fractional_hertz_fails():
    time, voltage = two_tone([0.5, 0.25, 5e-3, 1e-3])
    with pytest.raises(MeasurementError, match="whole number of Hz"):
        twotone.tone_levels(time, voltage, F1 + 0.5, F2, TSTART, "iip3.dat")


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(rfout)\n",
        " time v(rfout)\n 0.0e+00 1.0e-01\n 1.0e-12\n",
        " time v(rfout)\n 0.0e+00 1.0e-01\n 1.0e-12 x\n",
        " time v(out)\n 0.0e+00 1.0e-01\n 1.0e-12 2.0e-01\n",
        " frequency v(rfout)\n 0.0e+00 1.0e-01\n 1.0e-12 2.0e-01\n",
    ],
    ids=["empty", "header only", "short row", "non-numeric", "wrong vector", "wrong scale"],
)
def test_garbled_file_fails(tmp_path, run_post, text):
    (tmp_path / "iip3.dat").write_text(text)
    result = run_post("iip3_post.py", *arguments())
    assert result.returncode != 0
    assert "iip3.dat" in result.stderr
    assert result.stdout == ""


def test_missing_arguments_fail(tmp_path, wrdata_writer, run_post):
    time, voltage = two_tone([0.5, 0.25, 5e-3, 1e-3])
    wrdata_writer(tmp_path / "iip3.dat", "time", time, {"v(rfout)": voltage})
    result = run_post("iip3_post.py", "--tstart", TSTART)
    assert result.returncode != 0
    assert "--pin-dbm" in result.stderr
    assert result.stdout == ""
