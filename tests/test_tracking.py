import importlib.util
from pathlib import Path

import pytest

from ladder.line import SimulationError
from ladder.tracking import (
    cell_delays,
    figures_of,
    nominal_cell_ns,
    ratio,
    spread_pct,
    spreads_of,
    split_pct,
    worst,
)
from ladder.waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("tracking_bench", ROOT / "benches" / "tracking.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

COLUMNS = ["v(y1)", "v(y2)", "v(vctrlp)", "v(vctrln)", "i(vsense)", "i(vmid)"]


# nominal cell delays

def test_nominal_cells():
    assert nominal_cell_ns("c1", "slow") == pytest.approx(52.08)
    assert nominal_cell_ns("c4", "slow") == pytest.approx(52.08)
    assert nominal_cell_ns("c5", "slow") == pytest.approx(41.67)
    assert nominal_cell_ns("c6", "slow") == pytest.approx(50.0)
    assert nominal_cell_ns("c10", "slow") == pytest.approx(103.68)
    assert nominal_cell_ns("c20", "slow") == pytest.approx(641.959, abs=0.001)
    assert nominal_cell_ns("c20", "fast") == pytest.approx(641.959 / 4, abs=0.001)


@pytest.mark.parametrize("cell", ["c0", "c21", "n5", "5", 5])
def test_unknown_cell(cell):
    with pytest.raises(MeasurementError):
        nominal_cell_ns(cell, "slow")


# ratio, spread and split

def test_ratio_known_answer():
    # c5 10 % long against a c20 on nominal, in either range
    assert ratio(1.1 * 41.67, 641.9593, "c5", "slow") == pytest.approx(1.1, rel=1e-5)
    assert ratio(1.1 * 41.67 / 4, 641.9593 / 4, "c5", "fast") == pytest.approx(1.1, rel=1e-5)
    # a c20 running long makes the cell short against it
    assert ratio(41.67, 2 * 641.9593, "c5", "slow") == pytest.approx(0.5, rel=1e-5)


@pytest.mark.parametrize("cell_ns, reference_ns", [(0.0, 642.0), (-1.0, 642.0), (41.0, float("nan")), (41.0, None)])
def test_ratio_refuses(cell_ns, reference_ns):
    with pytest.raises(MeasurementError):
        ratio(cell_ns, reference_ns, "c5", "slow")


def test_spread_known_answer():
    # half of 0.1 over the middle 1.05
    assert spread_pct([1.0, 1.1, 1.05]) == pytest.approx(4.7619, abs=1e-4)
    assert spread_pct([1.1, 1.05, 1.0]) == pytest.approx(4.7619, abs=1e-4)
    assert spread_pct([0.97, 0.97]) == 0.0


def test_spread_refuses():
    with pytest.raises(MeasurementError):
        spread_pct([1.0])
    with pytest.raises(MeasurementError):
        spread_pct([1.0, float("inf")])


def test_split_sign():
    assert split_pct(1.02, 1.01) == pytest.approx(1.0)
    assert split_pct(1.01, 1.02) == pytest.approx(-1.0)


def test_figures_keep_edges_apart():
    delays = {"c20": {"rise": 600.0, "fall": 700.0}, "c5": {"rise": 41.67 * 600 / 641.9593, "fall": 45.0}}
    ratios, splits = figures_of(delays, "slow")
    assert ratios["c5", "rise"] == pytest.approx(1.0, rel=1e-6)
    assert ratios["c5", "fall"] == pytest.approx(45.0 / 700.0 * 641.9593 / 41.67, rel=1e-6)
    assert splits["c5"] == pytest.approx(100 * (1.0 - 45.0 / 700.0 * 641.9593 / 41.67), rel=1e-6)


def test_figures_need_reference():
    with pytest.raises(MeasurementError):
        figures_of({"c5": {"rise": 40.0, "fall": 41.0}}, "slow")


def test_spreads_over_corners():
    spreads = spreads_of({"tt": {("c5", "rise"): 1.0, ("c5", "fall"): 1.0},
                          "ss": {("c5", "rise"): 1.1, ("c5", "fall"): 0.98},
                          "ff": {("c5", "rise"): 1.05, ("c5", "fall"): 1.02}})
    assert spreads["c5", "rise"] == pytest.approx(4.7619, abs=1e-4)
    assert spreads["c5", "fall"] == pytest.approx(100 * 0.04 / 2.0, abs=1e-4)


def test_spreads_need_same_cells():
    with pytest.raises(MeasurementError):
        spreads_of({"tt": {("c5", "rise"): 1.0}, "ss": {("c6", "rise"): 1.0}})


# worst

@pytest.mark.parametrize("figures", [{"a": 0.4, "b": -0.9}, {"b": -0.9, "a": 0.4}])
def test_worst_either_order(figures):
    assert worst(figures) == ("b", -0.9)


def test_worst_refuses():
    with pytest.raises(MeasurementError):
        worst({})
    with pytest.raises(MeasurementError):
        worst({"a": float("nan")})


def test_summary_worst_either_order():
    splits = {("slow", "real", "tt"): {"c5": 0.2, "c6": -0.7}, ("slow", "real", "ss"): {"c5": 0.1, "c6": 0.3}}
    for spreads in ({("slow", "real"): {("c5", "rise"): 2.9, ("c6", "fall"): 3.2}},
                    {("slow", "real"): {("c6", "fall"): 3.2, ("c5", "rise"): 2.9}}):
        lines = bench.summary(spreads, splits, {}, True)
        assert "worst spread  3.200 % (c6 fall)" in lines[0]
        assert "worst split  -0.700 % (c6 at tt)" in lines[1]
        assert lines[-1].endswith("NOT met")


def test_summary_met_and_failed():
    spreads = {("slow", "real"): {("c5", "rise"): 2.9}}
    splits = {("slow", "real", "tt"): {"c5": 0.4}}
    assert bench.summary(spreads, splits, {}, True)[-1].endswith(": met")
    assert "NOT met" in bench.summary(spreads, splits, {("tt", "slow", "real", "c5"): "stopped"}, True)[-1]
    assert "NOT met" in bench.summary(spreads, splits, {}, False)[-1]


# waveforms

def test_cell_delays_known_edges():
    table = read_table(CASES / "tracking_edges.txt", COLUMNS)
    delays = cell_delays(table, 1.2, "v(y1)", "v(y2)")
    assert delays["rise"] == pytest.approx(50.0, abs=1e-6)
    assert delays["fall"] == pytest.approx(30.0, abs=1e-6)


def test_measure_known_run():
    figures = bench.measure(CASES / "tracking_edges.txt", "", 0, 1.2)
    assert figures == pytest.approx({"rise": 50.0, "fall": 30.0, "current_na": 251.2, "charge_fc": 30.0})


def test_measure_truncated_run():
    with pytest.raises(MeasurementError):
        bench.measure(CASES / "tracking_truncated.txt", "", 0, 1.2)


def test_measure_garbled_run():
    with pytest.raises(MeasurementError):
        bench.measure(CASES / "tracking_garbled.txt", "", 0, 1.2)


def test_measure_missing_run(tmp_path):
    with pytest.raises(MeasurementError):
        bench.measure(tmp_path / "tracking.txt", "", 0, 1.2)


def test_measure_unsettled_bias():
    with pytest.raises(MeasurementError, match="not settled"):
        bench.measure(CASES / "tracking_unsettled.txt", "", 0, 1.2)


def test_measure_stopped_run():
    log = (CASES / "tracking_timestep.txt").read_text()
    with pytest.raises(SimulationError, match="timestep too small"):
        bench.measure(CASES / "tracking_edges.txt", log, 0, 1.2)
    with pytest.raises(SimulationError, match="exit status 1"):
        bench.measure(CASES / "tracking_edges.txt", "", 1, 1.2)


def test_measure_missing_column(tmp_path):
    path = tmp_path / "tracking.txt"
    path.write_text((CASES / "tracking_edges.txt").read_text().replace("v(y2)", "v(y9)"))
    with pytest.raises(MeasurementError):
        bench.measure(path, "", 0, 1.2)


# failed runs reach the table

def test_failed_run_is_a_failed_row():
    corners = ["tt", "ss"]
    delays = {}
    for corner in corners:
        for cell in bench.MEASURED:
            delays[corner, "slow", "real", cell] = {"rise": nominal_cell_ns(cell, "slow"),
                                                    "fall": nominal_cell_ns(cell, "slow")}
    failures = {("ss", "slow", "real", "c20"): "ngspice failed (timestep too small)"}
    del delays["ss", "slow", "real", "c20"]
    rows, spreads, splits = bench.evaluate(delays, failures, corners, ["slow"], ["real"])
    failed = [row for row in rows if row["corner"] == "ss"]
    assert failed and all(row["status"].startswith("failed: c20: ngspice failed") for row in failed)
    assert all("ratio" not in row for row in failed)
    assert spreads == {}
    good = [row for row in rows if row["corner"] == "tt"]
    assert all(row["ratio"] == pytest.approx(1.0) for row in good)


# chain netlist

def test_chain_sizes_come_from_the_netlist():
    chain = bench.read_chain((ROOT / "cells" / "chain.spice").read_text())
    for cell in bench.MEASURED:
        assert set(chain["instances"][cell]) == {"wn", "nn", "wp", "np", "wi", "wpi"}
    assert bench.ideal_body(chain["body"]).count("i(vr") == 4


def test_chain_without_cell():
    text = (ROOT / "cells" / "chain.spice").read_text().replace("xc15 ", "xc99 ")
    with pytest.raises(bench.TrackingError, match="c15"):
        bench.read_chain(text)
