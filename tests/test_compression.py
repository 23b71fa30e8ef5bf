import numpy as np
import pytest

from lna_meas import MeasurementError, compression, post

TONE = 4e9
STEP = 2.5e-12
TSTART = 20e-9


def record(amplitude, stop=40e-9, step=STEP, seed=3):
    """A tone with its harmonics, a little noise and a start-up transient to discard."""
    time = np.arange(int(round(stop / step)) + 1) * step
    voltage = amplitude * np.cos(2 * np.pi * TONE * time + 0.4)
    voltage += 0.1 * amplitude * np.cos(2 * np.pi * 2 * TONE * time)
    voltage += 0.05 * amplitude * np.sin(2 * np.pi * 3 * TONE * time)
    voltage += 1e-6 * np.random.default_rng(seed).standard_normal(time.size)
    voltage += np.where(time < TSTART, 0.3 * np.exp(-time / 2e-9), 0.0)
    return time, voltage


def test_known_powers():
    assert compression.load_dbm(np.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert compression.available_dbm(np.sqrt(0.4)) == pytest.approx(0.0, abs=1e-9)
    assert compression.source_amplitude(-30) == pytest.approx(0.02, rel=1e-4)


def test_tone_amplitude():
    time, voltage = record(0.1)
    amplitude = compression.tone_amplitude(time, voltage, TONE, TSTART, "compression.dat")
    assert amplitude == pytest.approx(0.1, rel=1e-4)
    assert compression.load_dbm(amplitude) == pytest.approx(-10.0, abs=0.01)


def test_post_prints_pin_pout_gain(tmp_path, wrdata_writer, run_post, read_figures):
    time, source = record(0.02)
    _, output = record(0.1, seed=4)
    wrdata_writer(tmp_path / "compression.dat", "time", time, {"v(src)": source, "v(rfout)": output})
    values = read_figures(run_post("compression_post.py", "--freq", TONE, "--tstart", TSTART))
    assert values["pin_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert values["pout_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert values["gain_db"] == pytest.approx(20.0, abs=0.01)


def test_one_db_point_interpolated():
    pin = np.arange(-40.0, 0.5, 2.0)
    gain = np.where(pin < -24, 12.0, 12.0 - 0.4 * (pin + 24))
    small_signal, p1db = compression.one_db_point(pin, gain)
    assert small_signal == 12.0
    assert p1db == pytest.approx(-21.5, abs=1e-9)


def test_never_compressed_fails():
    pin = np.arange(-40.0, -1.5, 2.0)
    gain = 12.0 - 0.02 * (pin + 40)
    with pytest.raises(MeasurementError, match="not reached"):
        compression.one_db_point(pin, gain)


def test_pins_out_of_order_fail():
    with pytest.raises(MeasurementError, match="rise strictly"):
        compression.one_db_point([-40, -30, -35], [12, 11, 10])


def test_missing_record_fails(run_post):
    result = run_post("compression_post.py", "--tstart", TSTART)
    assert result.returncode != 0
    assert "compression.dat: file not found" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(src) v(rfout)\n 0.0e+00 1.0e-01 2.0e-01\n 2.5e-12 1.0e-01\n",
        " time v(src) v(rfout)\n 0.0e+00 1.0e-01 2.0e-01\n 2.5e-12 1.0e-01 x\n",
        " time v(rfout)\n 0.0e+00 1.0e-01\n 2.5e-12 2.0e-01\n",
    ],
    ids=["empty", "short row", "non-numeric", "no source"],
)
def test_garbled_record_fails(tmp_path, run_post, text):
    (tmp_path / "compression.dat").write_text(text)
    result = run_post("compression_post.py", "--tstart", TSTART)
    assert result.returncode != 0
    assert "compression.dat" in result.stderr
    assert result.stdout == ""


def test_dead_output_fails(tmp_path, wrdata_writer, run_post):
    time, source = record(0.02)
    wrdata_writer(tmp_path / "compression.dat", "time", time, {"v(src)": source, "v(rfout)": 0 * source})
    result = run_post("compression_post.py", "--tstart", TSTART)
    assert result.returncode != 0
    assert "too small to measure" in result.stderr


def test_figures_from_log(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("pin_dbm = -30.0\npout_dbm = -18.5\ngain_db = 11.5\n")
    assert post.read_figures(path, ["gain_db", "pin_dbm"]) == {"gain_db": 11.5, "pin_dbm": -30.0}


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "file not found"),
        ("pin_dbm = -30.0\n", "no value for gain_db"),
        ("pin_dbm = -30.0\ngain_db = 1l.5\n", "gain_db is not a number"),
        ("pin_dbm = -30.0\ngain_db = nan\n", "gain_db is not finite"),
        ("pin_dbm = -30.0\ngain_db = 11.5\ngain_db = 11.4\n", "gain_db printed a second time"),
    ],
    ids=["missing", "absent figure", "garbled", "nan", "twice"],
)
def test_bad_log_fails(tmp_path, text, message):
    path = tmp_path / "post.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        post.read_figures(path, ["pin_dbm", "gain_db"])
