import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import shunt  # noqa: E402
from ladder.waveform import MeasurementError  # noqa: E402


def test_shift_of_a_known_pair():
    shifts = shunt.shift_pct({"rise": 3137.8, "fall": 2981.1}, {"rise": 3262.4, "fall": 2969.7})
    assert shifts["rise"] == pytest.approx(3.971, abs=1e-3)
    assert shifts["fall"] == pytest.approx(-0.382, abs=1e-3)


def test_shift_keeps_its_sign_when_the_runs_swap():
    forward = shunt.shift_pct({"rise": 100.0, "fall": 200.0}, {"rise": 110.0, "fall": 180.0})
    backward = shunt.shift_pct({"rise": 110.0, "fall": 180.0}, {"rise": 100.0, "fall": 200.0})
    assert forward == pytest.approx({"rise": 10.0, "fall": -10.0})
    assert backward["rise"] == pytest.approx(-9.0909, abs=1e-3)
    assert backward["fall"] == pytest.approx(11.111, abs=1e-3)


def test_worst_edge_in_both_orders():
    assert shunt.worst_edge({"rise": 5.46, "fall": -4.07}) == "rise"
    assert shunt.worst_edge({"rise": 4.07, "fall": -5.46}) == "fall"


@pytest.mark.parametrize("value", [{"rise": 100.0}, {"rise": 100.0, "fall": 0.0},
                                   {"rise": 100.0, "fall": float("nan")}, {"rise": 100.0, "fall": "90"}])
def test_missing_or_garbled_delay_fails(value):
    with pytest.raises(MeasurementError):
        shunt.shift_pct({"rise": 100.0, "fall": 90.0}, value)
    with pytest.raises(MeasurementError):
        shunt.shift_pct(value, {"rise": 100.0, "fall": 90.0})


def test_worst_edge_needs_both_edges():
    with pytest.raises(MeasurementError):
        shunt.worst_edge({"rise": 1.0})


def test_figures_name_the_model_error_against_the_unshunted_run():
    variants = {"shunted": {"rise": 3262.4, "fall": 2969.7}, "flat": {"rise": 3137.8, "fall": 2984.1}}
    rows = {name: (value, kind) for name, value, kind in shunt.figures_of(
        {"rise": 3137.8, "fall": 2981.1}, variants, {"rise": 3309.1, "fall": 3102.3})}
    assert rows["model_err_rise_pct"][0] == pytest.approx(5.459, abs=1e-3)
    assert rows["model_err_fall_pct"][0] == pytest.approx(4.066, abs=1e-3)
    assert rows["model_err_pct"] == (pytest.approx(5.459, abs=1e-3), "model")
    assert rows["shunted_shift_rise_pct"] == (pytest.approx(3.971, abs=1e-3), "extracted")
    assert rows["flat_shift_fall_pct"][0] == pytest.approx(0.1006, abs=1e-3)
    assert rows["flat_tap16_rise_ns"] == (3137.8, "extracted")


def test_each_variant_changes_one_setting():
    assert shunt.VARIANTS["shunted"][0] == f"{shunt.OPTIONS} rshunt=1e12"
    for name in ("trap", "reltol5"):
        options = shunt.VARIANTS[name][0]
        assert options != shunt.OPTIONS and len(set(options.split()) ^ set(shunt.OPTIONS.split())) == 2
    assert "rshunt" not in shunt.OPTIONS


def test_options_line_is_replaced_once():
    header = [".lib models", ".option method=gear", ".include chain"]
    assert shunt.with_options(header, "method=trap") == [".lib models", ".option method=trap", ".include chain"]
    with pytest.raises(shunt.SimulationError):
        shunt.with_options([".lib models"], "method=trap")
    with pytest.raises(shunt.SimulationError):
        shunt.with_options([".option a=1", ".option b=2"], "method=trap")


def test_table_keeps_its_note_and_kinds(tmp_path):
    path = tmp_path / "shunt.csv"
    shunt.write_table(path, "a note", [("ss", "slow", "model_err_pct", 5.4594, "model")])
    lines = path.read_text().splitlines()
    assert lines[0] == "# a note"
    rows = list(csv.DictReader(lines[1:]))
    assert rows == [{"corner": "ss", "range": "slow", "figure": "model_err_pct", "value": "5.4594", "kind": "model"}]
