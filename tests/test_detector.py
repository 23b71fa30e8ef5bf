import numpy as np
import pytest

from lna_meas import MeasurementError, detector

# unequal steps in pout and log10(dv), so the wrong interval gives a wrong answer
CURVE = [(-25.0, 1e-3), (-20.0, 2e-3), (-10.0, 3e-2), (0.0, 1e-1)]
PERIOD = 1 / 4e9
STEP = PERIOD / 20
OFF = (20e-9, 60e-9)
ON = (120e-9, 160e-9)
VDET_OFF = 0.45


def pout_for(dv):
    """Linear interpolation in log10(dv), written out for the interval the value falls in."""
    for (p_low, dv_low), (p_high, dv_high) in zip(CURVE, CURVE[1:]):
        if dv_low <= dv <= dv_high:
            share = (np.log10(dv) - np.log10(dv_low)) / (np.log10(dv_high) - np.log10(dv_low))
            return p_low + share * (p_high - p_low)
    raise AssertionError("dv outside the test curve")


def detector_record(dv):
    """Detector output with the tone switched on at 100 ns and a ripple at 4 GHz."""
    time = np.arange(int(round(170e-9 / STEP)) + 1) * STEP
    level = np.where(time < 100e-9, VDET_OFF, VDET_OFF + dv)
    ripple = 2e-3 * np.sin(2 * np.pi * 4e9 * time)
    return time, level + ripple


def s21_rows(s21_db_at_4g):
    frequency = np.array([3.9e9, 4e9, 4.1e9])
    s21 = 10 ** (np.array([s21_db_at_4g - 3, s21_db_at_4g, s21_db_at_4g + 3]) / 20) * np.exp(1j * 0.8)
    return frequency, s21


def prepare(tmp_path, wrdata_writer, dv, s21_db, s21_frequency=None):
    curve = tmp_path / "curve.csv"
    detector.write_curve(curve, CURVE, "benches/make_detector_curve.py")
    frequency, s21 = s21_rows(s21_db)
    if s21_frequency is not None:
        frequency = s21_frequency
    wrdata_writer(tmp_path / "det_s21.dat", "frequency", frequency, {"s_2_1": s21})
    time, vdet = detector_record(dv)
    wrdata_writer(tmp_path / "det_tran.dat", "time", time, {"vdet": vdet})
    return curve


def arguments(curve, pin_dbm=-30):
    return ["--curve", curve, "--pin-dbm", pin_dbm, "--off", *OFF, "--on", *ON, "--freq", 4e9]


def high_gain_arguments(curve, pin_dbm=-36):
    return arguments(curve, pin_dbm)


def post_arguments(post, curve):
    """Arguments of either detector post, with its curve."""
    return high_gain_arguments(curve) if post == "detector_hg_post.py" else arguments(curve)


@pytest.mark.parametrize("sign", [1, -1])
def test_gain_error_is_a_magnitude(tmp_path, wrdata_writer, run_post, read_figures, sign):
    dv = 1e-2
    gain_read = pout_for(dv) + 30
    s21_db = gain_read - sign * 0.8
    curve = prepare(tmp_path, wrdata_writer, dv, s21_db)

    result = read_figures(run_post("detector_post.py", *arguments(curve)))
    assert list(result) == ["s21_4g_db", "gain_read_db", "gain_error_db"]
    assert result["s21_4g_db"] == pytest.approx(s21_db, abs=1e-6)
    assert result["gain_read_db"] == pytest.approx(gain_read, abs=0.01)
    assert result["gain_error_db"] == pytest.approx(0.8, abs=0.01)


def test_known_gain_read(tmp_path, wrdata_writer, run_post, read_figures):
    # 10 mV sits in the second interval, 14.77 dB up the log scale from 2 mV
    curve = prepare(tmp_path, wrdata_writer, 1e-2, 12.0)
    result = read_figures(run_post("detector_post.py", *arguments(curve)))
    expected = -20 + 10 * np.log10(5) / np.log10(15) + 30
    assert result["gain_read_db"] == pytest.approx(expected, abs=0.01)
    assert result["gain_read_db"] == pytest.approx(15.943, abs=0.01)


