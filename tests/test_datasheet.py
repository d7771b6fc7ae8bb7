import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError

RUN = "sign-off run of abc1234"


def values(text=None):
    if text is None:
        return list(csv.DictReader(open(CASES / "datasheet_values.csv", newline="")))
    return list(csv.DictReader(text.splitlines()))


def limits():
    return datasheet.load_limits(CASES / "datasheet_limits.toml")


def pending():
    return datasheet.load_pending(CASES / "datasheet_pending")


def rows_by_name(entries=None):
    rows = datasheet.figure_rows(values() if entries is None else entries, limits(), pending(), RUN)
    return {row["name"]: row for row in rows}


# the specification's rows

def test_each_corner_in_its_own_column():
    row = rows_by_name()["trim_slow"]
    assert row["figures"] == {"tt": "4.50", "ss": "12.07", "ff": "20.35"}
    assert row["limit"] == "at most 5 %"
    assert row["view"] == "extracted"
    assert row["run"] == RUN


def test_pending_row_is_unmet_with_its_figure():
    row = rows_by_name()["trim_slow"]
    assert row["status"] == "unmet (pending)"
    assert row["figures"]["ff"] == "20.35"


def test_pending_row_without_a_figure():
    row = rows_by_name()["sar_slow"]
    assert row["status"] == "unmet (pending)"
    assert row["figures"] == {"tt": "no figure", "ss": "no figure", "ff": "no figure"}
    assert row["view"] == "model"
    assert row["limit"] == "at most 1 code"


def test_a_minimum_missed_at_one_corner():
    row = rows_by_name()["step_slow_min"]
    assert row["status"] == "missed"
    assert row["figures"] == {"tt": "19.46", "ss": "11.50", "ff": "17.24"}
    assert row["limit"] == "at least 12 %"


def test_a_corner_without_a_figure():
    row = rows_by_name()["model_slow"]
    assert row["figures"] == {"tt": "0.461", "ss": "4.59", "ff": "no figure"}
    assert row["status"] == "missed (no figure)"


def test_rows_at_typical_alone():
    rows = rows_by_name()
    assert rows["mismatch_rise"]["figures"] == {"tt": "0.0197", "ss": "", "ff": ""}
    assert rows["mismatch_rise"]["status"] == "met"
    assert rows["power_slow"]["figures"] == {"tt": "246.35", "ss": "", "ff": ""}
    assert rows["power_slow"]["status"] == "met"
    assert rows["sar_setup"]["view"] == "logic"
    assert rows["sar_setup"]["status"] == "met"


def test_stretch_row():
    row = rows_by_name()["untrimmed_slow"]
    assert row["stretch"]
    assert row["status"] == "stretch, missed"


def test_description_drops_the_view():
    row = rows_by_name()["step_slow_min"]
    assert row["text"] == ("Slow range, before trim: each tap exceeds the one before by at least 12% "
                           "(``step_slow_min``)")


def test_table_columns_follow_the_corners():
    rows = datasheet.figure_rows(values(), limits(), pending(), RUN)
    lines = datasheet.spec_table([row for row in rows if row["name"] == "trim_slow"], ["tt", "ss", "ff"])
    cells = [line.strip().lstrip("*").strip()[2:] for line in lines if line.strip().startswith(("*", "-"))]
    assert cells[:8] == ["Figure", "Limit", "tt", "ss", "ff", "View", "Run", "Status"]
    assert cells[8:] == [rows[0]["text"], "at most 5 %", "4.50", "12.07", "20.35", "extracted", RUN,
                         "unmet (pending)"]


def test_pending_keeps_only_this_configuration():
    assert pending() == {"trim_slow": "after trim the slow range misses at ss and ff",
                         "sar_slow": "the search does not run around the model yet"}


# inputs that must stop the datasheet

