from pathlib import Path

import numpy as np
import pytest

from ladder import MeasurementError, crossings, read_table

CASES = Path(__file__).parent / "cases"


# read_table

def test_good_file_columns():
    table = read_table(CASES / "wrdata_good.txt", ["v(in)", "v(out)"])
    assert set(table) == {"time", "v(in)", "v(out)"}
    assert len(table["time"]) == 9
    assert table["time"][-1] == pytest.approx(10e-9, rel=1e-12)
    assert table["v(in)"][2] == 1.2
    assert table["v(out)"][2] == 0.0
    assert table["v(out)"][4] == 1.2


def test_only_requested_columns():
    table = read_table(CASES / "wrdata_good.txt", ["v(out)"])
    assert set(table) == {"time", "v(out)"}


def test_single_name_as_string():
    table = read_table(CASES / "wrdata_good.txt", "v(out)")
    assert set(table) == {"time", "v(out)"}


def test_ngspice_file():
    table = read_table(CASES / "wrdata_ngspice.txt", ["v(in)", "v(out)"])
    assert len(table["time"]) == 140
    assert np.all(np.diff(table["time"]) > 0)
    assert table["v(in)"].max() == pytest.approx(1.2, rel=1e-6)


def test_repeated_time_dropped():
    table = read_table(CASES / "wrdata_repeat.txt", ["v(in)", "v(out)"])
    assert list(table["time"] * 1e9) == pytest.approx([0, 1, 2, 3, 4, 6])
    assert len(table["v(in)"]) == len(table["v(out)"]) == 6


@pytest.mark.parametrize("name, names, match", [
    ("wrdata_missing.txt", ["v(out)"], "cannot read"),
    ("wrdata_empty.txt", ["v(out)"], "empty"),
    ("wrdata_good.txt", ["v(tap16)"], "no column 'v\\(tap16\\)'"),
    ("wrdata_good.txt", ["out"], "no column 'out'"),
    ("wrdata_no_names.txt", ["v(out)"], "not 'time'"),
    ("wrdata_garbled.txt", ["v(out)"], "line 4"),
    ("wrdata_short_row.txt", ["v(out)"], "line 3: 2 fields"),
    ("wrdata_long_row.txt", ["v(out)"], "line 3: 4 fields"),
    ("wrdata_nan.txt", ["v(out)"], "line 3: value is not finite"),
    ("wrdata_inf.txt", ["v(in)"], "line 3: value is not finite"),
    ("wrdata_decreasing.txt", ["v(out)"], "line 5: time decreases"),
    ("wrdata_one_row.txt", ["v(out)"], "1 data rows"),
    ("wrdata_one_time.txt", ["v(out)"], "fewer than 2 distinct"),
])
def test_bad_file_fails(name, names, match):
    with pytest.raises(MeasurementError, match=match):
        read_table(CASES / name, names)


def test_undecodable_file_fails(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b"time v(out)\n\xff\xfe\x00\x01 0\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(path, ["v(out)"])


# crossings

def test_ramp_crossing_time():
    time = np.array([0.0, 1e-9, 5e-9])
    values = np.array([0.0, 0.0, 1.2])
    assert crossings(time, values, 0.6, "rise") == pytest.approx([3e-9], rel=1e-12)
    assert crossings(time, values, 0.3, "rise") == pytest.approx([2e-9], rel=1e-12)
    assert crossings(time, values, 0.6, "fall") == []


def test_rise_and_fall_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 6.0, 10.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert crossings(time, values, 0.5, "rise") == pytest.approx([1.5])
    assert crossings(time, values, 0.5, "fall") == pytest.approx([8.0])


def test_several_crossings_in_order():
    time = np.arange(9.0)
    values = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0], dtype=float)
    assert crossings(time, values, 0.25, "rise") == pytest.approx([0.25, 2.25, 4.25, 6.25])
    assert crossings(time, values, 0.25, "fall") == pytest.approx([1.75, 3.75, 5.75, 7.75])


def test_sample_on_level_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.6, 1.2, 1.2])
    assert crossings(time, values, 0.6, "rise") == pytest.approx([1.0])

    touch = np.array([0.0, 0.6, 0.0, 0.0])
    assert crossings(time, touch, 0.6, "rise") == pytest.approx([1.0])
    assert crossings(time, touch, 0.6, "fall") == pytest.approx([1.0])


def test_no_crossing_is_empty():
    time = np.array([0.0, 1.0, 2.0])
    assert crossings(time, np.array([0.0, 0.1, 0.2]), 0.6, "rise") == []
    assert crossings(time, np.array([1.2, 1.1, 1.0]), 0.6, "fall") == []


@pytest.mark.parametrize("edge", ["rising", "Rise", "up", "", None])
def test_wrong_edge_name_fails(edge):
    with pytest.raises(MeasurementError, match="unknown edge"):
        crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, edge)


def test_shape_mismatch_fails():
    with pytest.raises(MeasurementError, match="shape"):
        crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]), 0.5, "rise")


def test_nan_sample_fails():
    with pytest.raises(MeasurementError, match="not finite"):
        crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0]), 0.5, "rise")
