import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("review", ROOT / "benches" / "review.py")
review = importlib.util.module_from_spec(spec)
spec.loader.exec_module(review)
ReviewError = review.ReviewError
parse_figures = review.parse_figures


def case(name):
    return (CASES / name).read_text()


# known output

def test_cell_output():
    figures = parse_figures(case("review_cell_sweep.txt"), review.BENCHES["cell"][1])
    assert figures["f5_rise"] == 7.009178e-09
    assert figures["s20_fall"] == 5.612609e-07
    assert figures["c20_slow_ns"] == 560.2202
    assert figures["c5_fast31_ns"] == 5.255415
    assert figures["c5_slow_over_c20"] == 5.364093e-02
    assert figures["c5_fast_skew_pct"] == -2.44912
    assert len(figures) == 20


def test_meas_output_skips_statistics():
    figures = parse_figures(case("review_meas.txt"), ["rise_s", "rise_ns"])
    assert figures == {"rise_s": 7.344779e-10, "rise_ns": 0.734478}


def test_print_output():
    text = "No. of Data Rows : 1\ni_code0_na = 1.614178e+01\nmonotonic = 1.000000e+00\n"
    assert parse_figures(text, ["i_code0_na", "monotonic"]) == {"i_code0_na": 16.14178, "monotonic": 1.0}


def test_negative_and_plain_numbers():
    text = "ratio_pct = -19\nspan_ratio = .5\nsettle_us = +4.4E+00\n"
    assert parse_figures(text, []) == {"ratio_pct": -19.0, "span_ratio": 0.5, "settle_us": 4.4}


# suffix text after the value

@pytest.mark.parametrize("line, value", [
    ("node_leak_na = 4.277271e-01 nA", 0.4277271),
    ("node_leak_pct = 1.91 %", 1.91),
    ("c20_slow_ns = 622.8ns", 622.8),
    ("settle_us = 4.43us (both lines)", 4.43),
    ("lag_rise = 1.5e-09s", 1.5e-09),
    ("c5_rise_s           =  8.262291e-09 targ=  1.169277e-07 trig=  1.086654e-07", 8.262291e-09),
])
def test_suffix_is_a_label(line, value):
    name = line.split("=")[0].strip()
    assert parse_figures(line + "\n", [name]) == {name: pytest.approx(value, rel=1e-12)}


# failures

@pytest.mark.parametrize("value", ["1.2.3", "abc", "0.000000e+00,1.000000e+00", "1e5x7", "nan", "inf", "1e999", "-", "1,5"])
def test_garbled_value_fails(value):
    with pytest.raises(ReviewError, match="ratio_pct"):
        parse_figures(f"c20_slow_ns = 622.8\nratio_pct = {value}\n", ["c20_slow_ns"])


def test_failed_measure_from_ngspice_fails():
    with pytest.raises(ReviewError, match="error|failed"):
        parse_figures(case("review_failed_measure.txt"), ["good_s"])


def test_failed_param_measure_fails():
    text = "c5_fast_ns = 8.17\nc20_slow_ns         =   failed\n"
    with pytest.raises(ReviewError, match="failed measure"):
        parse_figures(text, ["c5_fast_ns"])


def test_failed_measure_line_fails():
    text = " meas tran bad2 trig v(a) val=0.5 rise=1 targ v(a) val=3 rise=1 failed!\nc5_fast_ns = 8.17\n"
    with pytest.raises(ReviewError, match="failed measure"):
        parse_figures(text, ["c5_fast_ns"])


def test_missing_figure_fails():
    with pytest.raises(ReviewError, match="missing figure c20_fast_ns"):
        parse_figures("c20_slow_ns = 622.8\nc5_fast_ns = 8.17\n", review.BENCHES["cell"][1])


def test_empty_output_fails():
    with pytest.raises(ReviewError, match="missing figure"):
        parse_figures("", ["settle_us"])


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-21: trouble with node \"y\"",
    "Error: Could not find include file cells/out_schmitt.spice",
    "ERROR: fatal error in ngspice, exit(1)",
    "tran simulation(s) aborted",
    "Note: Transient op started",
])
def test_ngspice_failure_fails(line):
    with pytest.raises(ReviewError):
        parse_figures(f"settle_us = 4.4\n{line}\n", ["settle_us"])


def test_repeated_figure_fails():
    with pytest.raises(ReviewError, match="twice"):
        parse_figures("settle_us = 4.4\nsettle_us = 4.5\n", ["settle_us"])


# table

def test_table_sorted_and_schematic(tmp_path):
    results = {
        ("dac", "ss"): {"span_ratio": 1.787380, "i_code0_na": 16.14178},
        ("cell", "tt"): {"ratio_pct": -19.154},
        ("cell", "ff"): {"ratio_pct": -18.5},
    }
    review.write_table(tmp_path / "review.csv", results)
    with open(tmp_path / "review.csv") as handle:
        rows = list(csv.reader(handle))
    assert rows == [
        ["bench", "corner", "figure", "value", "kind"],
        ["cell", "ff", "ratio_pct", "-18.5", "schematic"],
        ["cell", "tt", "ratio_pct", "-19.154", "schematic"],
        ["dac", "ss", "i_code0_na", "16.14178", "schematic"],
        ["dac", "ss", "span_ratio", "1.78738", "schematic"],
    ]


# decks

def test_deck_has_kit_header_and_no_title(tmp_path):
    text = review.deck_text("dac", "ss")
    lines = text.splitlines()
    assert lines[0] == "* dac ss"
    assert any(line.endswith("mos_ss") for line in lines)
    assert ".temp 0" in lines
    assert "* dac: bias current at every trim code, slow range, typical bench current" not in lines
    assert lines[-1] == ".end"


def test_every_bench_has_a_deck():
    for bench in review.BENCHES:
        assert (ROOT / "benches" / f"{bench}.sp").is_file()


# rows kept when benches run alone

def test_kept_rows_drop_the_benches_run_again():
    kept = review.kept_results(CASES / "review_table.csv", {"mux_path"})
    assert kept == {("leakage", "ff"): {"node_leak_pct": 2.126871}, ("schmitt", "tt"): {"centre_mv": 5.88995}}


def test_kept_rows_keep_every_corner():
    kept = review.kept_results(CASES / "review_table.csv", {"schmitt"})
    assert kept["mux_path", "ss"] == {"lag_rise_ns": 3.240326}
    assert kept["mux_path", "tt"] == {"lag_rise_ns": 1.044381}
    assert ("schmitt", "tt") not in kept


def test_kept_rows_garbled_value_fails():
    with pytest.raises(ReviewError):
        review.kept_results(CASES / "review_table_garbled.csv", set())


def test_kept_rows_other_kind_fails(tmp_path):
    path = tmp_path / "review.csv"
    path.write_text("bench,corner,figure,value,kind\nleakage,ff,node_leak_pct,2.1,extracted\n")
    with pytest.raises(ReviewError):
        review.kept_results(path, set())


def test_kept_rows_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        review.kept_results(tmp_path / "review.csv", set())