@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\ntrim_slow,sf,4.5,%,schematic\n", "corner 'sf' of trim_slow"),
    ("row,where,value,unit,netlist\ntrim_fast,tt,4.5,%,schematic\n", "row 'trim_fast' is not in the limits"),
    ("row,where,value,unit,netlist\ntrim_slow,tt,4.5.1,%,schematic\n", "'4.5.1' is not a number"),
    ("row,where,value,unit,netlist\ntrim_slow,tt,nan,%,schematic\n", "'nan' is not a finite number"),
    ("row,where,value,unit,netlist\ntrim_slow,tt,,%,schematic\n", "'' is not a number"),
    ("row,where,value,unit,netlist\ntrim_slow,tt,4.5,%,schematic\ntrim_slow,tt,4.6,%,schematic\n",
     "two figures at tt"),
])
def test_bad_values(text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.figure_rows(values(text), limits(), pending(), RUN)


def test_a_bench_without_a_view():
    limits_with_new_bench = limits()
    limits_with_new_bench["spec"].append({"name": "noise", "figure": "noise.rms_uv", "max": 1})
    with pytest.raises(DatasheetError, match="bench noise has no view"):
        datasheet.figure_rows(values(), limits_with_new_bench, pending(), RUN)


def test_missing_values_file(tmp_path):
    with pytest.raises(DatasheetError, match="missing file"):
        datasheet.read_csv(tmp_path / "values.csv")


def test_run_without_a_commit(tmp_path):
    (tmp_path / "run.txt").write_text("verdict = OPEN\n")
    with pytest.raises(DatasheetError, match="gives no commit"):
        datasheet.load_run(tmp_path / "run.txt")


# recorded runs

def test_fit_takes_the_last_round():
    row = datasheet.fit_row(CASES / "datasheet_fit.txt")
    assert row[0].startswith("Worst tap error at tt, slow range, code 12 with TRIMH")
    assert "(round 2)" in row[0]
    assert row[2] == "4.50 %"


def test_fit_with_a_short_row():
    with pytest.raises(DatasheetError, match="expected the row of tap 9"):
        datasheet.fit_row(CASES / "datasheet_fit_short_row.txt")


# pins

def test_pins_follow_the_netlist():
    cells = [line.split("- ", 1)[1] for line in datasheet.pin_table() if line.strip().startswith(("* -", "- "))]
    names = cells[3::3]
    assert names == ["IN", "OUT", "SEL[3:0]", "TRIM[4:0]", "TRIMH", "RANGE", "IREF", "VDD", "VSS"]


def test_an_undescribed_pin(tmp_path):
    netlist = tmp_path / "gyre_ladder.spice"
    netlist.write_text(".subckt gyre_ladder IN OUT SEL3 SEL2 SEL1 SEL0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH RANGE "
                       "IREF VDD VSS ENABLE\n.ends\n")
    with pytest.raises(DatasheetError, match="pin ENABLE of gyre_ladder has no description"):
        datasheet.pin_table(netlist)


def test_ports_of_trim_sar():
    lines = datasheet.port_table()
    assert "   * - sel_line" in lines
    width = lines[lines.index("   * - sel_line") + 2]
    assert width.strip() == "- 4"


# reference loop table

LOOP_ROWS = [
    {"corner": "tt", "range": "slow", "unity_khz": "5.699", "phase_margin_deg": "59.1", "gain_db": "45.1",
     "status": "ok"},
    {"corner": "tt", "range": "fast", "unity_khz": "5.320", "phase_margin_deg": "76.0", "gain_db": "43.8",
     "status": "ok"},
]


def test_loop_table_puts_each_range_in_its_columns():
    text = "\n".join(datasheet.loop_table(LOOP_ROWS))
    assert text.index("5.70") < text.index("59.1") < text.index("5.32") < text.index("76.0")
    swapped = "\n".join(datasheet.loop_table(LOOP_ROWS[::-1]))
    assert swapped == text


def test_loop_table_missing_range_fails():
    with pytest.raises(datasheet.DatasheetError, match="no tt fast"):
        datasheet.loop_table(LOOP_ROWS[:1])


def test_loop_table_failed_run_fails():
    rows = [dict(LOOP_ROWS[0], status="failed: no crossing"), LOOP_ROWS[1]]
    with pytest.raises(datasheet.DatasheetError, match="did not run"):
        datasheet.loop_table(rows)


# recorded co-simulation runs

def test_noted_csv(tmp_path):
    path = tmp_path / "cold.csv"
    path.write_text("# benches/sar_cold_start.py cold-start at commit abc1234\ncorner,range,cold_start_code,"
                    "settled_code,difference,done_ms,bench_s,cosim_cpu_s,settled_cpu_s,result\n"
                    "tt,slow,12,12,0,3.9,100,90,10,ok\nss,slow,,,,,50,,,failed: timestep too small\n")
    notes, rows = datasheet.read_noted_csv(path)
    assert notes == ["benches/sar_cold_start.py cold-start at commit abc1234"]
    text = "\n".join(datasheet.cold_table(rows))
    assert text.index("tt") < text.index("ok") < text.index("ss") < text.index("failed: timestep too small")


def test_noted_csv_without_note_fails(tmp_path):
    path = tmp_path / "cold.csv"
    path.write_text("corner,range\ntt,slow\n")
    with pytest.raises(datasheet.DatasheetError, match="no note"):
        datasheet.read_noted_csv(path)


def test_result_text_drops_the_machine_path():
    text = "failed: ngspice failed in /some/checkout/build/sar_cold_start/ss (timestep too small), see cold_start.log"
    assert datasheet.result_text(text) == ("failed: ngspice failed in build/sar_cold_start/ss (timestep too small), "
                                           "see cold_start.log")
    assert datasheet.result_text("ok") == "ok"


def test_function_tt_names_its_bench_source():
    text = datasheet.describe({"name": "function_tt", "about": "every tap within 5% (extracted)"})
    assert text.startswith("every tap within 5% (``function_tt``). It holds at the typical code")
    assert "full 20 nA into the pin" in text
    assert datasheet.describe({"name": "power_slow", "about": "line power (schematic)"}) == "line power (``power_slow``)"
