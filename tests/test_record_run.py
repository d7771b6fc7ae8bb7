import csv
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("record_run", ROOT / "benches" / "record_run.py")
record_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record_run)
RecordError = record_run.RecordError

CORNERS = ["tt", "ss", "ff"]
VALUES = b"row,where,value,unit,netlist\r\ntrim_fast,tt,8.122,%,schematic\r\n"


def case(name):
    return (CASES / name).read_text()


def make_run(folder, corners=CORNERS, report=None):
    spec_folder = folder / "spec"
    spec_folder.mkdir(parents=True)
    (spec_folder / "values.csv").write_bytes(VALUES)
    (spec_folder / "table.md").write_text("| Row | Limit |\n|---|---|\n")
    logs = {"line_slow": "record_line_slow.txt", "line_fast": "record_line_fast.txt",
            "model_slow": "record_model_slow.txt", "model_fast": "record_model_slow.txt"}
    for corner in corners:
        for bench, name in logs.items():
            (spec_folder / bench / corner).mkdir(parents=True)
            (spec_folder / bench / corner / "command.log").write_text(case(name))
    report = {"name": "gyre_ladder", "verdict": "OPEN",
              "checks": {"lock": {"seconds": 0.0}, "spec": {"seconds": 100.5}, "faults": {"seconds": 20.0}}} \
        if report is None else report
    (folder / "report.json").write_text(json.dumps(report))
    return folder


# known tables

def test_line_log_known_answer():
    mid, trimmed = record_run.parse_line_log(case("record_line_fast.txt"), "fast")
    assert (mid["state"], mid["code"], mid["trimh"]) == ("mid", 16, 0)
    assert (trimmed["state"], trimmed["code"], trimmed["trimh"]) == ("trimmed", 9, 1)
    assert sorted(mid["rows"]) == list(range(1, 17))
    assert mid["rows"][1] == {"nominal_ns": 62.5, "rise_ns": 55.3, "rise_pct": -11.45,
                              "fall_ns": 50.4, "fall_pct": -19.30}
    assert trimmed["rows"][16]["fall_ns"] == 948.2
    assert trimmed["rows"][1]["fall_pct"] == -8.12


def test_model_log_known_answer():
    figures = record_run.parse_model_log(case("record_model_slow.txt"))
    assert figures["tap16_err_pct"] == "4.586"
    assert figures["best_code"] == "3"
    assert figures["search_code"] == "5"
    assert figures["fit_ip20"] == "2.68143e-08"
    assert len(figures) == 32


# faults in a table, each of which must stop the record

@pytest.mark.parametrize("name, message", [
    ("record_line_missing_tap.txt", "expected the row of tap 7, found tap 8"),
    ("record_line_garbled.txt", "'23O.7' is not a number"),
    ("record_line_unparsed.txt", "unparsed line 'warning: timestep too small"),
    ("record_line_swapped.txt", "tap 5 rise of 128.8 ns"),
    ("record_line_no_code.txt", "no line 'code = N'"),
])
def test_line_log_faults(name, message):
    with pytest.raises(RecordError, match=message.replace("(", r"\(")):
        record_run.parse_line_log(case(name), "fast")


def test_line_log_of_the_other_range():
    with pytest.raises(RecordError, match="a fast range table in the slow range's log"):
        record_run.parse_line_log(case("record_line_fast.txt"), "slow")


def test_line_log_cut_short():
    text = "\n".join(case("record_line_fast.txt").splitlines()[:30])
    with pytest.raises(RecordError, match="expected the row of tap"):
        record_run.parse_line_log(text, "fast")


def test_line_log_empty():
    with pytest.raises(RecordError, match="0 delay tables"):
        record_run.parse_line_log("", "fast")


def test_model_log_garbled():
    with pytest.raises(RecordError, match="'4.58.6' is not a number"):
        record_run.parse_model_log(case("record_model_garbled.txt"))


def test_model_log_without_its_figure():
    text = "\n".join(line for line in case("record_model_slow.txt").splitlines()
                     if not line.startswith("tap16_err_pct"))
    with pytest.raises(RecordError, match="no line 'tap16_err_pct = number'"):
        record_run.parse_model_log(text)


# a whole run folder