@pytest.mark.parametrize("dv", [1.2e-3, 1.9e-3, 2.1e-3, 2.9e-2, 5e-2, 1e-3, 1e-1])
def test_interpolation_picks_the_right_interval(dv):
    curve = (np.array([p for p, _ in CURVE]), np.array([d for _, d in CURVE]))
    assert detector.pout_from_dv(curve, dv, "curve.csv") == pytest.approx(pout_for(dv), abs=1e-9)


def test_curve_round_trip(tmp_path):
    path = tmp_path / "curve.csv"
    detector.write_curve(path, reversed(CURVE), "benches/make_detector_curve.py")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#") and "benches/make_detector_curve.py" in lines[0]
    assert lines[1] == "pout_dbm,dv_v"
    pout_dbm, dv_v = detector.read_curve(path)
    assert list(pout_dbm) == [p for p, _ in CURVE]
    assert list(dv_v) == [d for _, d in CURVE]


def test_writer_refuses_falling_dv(tmp_path):
    with pytest.raises(MeasurementError, match="dv_v must rise"):
        detector.write_curve(tmp_path / "curve.csv", [(-20, 2e-3), (-10, 1e-3)], "gen.py")


@pytest.mark.parametrize(
    "post, dv, message",
    [
        ("detector_post.py", 5e-4, "dv = "),
        ("detector_post.py", 0.2, "dv = "),
        ("detector_post.py", 0.0, "dv = "),
        ("detector_post.py", -1e-3, "dv = "),
        ("detector_hg_post.py", 5e-4, "outside the curve"),
        ("detector_hg_post.py", 0.2, "outside the curve"),
    ],
    ids=["below", "above", "zero", "negative", "high_gain_below", "high_gain_above"],
)
def test_dv_outside_curve_fails(tmp_path, wrdata_writer, run_post, post, dv, message):
    curve = prepare(tmp_path, wrdata_writer, dv, 20.0 if post == "detector_hg_post.py" else 12.0)
    result = run_post(post, *post_arguments(post, curve))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


CSV_CASES = {
    "no header": "# written by gen.py\n-20,1e-3\n-10,1e-2\n",
    "wrong header": "# written by gen.py\npout,dv\n-20,1e-3\n-10,1e-2\n",
    "three fields": "# written by gen.py\npout_dbm,dv_v\n-20,1e-3,1\n-10,1e-2\n",
    "non-numeric": "# written by gen.py\npout_dbm,dv_v\n-20,1e-3\n-10,one\n",
    "nan": "# written by gen.py\npout_dbm,dv_v\n-20,1e-3\n-10,nan\n",
    "one row": "# written by gen.py\npout_dbm,dv_v\n-20,1e-3\n",
    "empty": "",
    "dv falling": "# written by gen.py\npout_dbm,dv_v\n-20,1e-2\n-10,1e-3\n",
    "dv flat": "# written by gen.py\npout_dbm,dv_v\n-20,1e-3\n-15,1e-3\n-10,1e-2\n",
    "pout unsorted": "# written by gen.py\npout_dbm,dv_v\n-10,1e-3\n-20,1e-2\n",
    "dv negative": "# written by gen.py\npout_dbm,dv_v\n-20,-1e-3\n-10,1e-2\n",
}


@pytest.mark.parametrize("case", CSV_CASES)
def test_bad_curve_fails(tmp_path, wrdata_writer, run_post, case):
    curve = prepare(tmp_path, wrdata_writer, 1e-2, 12.0)
    curve.write_text(CSV_CASES[case])
    with pytest.raises(MeasurementError, match="curve.csv"):
        detector.read_curve(curve)
    result = run_post("detector_post.py", *arguments(curve))
    assert result.returncode != 0
    assert "curve.csv" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("missing", ["curve.csv", "det_s21.dat", "det_tran.dat"])
