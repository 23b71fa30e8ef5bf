import numpy as np
import pytest
import skrf

from lna_meas import MeasurementError, sparams

# points skip both band edges, so the edge values come from interpolation
FREQUENCY = np.array([10e6, 1e9, 3.0e9, 3.3e9, 4.0e9, 4.6e9, 5.2e9, 10e9, 20e9])


def polar_db(level_db, degrees):
    return 10 ** (np.asarray(level_db) / 20) * np.exp(1j * np.radians(degrees))


def edge_value(frequency, level_db, edge):
    return float(np.interp(edge, frequency, level_db))


def write_sp(wrdata_writer, path, frequency, s21_db, s11_db, s22_db, s12_db=None):
    count = len(frequency)
    if s12_db is None:
        s12_db = np.full(count, -30.0)
    columns = {
        "s_1_1": polar_db(s11_db, 120),
        "s_2_1": polar_db(s21_db, -60),
        "s_1_2": polar_db(s12_db, 10),
        "s_2_2": polar_db(s22_db, -45),
    }
    wrdata_writer(path, "frequency", frequency, columns)


def expected_stability(s21_db, s11_db, s22_db, s12_db):
    s11, s21, s22 = polar_db(s11_db, 120), polar_db(s21_db, -60), polar_db(s22_db, -45)
    s12 = polar_db(s12_db, 10)
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def test_dip_inside_band(tmp_path, wrdata_writer, run_post, read_figures):
    s21_db = np.array([0.0, 3.0, 12.0, 12.5, 9.7, 11.0, 12.0, 5.0, -10.0])
    s11_db = np.array([-1.0, -3.0, -6.0, -9.0, -15.0, -8.5, -8.0, -2.0, -1.0])
    s22_db = np.array([-2.0, -4.0, -13.0, -12.0, -11.0, -14.0, -9.0, -3.0, -2.0])
    write_sp(wrdata_writer, tmp_path / "sp.dat", FREQUENCY, s21_db, s11_db, s22_db)

    result = read_figures(run_post("sp_post.py"))
    assert list(result) == ["s21_min_db", "s21_ripple_db", "s11_max_db", "s22_max_db", "k_min", "delta_max"]
    assert result["s21_min_db"] == pytest.approx(9.7, abs=1e-6)
    assert result["s21_ripple_db"] == pytest.approx(12.5 - 9.7, abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(edge_value(FREQUENCY, s11_db, 3.1e9), abs=1e-6)
    assert result["s22_max_db"] == pytest.approx(edge_value(FREQUENCY, s22_db, 5e9), abs=1e-6)

    k, delta_abs = expected_stability(s21_db, s11_db, s22_db, np.full(9, -30.0))
    assert result["k_min"] == pytest.approx(k.min(), rel=1e-8)
    assert result["delta_max"] == pytest.approx(delta_abs.max(), rel=1e-8)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_minimum_at_either_band_edge(tmp_path, wrdata_writer, run_post, read_figures, order):
    s21_db = np.array([20.0, 20.0, 8.0, 10.0, 11.0, 12.0, 14.0, 20.0, 20.0])
    s11_db = np.array([-30.0, -30.0, -6.0, -8.0, -9.0, -10.0, -12.0, -30.0, -30.0])
    s22_db = np.array([-30.0, -30.0, -4.0, -7.0, -9.0, -11.0, -13.0, -30.0, -30.0])
    if order == "falling":
        s21_db, s11_db, s22_db = s21_db[::-1], s11_db[::-1], s22_db[::-1]
    write_sp(wrdata_writer, tmp_path / "sp.dat", FREQUENCY, s21_db, s11_db, s22_db)

    # outside the band S21 is higher and S11, S22 lower, so every worst value sits on an edge
    edge = 3.1e9 if order == "rising" else 5e9
    result = read_figures(run_post("sp_post.py"))
    assert result["s21_min_db"] == pytest.approx(edge_value(FREQUENCY, s21_db, edge), abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(edge_value(FREQUENCY, s11_db, edge), abs=1e-6)
    assert result["s22_max_db"] == pytest.approx(edge_value(FREQUENCY, s22_db, edge), abs=1e-6)
    assert result["s21_min_db"] != pytest.approx(s21_db.min(), abs=0.1)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_stability_worst_over_whole_sweep(tmp_path, wrdata_writer, run_post, read_figures, order):
    s21_db = np.array([10.0, 5.0, 12.0, 12.0, 12.0, 12.0, 12.0, 5.0, -20.0])
    s11_db = np.full(9, -10.0)
    s22_db = np.full(9, -10.0)
    s12_db = np.array([-5.0, -30.0, -30.0, -30.0, -30.0, -30.0, -30.0, -30.0, -40.0])
    if order == "falling":
        s21_db, s12_db = s21_db[::-1], s12_db[::-1]
    write_sp(wrdata_writer, tmp_path / "sp.dat", FREQUENCY, s21_db, s11_db, s22_db, s12_db)

    result = read_figures(run_post("sp_post.py"))
    k, delta_abs = expected_stability(s21_db, s11_db, s22_db, s12_db)
    assert result["k_min"] == pytest.approx(k.min(), rel=1e-8)
    assert result["delta_max"] == pytest.approx(delta_abs.max(), rel=1e-8)

    # both worst values sit at the 10 MHz end, outside the band
    end = 0 if order == "rising" else -1
    assert k.argmin() == np.arange(9)[end]
    assert delta_abs.argmax() == np.arange(9)[end]


def test_touchstone_written(tmp_path, wrdata_writer, run_post, read_figures):
    s21_db = np.linspace(10, 14, 9)
    write_sp(wrdata_writer, tmp_path / "sp.dat", FREQUENCY, s21_db, np.full(9, -12.0), np.full(9, -20.0))
    read_figures(run_post("sp_post.py"))

    network = skrf.Network(str(tmp_path / "lna.s2p"))
    assert network.f == pytest.approx(FREQUENCY, rel=1e-12)
    assert network.s[:, 1, 0] == pytest.approx(polar_db(s21_db, -60), rel=1e-12)
    assert network.s[:, 0, 1] == pytest.approx(polar_db(np.full(9, -30.0), 10), rel=1e-12)
    assert np.all(network.z0 == 50)


def test_band_argument(tmp_path, wrdata_writer, run_post, read_figures):
    s21_db = np.array([0.0, 3.0, 12.0, 12.5, 9.7, 11.0, 12.0, 5.0, -10.0])
    write_sp(wrdata_writer, tmp_path / "sp.dat", FREQUENCY, s21_db, np.full(9, -12.0), np.full(9, -20.0))
    result = read_figures(run_post("sp_post.py", "--band", "4.6e9", "5.2e9"))
    assert result["s21_min_db"] == pytest.approx(11.0, abs=1e-6)


@pytest.mark.parametrize(
    "frequency",
    [
        np.array([10e6, 1e9, 3.0e9, 3.3e9, 4.0e9, 4.6e9, 4.8e9, 4.9e9, 4.99e9]),
        np.array([3.2e9, 3.3e9, 3.5e9, 4.0e9, 4.6e9, 5.2e9, 6e9, 10e9, 20e9]),
        np.array([20e6, 1e9, 3.0e9, 3.3e9, 4.0e9, 4.6e9, 5.2e9, 10e9, 20e9]),
        np.array([10e6, 1e9, 3.0e9, 3.3e9, 4.0e9, 4.6e9, 5.2e9, 10e9, 19e9]),
    ],
    ids=["short of 5 GHz", "short of 3.1 GHz", "starts at 20 MHz", "stops at 19 GHz"],
)
def test_sweep_not_covering_fails(tmp_path, wrdata_writer, run_post, frequency):
    flat = np.full(9, 12.0), np.full(9, -12.0), np.full(9, -15.0)
    write_sp(wrdata_writer, tmp_path / "sp.dat", frequency, *flat)
    result = run_post("sp_post.py")
    assert result.returncode != 0
    if frequency[0] > 3.1e9 or frequency[-1] < 5e9:
        assert "does not cover 3.1e+09 to 5e+09 Hz" in result.stderr
    else:
        assert "does not cover 1e+07 to 2e+10 Hz" in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "lna.s2p").exists()


def test_sweep_end_rounded_by_ngspice_passes(tmp_path, wrdata_writer, run_post, read_figures):
    frequency = FREQUENCY.copy()
    frequency[-1] = 1.9999999999999996e10
    flat = np.full(9, 12.0), np.full(9, -12.0), np.full(9, -15.0)
    write_sp(wrdata_writer, tmp_path / "sp.dat", frequency, *flat)
    assert read_figures(run_post("sp_post.py"))["s21_min_db"] == pytest.approx(12.0, abs=1e-9)


HEADER = " frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2"


def sp_text(edit=None):
    rows = [f" {frequency:.16e} 1e-1 0 4 0 1e-3 0 2e-1 0" for frequency in FREQUENCY]
    text = HEADER + "\n" + "\n".join(rows) + "\n"
    return edit(text) if edit else text


GARBLED = {
    "empty": (lambda text: "", "empty file"),
    "missing s22": (
        lambda text: text.replace(" s_2_2 s_2_2", "").replace(" 2e-1 0", ""),
        "s_2_2 missing",
    ),
    "real s21": (lambda text: text.replace("s_2_1 s_2_1", "s_2_1"), "vector s_2_1 is not complex"),
    "non-numeric": (lambda text: text.replace(" 4 0", " 4 O", 1), "'O' is not a number"),
    "truncated": (lambda text: text[:-7], "sp.dat:10: 7 columns where the header names 9"),
    "infinite": (lambda text: text.replace(" 4 0", " inf 0", 1), "non-finite value inf"),
    "zero s12": (lambda text: text.replace(" 1e-3 0", " 0 0", 1), "S12 S21 is exactly zero"),
}


def test_ungarbled_file_passes(tmp_path, run_post, read_figures):
    (tmp_path / "sp.dat").write_text(sp_text())
    assert read_figures(run_post("sp_post.py"))["s21_min_db"] == pytest.approx(12.041, abs=0.001)


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_fails(tmp_path, run_post, case):
    edit, message = GARBLED[case]
    (tmp_path / "sp.dat").write_text(sp_text(edit))
    result = run_post("sp_post.py")
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_file_fails(run_post):
    result = run_post("sp_post.py")
    assert result.returncode != 0
    assert "sp.dat: file not found" in result.stderr


def test_reader_names_the_line(tmp_path):
    path = tmp_path / "sp.dat"
    path.write_text(sp_text(GARBLED["non-numeric"][0]))
    with pytest.raises(MeasurementError, match="sp.dat:2: 'O' is not a number"):
        sparams.read_sp(path)