def test_record_writes_every_file(tmp_path):
    run = make_run(tmp_path / "run")
    output = tmp_path / "out"
    tap_rows, model_rows = record_run.record(run, output, "abc1234", CORNERS)
    assert tap_rows == 2 * 3 * 2 * 16
    assert model_rows == 2 * 3 * 32
    assert (output / "values.csv").read_bytes() == VALUES

    rows = list(csv.DictReader(open(output / "taps.csv")))
    first = rows[0]
    assert (first["range"], first["corner"], first["state"], first["code"], first["tap"]) == \
        ("slow", "tt", "mid", "16", "1")
    assert (first["nominal_ns"], first["rise_ns"], first["fall_pct"]) == ("250", "238.7", "-10.9")
    trimmed_ff = [row for row in rows if row["range"] == "fast" and row["corner"] == "ff"
                  and row["state"] == "trimmed"]
    assert [row["code"] for row in trimmed_ff] == ["9"] * 16
    assert trimmed_ff[15]["rise_ns"] == "958.8"

    run_text = (output / "run.txt").read_text()
    assert "commit = abc1234\n" in run_text
    assert "verdict = OPEN\n" in run_text
    assert "checks_seconds = 120.5\n" in run_text
    assert "lock_seconds" not in run_text


def test_missing_corner(tmp_path):
    run = make_run(tmp_path / "run", corners=["tt", "ff"])
    with pytest.raises(RecordError, match="missing corner ss of line_slow"):
        record_run.record(run, tmp_path / "out", "abc1234", CORNERS)
    assert not (tmp_path / "out").exists()


def test_missing_log(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "model_fast" / "ff" / "command.log").unlink()
    with pytest.raises(RecordError, match="missing file .*model_fast/ff/command.log"):
        record_run.record(run, tmp_path / "out", "abc1234", CORNERS)


def test_missing_report(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "report.json").unlink()
    with pytest.raises(RecordError, match="missing file .*report.json"):
        record_run.record(run, tmp_path / "out", "abc1234", CORNERS)


def test_report_without_verdict(tmp_path):
    run = make_run(tmp_path / "run", report={"name": "gyre_ladder"})
    with pytest.raises(RecordError, match="gives no verdict"):
        record_run.record(run, tmp_path / "out", "abc1234", CORNERS)


def test_values_with_another_header(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "values.csv").write_text("row,value\ntrim_fast,8.1\n")
    with pytest.raises(RecordError, match="header 'row,value'"):
        record_run.record(run, tmp_path / "out", "abc1234", CORNERS)


def test_main_reports_an_error(tmp_path, capsys):
    assert record_run.main(["--run", str(tmp_path / "nothing"), "--out", str(tmp_path / "out"),
                            "--commit", "abc1234"]) == 1
    assert "error: missing file" in capsys.readouterr().err


# the .ci/run output

def test_ci_log_known_answer(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text("SIGNOFF OPEN gyre_ladder\nci duration: 2526 s\nci cpu time (user, system): 194m41.017s 5m41.648s\n")
    assert record_run.ci_summary(log) == ["ci_seconds = 2526", "ci_cpu_minutes = 200.4"]
    run = make_run(tmp_path / "run")
    record_run.record(run, tmp_path / "out", "abc1234", CORNERS, log)
    text = (tmp_path / "out" / "run.txt").read_text()
    assert "ci_seconds = 2526\n" in text and "ci_cpu_minutes = 200.4\n" in text
    assert (tmp_path / "out" / "table.md").read_text().startswith("| Row |")


@pytest.mark.parametrize("text", ["", "ci duration: 2526 s\n", "ci duration: x s\nci cpu time (user, system): 1m0s 0m0s\n",
                                  "ci duration: 1 s\nci duration: 2 s\nci cpu time (user, system): 1m0s 0m0s\n"])
def test_ci_log_garbled_fails(tmp_path, text):
    log = tmp_path / "ci.log"
    log.write_text(text)
    with pytest.raises(RecordError):
        record_run.ci_summary(log)


def test_missing_table_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "table.md").unlink()
    with pytest.raises(RecordError, match="missing file"):
        record_run.record(run, tmp_path / "out", "abc1234", CORNERS)
