import pytest

from lna_meas import MeasurementError, config


def test_includes_are_followed():
    rows, corners = config.load()
    assert [corner["name"] for corner in corners] == ["tt", "ss_hot", "ss_hot_lowres", "ss_cold", "ff_cold"]
    names = {row["name"] for row in rows}
    assert {"model_s21", "s21", "sink_headroom"} <= names


def test_missing_include_fails(tmp_path):
    path = tmp_path / "top.toml"
    path.write_text(f'include = "{tmp_path / "none.toml"}"\n')
    with pytest.raises(MeasurementError, match="none.toml"):
        config.load(path)


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "top.toml"
    path.write_text('[[corner]]\nname = "tt\n')
    with pytest.raises(MeasurementError, match="can't read"):
        config.load(path)
