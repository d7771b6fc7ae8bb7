import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sar_cold_start as bench  # noqa: E402
from ladder.waveform import MeasurementError, read_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
STEP_NODES = ["v(in_ext)", "v(out)", "v(out_ext)"]
TRIMS = [f"v(trim{bit})" for bit in range(5)]
FAST_NS = 962.9
# the whole case: in_ext every 20 us from 0, range_ext changes at 20.6 us, out_ext opens again at 61.002 us
# with 1002 ns on the rising edge and 952 ns on the falling edge
CHANGE = 20.6e-6
UNTIL = 100e-6


def step_case(name):
    return read_table(CASES / f"cold_step_{name}.txt", STEP_NODES)


# cold start

def test_done_time_known():
    table = read_table(CASES / "cold_start_run.txt", ["v(done)"])
    assert bench.first_rise(table["time"], table["v(done)"], VDD) == pytest.approx(1.2e-3 + 1e-9, abs=1e-12)


def test_done_missing_fails():
    time = np.linspace(0.0, 1e-3, 11)
    with pytest.raises(MeasurementError, match="no rise"):
        bench.first_rise(time, np.zeros_like(time), VDD)


def test_codes_known_and_bit_order():
    table = read_table(CASES / "cold_start_run.txt", TRIMS)
    assert bench.code_at(table, 1.3e-3, VDD) == 13
    assert bench.code_at(table, 1.55e-3, VDD) == 22


def test_code_between_rails_fails():
    table = read_table(CASES / "cold_start_run.txt", TRIMS)
    with pytest.raises(MeasurementError, match="between the rails"):
        bench.code_at(table, 1.5e-3 + 1e-9, VDD)


def test_code_outside_run_fails():
    table = read_table(CASES / "cold_start_run.txt", TRIMS)
    with pytest.raises(MeasurementError, match="outside"):
        bench.code_at(table, 2e-3, VDD)


def test_missing_trim_column_fails():
    with pytest.raises(MeasurementError, match="trim3"):
        read_table(CASES / "cold_start_missing.txt", TRIMS)


# range step

def test_step_known_answer():
    result = bench.range_step(step_case("whole"), VDD, CHANGE, UNTIL, 30e-6, FAST_NS * 1e-9)
    assert result["hold"] == pytest.approx(61.002e-6 + 1e-9 - CHANGE, abs=1e-10)
    assert result["held"]
    assert not result["truncated"]
    assert result["rise"] == pytest.approx(100 * (1002 / FAST_NS - 1), abs=1e-3)
    assert result["fall"] == pytest.approx(100 * (952 / FAST_NS - 1), abs=1e-3)


def test_step_edges_not_swapped():
    result = bench.range_step(step_case("whole"), VDD, CHANGE, UNTIL, 30e-6, FAST_NS * 1e-9)
    assert result["rise"] > 3.0 > 0.0 > result["fall"]


def test_short_hold_is_flagged():
    result = bench.range_step(step_case("whole"), VDD, CHANGE, UNTIL, 50e-6, FAST_NS * 1e-9)
    assert not result["held"]


def test_cut_pulse_is_truncated():
    result = bench.range_step(step_case("truncated"), VDD, CHANGE, UNTIL, 30e-6, FAST_NS * 1e-9)
    assert result["truncated"]


def test_pulse_in_flight_is_truncated():
    # a change inside the first passed pulse cuts it
    result = bench.range_step(step_case("whole"), VDD, 11.0e-6, UNTIL, 30e-6, FAST_NS * 1e-9)
    assert result["truncated"]


def test_nothing_passed_before_change_fails():
    with pytest.raises(MeasurementError, match="before the change"):
        bench.range_step(step_case("whole"), VDD, 2e-6, UNTIL, 30e-6, FAST_NS * 1e-9)


def test_nothing_passed_after_change_fails():
    with pytest.raises(MeasurementError, match="after the change"):
        bench.range_step(step_case("whole"), VDD, CHANGE, 60e-6, 30e-6, FAST_NS * 1e-9)