@pytest.mark.parametrize("post, gain_db", [("detector_post.py", 12.0), ("detector_hg_post.py", 20.0)])
def test_missing_file_fails(tmp_path, wrdata_writer, run_post, missing, post, gain_db):
    curve = prepare(tmp_path, wrdata_writer, 1e-2, gain_db)
    (tmp_path / missing).unlink()
    result = run_post(post, *post_arguments(post, curve))
    assert result.returncode != 0
    assert missing in result.stderr and "not found" in result.stderr
    assert result.stdout == ""


def test_s21_without_4_ghz_point_fails(tmp_path, wrdata_writer, run_post):
    curve = prepare(tmp_path, wrdata_writer, 1e-2, 12.0, s21_frequency=np.array([3.9e9, 4e9 + 2, 4.1e9]))
    result = run_post("detector_post.py", *arguments(curve))
    assert result.returncode != 0
    assert "no point at 4e+09 Hz" in result.stderr


def test_window_outside_record_fails(tmp_path, wrdata_writer, run_post):
    curve = prepare(tmp_path, wrdata_writer, 1e-2, 12.0)
    extra = ["--curve", curve, "--off", *OFF, "--on", 150e-9, 200e-9]
    result = run_post("detector_post.py", *extra)
    assert result.returncode != 0
    assert "outside the record" in result.stderr


def test_garbled_transient_fails(tmp_path, wrdata_writer, run_post):
    curve = prepare(tmp_path, wrdata_writer, 1e-2, 12.0)
    path = tmp_path / "det_tran.dat"
    path.write_text(path.read_text().replace(" vdet", ""))
    result = run_post("detector_post.py", *arguments(curve))
    assert result.returncode != 0
    assert "det_tran.dat" in result.stderr


def test_high_gain_read_known_answer(tmp_path, wrdata_writer, run_post, read_figures):
    # 2 mV is the curve's -20 dBm row, 5 dB above the lowest row and 20 dB below the top
    curve = prepare(tmp_path, wrdata_writer, 2e-3, 15.0)
    result = read_figures(run_post("detector_hg_post.py", *high_gain_arguments(curve)))
    assert list(result) == [
        "s21_4g_db", "gain_read_db", "gain_error_db", "pout_read_dbm", "floor_margin_db", "top_margin_db",
    ]
    assert result["s21_4g_db"] == pytest.approx(15.0, abs=1e-6)
    assert result["gain_read_db"] == pytest.approx(16.0, abs=0.01)
    assert result["gain_error_db"] == pytest.approx(1.0, abs=0.01)
    assert result["pout_read_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert result["floor_margin_db"] == pytest.approx(5.0, abs=0.01)
    assert result["top_margin_db"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("pout_dbm, floor_db, top_db", [(-22.0, 3.0, 22.0), (-4.0, 21.0, 4.0)])
def test_curve_margins_from_both_ends(pout_dbm, floor_db, top_db):
    curve = (np.array([p for p, _ in CURVE]), np.array([d for _, d in CURVE]))
    margins = detector.curve_margins(curve, pout_dbm)
    assert margins["pout_read_dbm"] == pout_dbm
    assert margins["floor_margin_db"] == pytest.approx(floor_db, abs=1e-9)
    assert margins["top_margin_db"] == pytest.approx(top_db, abs=1e-9)


def test_high_gain_read_needs_the_tone(tmp_path, wrdata_writer, run_post):
    curve = prepare(tmp_path, wrdata_writer, 1e-2, 20.0)
    extra = ["--curve", curve, "--off", *OFF, "--on", *ON]
    result = run_post("detector_hg_post.py", *extra)
    assert result.returncode != 0
    assert "--pin-dbm" in result.stderr
    assert result.stdout == ""
