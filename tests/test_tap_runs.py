import importlib.util
from pathlib import Path

import pytest

from ladder.delays import nominal_ns
from ladder.line import SimulationError
from ladder.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("tap_runs", ROOT / "benches" / "tap_runs.py")
tap_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tap_runs)


def nominal_results(corner, scale=1.0, range_name="slow"):
    return {(corner, tap): {"rise": nominal_ns(tap, range_name) * scale, "fall": nominal_ns(tap, range_name) * scale}
            for tap in range(1, 17)}


# known answers

def test_rows_keep_each_edge_in_its_column():
    results = nominal_results("tt")
    results["tt", 16] = {"rise": nominal_ns(16, "slow") * 1.02, "fall": nominal_ns(16, "slow") * 0.99}
    rows = tap_runs.rows_of(results, {}, ["tt"])
    assert len(rows) == 16
    last = dict(zip(tap_runs.COLUMNS, rows[-1]))
    assert last["tap"] == 16 and last["code"] == 12
    assert last["rise_pct"] == "+2.000"
    assert last["fall_pct"] == "-1.000"
    assert last["status"] == "done" and last["kind"] == "extracted"


def test_fast_range_rows_carry_its_code_and_nominal():
    results = nominal_results("ff", range_name="fast")
    results["ff", 1] = {"rise": nominal_ns(1, "fast") * 1.04, "fall": nominal_ns(1, "fast") * 0.97}
    rows = tap_runs.rows_of(results, {}, ["ff"], "fast")
    first = dict(zip(tap_runs.COLUMNS, rows[0]))
    assert first["range"] == "fast" and first["code"] == 24
    assert float(first["nominal_ns"]) == pytest.approx(nominal_ns(1, "fast"), abs=0.05)
    assert first["rise_pct"] == "+4.000" and first["fall_pct"] == "-3.000"


def test_worst_uses_the_range_of_its_runs():
    results = nominal_results("tt", range_name="fast")
    results["tt", 9]["rise"] *= 1.05
    assert tap_runs.worst_of(results, "tt", "fast") == (9, "rise", pytest.approx(5.0))
    assert abs(tap_runs.worst_of(results, "tt", "slow")[2]) > 50


def test_failed_run_has_no_figures():
    results = nominal_results("ss")
    del results["ss", 3]
    rows = tap_runs.rows_of(results, {("ss", 3): "timestep too small"}, ["ss"])
    row = dict(zip(tap_runs.COLUMNS, rows[2]))
    assert row["rise_ns"] == "" and row["fall_pct"] == ""
    assert row["status"] == "failed: timestep too small"


# worst tap, unequal values in both orders

@pytest.mark.parametrize("early, late", [(1.03, 0.95), (0.95, 1.03)])
def test_worst_is_the_largest_error(early, late):
    results = nominal_results("ff")
    results["ff", 2]["fall"] *= early
    results["ff", 15]["rise"] *= late
    tap, edge, value = tap_runs.worst_of(results, "ff")
    assert (tap, edge) == ((15, "rise") if late < early else (2, "fall"))
    assert value == pytest.approx(-5.0)


def test_worst_ignores_other_corners():
    results = {**nominal_results("tt"), **nominal_results("ff", 1.1)}
    assert tap_runs.worst_of(results, "tt")[2] == pytest.approx(0.0, abs=1e-9)


# missing and garbled input

def test_missing_tap_fails():
    results = nominal_results("tt")
    del results["tt", 7]
    with pytest.raises(MeasurementError):
        tap_runs.rows_of(results, {}, ["tt"])


def test_missing_edge_fails():
    results = nominal_results("tt")
    results["tt", 4] = {"rise": 400.0}
    with pytest.raises(MeasurementError):
        tap_runs.rows_of(results, {}, ["tt"])
    with pytest.raises(MeasurementError):
        tap_runs.worst_of(results, "tt")


def test_no_runs_fails():
    with pytest.raises(MeasurementError):
        tap_runs.worst_of(nominal_results("tt"), "ss")


def test_table_names_its_generator(tmp_path):
    path = tmp_path / "taps.csv"
    tap_runs.write_table(path, tap_runs.rows_of(nominal_results("tt"), {}, ["tt"]), "python3 benches/tap_runs.py")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by benches/tap_runs.py")
    assert lines[1] == ",".join(tap_runs.COLUMNS)
    assert len(lines) == 18


def test_other_schmitt_replaces_the_cell(tmp_path):
    cell = tmp_path / "other.spice"
    cell.write_text(".subckt out_schmitt MUXOUT OUT VCTRLP VCTRLN VDD VSS\n.ends\n")
    header, _ = tap_runs.header_with("tt", cell)
    assert f".include {cell.resolve()}" in header
    assert not any(line.endswith("cells/out_schmitt.spice") for line in header)


def test_header_without_the_cell_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(tap_runs, "kit_header", lambda corner, chain: ([".include other.spice"], 1.2))
    with pytest.raises(SimulationError):
        tap_runs.header_with("tt", tmp_path / "other.spice")


def test_missing_chain_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(tap_runs, "CHAIN", tmp_path / "missing.spice")
    assert tap_runs.main(["--corners", "tt", "--out", str(tmp_path / "taps.csv")]) == 1
    assert not (tmp_path / "taps.csv").exists()