def test_change_outside_run_fails():
    with pytest.raises(MeasurementError, match="do not lie"):
        bench.range_step(step_case("whole"), VDD, CHANGE, 1e-3, 30e-6, FAST_NS * 1e-9)


def test_garbled_step_case_fails():
    with pytest.raises(MeasurementError, match="line 12"):
        step_case("garbled")


# schedules and decks

def test_search_length_known():
    clocks = 4 * 6000 + 16 * 800 + 5 * (40 + 120 + 10 + 30 + 4 * 102)
    assert bench.search_ns(bench.DEFAULT_WAITS) == pytest.approx(bench.SEARCH_MARGIN * 96.3 * clocks)
    assert 3.8e6 < bench.search_ns(bench.DEFAULT_WAITS) < 4.0e6


def test_step_schedule_order():
    start, first, second, stop = bench.step_times(bench.SHORT_WAITS)
    hold = bench.SHORT_WAITS["SETTLE"] * bench.PERIOD_NS
    assert start < first - hold < first < second - hold < second < stop - hold
    for change in (first, second):
        assert (change - start) % bench.PULSE_PERIOD_NS == pytest.approx(bench.CHANGE_AFTER_RISE_NS)


def test_cold_deck_ramps_in_eight_pieces():
    header = [".param vdd=1.2", ".option method=gear"]
    deck = bench.cold_deck("cold", header, VDD, "/tmp/image", bench.SHORT_WAITS)
    supply = re.search(r"^vdd vdd 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    assert len(supply) == 18 and supply[-1] == "1.2"
    assert "pulse(" not in deck.lower()
    reset = re.search(r"^vrst rst_n 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    assert float(reset[2].rstrip("n")) >= bench.RAMP_NS


def test_logic_failure_ignores_reversals_only():
    reversal = "Error: time reversal (9.991125e-05->9.990593378e-05) in Icarus Shim VPI!"
    assert bench.logic_failure(reversal + "\n") is None
    assert bench.logic_failure(reversal + "\nTimestep too small\n") == "timestep too small"


def test_truncated_pulse_is_not_measured():
    # the cut pulse is skipped, and the next whole pulse has the same delays as the whole case
    result = bench.range_step(step_case("truncated"), VDD, CHANGE, UNTIL, 30e-6, FAST_NS * 1e-9)
    assert result["rise"] == pytest.approx(100 * (1002 / FAST_NS - 1), abs=1e-3)
    assert result["fall"] == pytest.approx(100 * (952 / FAST_NS - 1), abs=1e-3)


# results file

def test_rows_of_other_corners_are_kept(tmp_path):
    path = tmp_path / "results.csv"
    fields = ("corner", "range", "result")
    bench.write_rows(path, fields, [{"corner": "ss", "range": "slow", "result": "ok"}], "run, corners ss, waits")
    bench.write_rows(path, fields, [{"corner": "tt", "range": "slow", "result": "missed"}], "run, corners tt, waits")
    bench.write_rows(path, fields, [{"corner": "ss", "range": "slow", "result": "failed"}], "again, corners ss, x")
    notes, rows = bench.recorded(path)
    assert notes == ["run, corners tt, waits", "again, corners ss, x"]
    assert [(row["corner"], row["result"]) for row in rows] == [("tt", "missed"), ("ss", "failed")]


def test_timed_line_keeps_the_line_methods():
    assert callable(bench.TimedLine.simulate) and callable(bench.TimedLine.search)


def test_default_waits_are_trim_sar_defaults():
    text = (ROOT / "logic" / "trim_sar.sv").read_text()
    for name, value in bench.DEFAULT_WAITS.items():
        assert re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text) == [str(value)], name
    assert bench.SHORT_WAITS["SETTLE"] == bench.DEFAULT_WAITS["SETTLE"]
