import json

import numpy as np
import pytest

from parsa import datasheet

CASES = "tests/cases"


def test_waves_read_by_name():
    waves = datasheet.read_waves(f"{CASES}/waves_ok.txt", ["time", "v(code_value)"])
    assert list(waves["time"]) == pytest.approx([0, 1e-9, 2e-9, 3e-9])
    assert list(waves["v(code_value)"]) == [0, 0, 150, 150]


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_short_row.txt", "no_such_file.txt"])
def test_garbled_or_missing_waves_fail(name):
    with pytest.raises((datasheet.DataError, OSError)):
        datasheet.read_waves(f"{CASES}/{name}", ["time", "v(ready)"])


def test_missing_wave_column_fails():
    with pytest.raises(datasheet.DataError, match="v\\(vx\\)"):
        datasheet.read_waves(f"{CASES}/waves_ok.txt", ["time", "v(vx)"])


def test_rise_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert datasheet.first_rise(time, 2 * time, 1.0) == pytest.approx(0.5)
    assert datasheet.first_rise(time, np.array([0, 0, 1.2, 1.2]), 0.6) == pytest.approx(1.5)


def test_falling_edge_is_not_a_rise():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    high_low_high = np.array([1.2, 0.0, 0.0, 1.2, 1.2])
    assert datasheet.first_rise(time, high_low_high, 0.6) == pytest.approx(2.5)
    assert datasheet.first_fall(time, high_low_high, 0.6) == pytest.approx(0.5)


def test_rise_after_a_given_time():
    time = np.arange(6.0)
    pulses = np.array([0, 1.2, 0, 0, 1.2, 1.2])
    assert datasheet.first_rise(time, pulses, 0.6) == pytest.approx(0.5)
    assert datasheet.first_rise(time, pulses, 0.6, after=1.0) == pytest.approx(3.5)


@pytest.mark.parametrize("signal", [[0, 0, 0, 0], [1.2, 1.2, 0, 0], [0, 0, 1.2]])
def test_no_rise_or_unequal_vectors_fail(signal):
    with pytest.raises(datasheet.DataError):
        datasheet.first_rise([0.0, 1.0, 2.0, 3.0], signal, 0.6)


def test_curves_read():
    curves = datasheet.read_curves(f"{CASES}/curves_ok.json")
    assert curves["codes"].size == 256
    assert curves["dnl_lsb"].size == curves["inl_lsb"].size == 256
    assert curves["sndr_db"] == 48.7
    assert curves["draw"] == "draw_seventeen"


def mutated(tmp_path, change):
    with open(f"{CASES}/curves_ok.json") as source:
        curves = json.load(source)
    change(curves)
    path = tmp_path / "curves.json"
    path.write_text(json.dumps(curves))
    return path


@pytest.mark.parametrize("change", [
    lambda curves: curves.pop("inl_lsb"),
    lambda curves: curves.pop("sndr_db"),
    lambda curves: curves.__setitem__("codes", list(range(1, 257))),
    lambda curves: curves.__setitem__("dnl_lsb", curves["dnl_lsb"][:-1]),
    lambda curves: curves.__setitem__("spectrum_dbfs", curves["spectrum_dbfs"][:-1]),
    lambda curves: curves.__setitem__("inl_lsb", [None] * 256),
    lambda curves: curves["dnl_lsb"].__setitem__(128, None),
    lambda curves: curves["inl_lsb"].__setitem__(255, None),
    lambda curves: curves.__setitem__("sndr_db", "48.7"),
    lambda curves: curves.__setitem__("draw", ""),
])
def test_incomplete_curves_fail(tmp_path, change):
    with pytest.raises(datasheet.DataError):
        datasheet.read_curves(mutated(tmp_path, change))


def test_garbled_curves_fail():
    with pytest.raises(datasheet.DataError):
        datasheet.read_curves(f"{CASES}/curves_garbled.json")


def test_end_codes_may_be_undefined(tmp_path):
    def ends(curves):
        curves["dnl_lsb"][0] = curves["dnl_lsb"][255] = None
        curves["inl_lsb"][0] = None

    curves = datasheet.read_curves(mutated(tmp_path, ends))
    assert np.isnan(curves["dnl_lsb"][0]) and np.isnan(curves["dnl_lsb"][255])
    assert np.isnan(curves["inl_lsb"][0])
    assert np.isfinite(curves["dnl_lsb"][1:255]).all()
