import importlib.util
import math
import os
from pathlib import Path

import numpy as np
import pytest

from ladder.delays import nominal_ns
from ladder.waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_line", ROOT / "benches" / "model_line.py")
model_line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_line)


def ramp_wave(vdd=1.2, slope=2e6, start=1e-6, hold=2e-6):
    # one rise and one fall at a known slope, in volts per second
    swing = vdd / slope
    time = np.array([0, start, start + swing, start + swing + hold, start + 2 * swing + hold,
                     3 * start + 2 * swing + hold])
    values = np.array([0, 0, vdd, vdd, 0, 0])
    fine = np.linspace(0, time[-1], 4001)
    return fine, np.interp(fine, time, values)


# chain widths

def test_ratios_of_the_chain():
    ratios = model_line.cell_ratios((ROOT / "cells" / "chain.spice").read_text())
    assert len(ratios) == 20
    assert ratios[19] == pytest.approx(1.0)
    assert 1.15 < ratios[18] < 1.25
    assert ratios[0] == ratios[3]
    assert 10 < ratios[0] < 15


def test_ratios_of_a_known_chain():
    ratios = model_line.cell_ratios((CASES / "variant_chain.spice").read_text())
    assert ratios[19] == pytest.approx(1.0)
    assert ratios[18] == pytest.approx(1.2, rel=1e-3)
    assert ratios[0] == pytest.approx(ratios[19] * 12.3, rel=0.15)


def test_ratio_combines_n_and_p_harmonically():
    text = "".join(f"xc{k} a b c d e f gyre_cell wn=1.5u nn=3 wp=1.5u np=3\n" for k in range(1, 20))
    text += "xc20 a b c d e f gyre_cell wn=1.5u nn=3 wp=1.5u np=3\n"
    text = text.replace("xc7 a b c d e f gyre_cell wn=1.5u nn=3 wp=1.5u", "xc7 a b c d e f gyre_cell wn=3u nn=6 wp=1.5u")
    ratios = model_line.cell_ratios(text)
    assert ratios[6] == pytest.approx(2 / (0.5 + 1.0))
    assert ratios[5] == pytest.approx(1.0)


def test_chain_without_a_cell_fails():
    text = (ROOT / "cells" / "chain.spice").read_text()
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith("xc13 "))
    with pytest.raises(MeasurementError, match="13"):
        model_line.cell_ratios(garbled)


def test_chain_with_a_cell_twice_fails():
    text = (ROOT / "cells" / "chain.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("xc9 "))
    with pytest.raises(MeasurementError, match="twice"):
        model_line.cell_ratios(text + "\n" + line + "\n")


def test_empty_chain_fails():
    with pytest.raises(MeasurementError):
        model_line.cell_ratios("")


# slopes

def test_slope_of_both_edges():
    time, values = ramp_wave(slope=2e6)
    assert model_line.edge_slope(time, values, 1.2, "rise") == pytest.approx(2e6, rel=1e-3)
    assert model_line.edge_slope(time, values, 1.2, "fall") == pytest.approx(2e6, rel=1e-3)


def test_slope_after_start_skips_earlier_edge():
    time, values = ramp_wave(slope=4e6)
    with pytest.raises(MeasurementError, match="no rise"):
        model_line.edge_slope(time, values, 1.2, "rise", start=2e-6)


def test_slope_of_flat_wave_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        model_line.edge_slope(time, np.zeros(11), 1.2, "fall")


def test_slope_of_edge_that_stops_short_fails():
    time = np.linspace(0, 1e-6, 11)
    values = np.minimum(time * 1e6 * 1.2, 0.65)
    with pytest.raises(MeasurementError, match="never reaches"):
        model_line.edge_slope(time, values, 1.2, "rise")


def test_slope_needs_a_supply():
    time, values = ramp_wave()
    with pytest.raises(MeasurementError):
        model_line.edge_slope(time, values, 0.0, "rise")


# schmitt trip points

def schmitt_wave(high, low, vdd=1.2):
    time, vin = ramp_wave(vdd=vdd)
    state, vout = 0.0, []
    for value in vin:
        state = vdd if value >= high else 0.0 if value <= low else state
        vout.append(state)
    return time, vin, np.array(vout, dtype=float)


def test_trip_points_known():
    time, vin, vout = schmitt_wave(0.75, 0.45)
    high, low = model_line.trip_points(time, vin, vout, 1.2)
    assert high == pytest.approx(0.75, abs=0.005)
    assert low == pytest.approx(0.45, abs=0.005)


def test_trip_points_of_recorded_run():
    table = read_table(CASES / "model_schmitt_trip.txt", ["v(tap)", "v(out)"])
    high, low = model_line.trip_points(table["time"], table["v(tap)"], table["v(out)"], 1.2)
    assert high == pytest.approx(0.826, abs=0.005)
    assert low == pytest.approx(0.450, abs=0.005)


def test_inverted_output_fails():
    time, vin, vout = schmitt_wave(0.75, 0.45)
    with pytest.raises(MeasurementError, match="hysteresis"):
        model_line.trip_points(time, vin, 1.2 - vout, 1.2)


def test_output_that_never_switches_fails():
    time, vin, _ = schmitt_wave(0.75, 0.45)
    with pytest.raises(MeasurementError, match="0 rise"):
        model_line.trip_points(time, vin, np.zeros_like(vin), 1.2)


def test_truncated_trip_file_fails(tmp_path):
    lines = (CASES / "model_schmitt_trip.txt").read_text().splitlines()
    path = tmp_path / "trip.txt"
    path.write_text("\n".join(lines[:60]) + "\n")
    table = read_table(path, ["v(tap)", "v(out)"])
    with pytest.raises(MeasurementError):
        model_line.trip_points(table["time"], table["v(tap)"], table["v(out)"], 1.2)


# fit

def chain_figures(vdd, slope19, ratios, load, width, departure=1.0):
    # a line whose c19 moves N19 at slope19 (V/s) and whose c10 runs departure times faster than its width says
    r10, r18, r19 = ratios[9], ratios[17], ratios[18]
    slopes = {"s19_rise": slope19, "s19_fall": slope19, "s18_rise": slope19 * r18 / r19,
              "s18_fall": slope19 * r18 / r19, "s20_rise": slope19 / r19 / (1 + load),
              "s20_fall": slope19 / r19 / (1 + load)}
    t19 = vdd / slope19 + math.log(2) * width * (r19 / (r18 * slope19) + 1 / slope19)
    return {"t19": t19, "t10": t19 * r19 / (r10 * departure), **slopes}


RATIOS = [12.0] * 4 + [15.0] + [1.2 ** (20 - k) for k in range(6, 21)]


def test_fit_recovers_known_line():
    cap = model_line.NODE_CAP
    current = 15e-9
    scale = (40 + 12 + 0.5) / 52
    chain = chain_figures(1.2, RATIOS[18] * current * scale / cap, RATIOS, 1.5, 0.07)
    params = model_line.fit_parameters(1.2, "slow", 12, 1, RATIOS, chain, (0.8, 0.45))
    assert params["ip20"] == pytest.approx(current, rel=1e-6)
    assert params["in20"] == params["ip20"]
    assert params["csel"] == pytest.approx(1.5 * cap, rel=1e-6)
    assert params["vw"] == pytest.approx(0.07, rel=1e-6)
    assert (params["vhigh"], params["vlow"]) == (0.8, 0.45)
    assert [params[f"r{cell}"] for cell in range(1, 21)] == pytest.approx(RATIOS)


def test_fit_spreads_the_c10_departure_by_log_current():
    chain = chain_figures(1.2, 4e6, RATIOS, 1.0, 0.05, departure=1.1)
    params = model_line.fit_parameters(1.2, "slow", 12, 1, RATIOS, chain, (0.8, 0.4))
    assert params["r10"] == pytest.approx(1.1 * RATIOS[9])
    assert params["r19"] == pytest.approx(RATIOS[18])
    assert params["r15"] == pytest.approx(1.1 ** (4 / 9) * RATIOS[14])
    assert params["r1"] == pytest.approx(12.0 * 1.1 ** (math.log(12 / 1.2) / math.log(1.2 ** 9)))


def test_fit_in_fast_range_takes_out_the_range_gain():
    chain = chain_figures(1.2, 4e6, RATIOS, 1.0, 0.05)
    slow = model_line.fit_parameters(1.2, "slow", 12, 1, RATIOS, chain, (0.8, 0.4))
    fast = model_line.fit_parameters(1.2, "fast", 12, 1, RATIOS, chain, (0.8, 0.4))
    assert slow["ip20"] == pytest.approx(4 * fast["ip20"])


def test_fit_without_a_figure_fails():
    for key in ("s20_fall", "t10"):
        chain = chain_figures(1.2, 4e6, RATIOS, 1.0, 0.05)
        del chain[key]
        with pytest.raises(MeasurementError, match=key):
            model_line.fit_parameters(1.2, "slow", 12, 1, RATIOS, chain, (0.8, 0.4))


def test_fit_with_a_negative_slope_fails():
    chain = chain_figures(1.2, 4e6, RATIOS, 1.0, 0.05)
    chain["s19_rise"] = -chain["s19_rise"]
    with pytest.raises(MeasurementError):
        model_line.fit_parameters(1.2, "slow", 12, 1, RATIOS, chain, (0.8, 0.4))


# comparison and code

def test_tap16_error_takes_the_worse_edge():
    assert model_line.tap16_error_pct({"rise": 102.0, "fall": 95.0}, {"rise": 100.0, "fall": 100.0}) == \
        pytest.approx(5.0)
    assert model_line.tap16_error_pct({"rise": 3900.0, "fall": 3800.0}, {"rise": 3900.0, "fall": 3850.0}) == \
        pytest.approx(100 * 50 / 3850)


def test_tap16_error_of_missing_edge_fails():
    with pytest.raises(MeasurementError, match="fall"):
        model_line.tap16_error_pct({"rise": 100.0}, {"rise": 100.0, "fall": 100.0})


def test_tap16_error_of_bad_delay_fails():
    with pytest.raises(MeasurementError):
        model_line.tap16_error_pct({"rise": float("nan"), "fall": 1.0}, {"rise": 1.0, "fall": 1.0})
    with pytest.raises(MeasurementError):
        model_line.tap16_error_pct({"rise": 1.0, "fall": 1.0}, {"rise": 0.0, "fall": 1.0})


def test_best_code_is_nearest_nominal_on_the_worse_edge():
    nominal = nominal_ns(16, "slow")
    delays = {code: {"rise": nominal * (1.205 - 0.02 * code), "fall": nominal * (1.226 - 0.02 * code)}
              for code in range(32)}
    assert model_line.best_code(delays, "slow") == 11
    assert model_line.best_code(delays, "slow", edges=("rise",)) == 10
    assert model_line.best_code(delays, "slow", edges=("fall",)) == 11
    with pytest.raises(MeasurementError):
        model_line.best_code({}, "slow")


# decks

def test_model_deck_sets_code_and_range():
    params = {"c": 11e-15, "ip20": 2e-8}
    text = model_line.model_deck("run", params, 1.2, 12, 1, "fast", probes=(18,))
    assert "vtrim4 trim4 0 0\n" in text and "vtrim3 trim3 0 1.2\n" in text and "vtrim2 trim2 0 1.2\n" in text
    assert "vtrim0 trim0 0 0\n" in text and "vtrimh trimh 0 1.2\n" in text and "vrange range 0 1.2\n" in text
    assert ".model line gyre_line c=1.1e-14 ip20=2e-08" in text
    assert 'wrdata run.txt v(in) v(out) "nline#n[18]"' in text
    assert "pulse" not in text


def test_trip_ramps_are_eight_pieces_each():
    points = model_line.ramps(100.0, 900.0, 400.0, 1.2).split()
    times = [float(value.rstrip("n")) for value in points[0::2]]
    assert len(times) == 2 + 8 + 1 + 8
    assert times == sorted(times)
    assert times[9] == pytest.approx(500.0)


# calibration

def test_calibration_moves_current_and_departure():
    chain = chain_figures(1.2, 4e6, RATIOS, 1.0, 0.05)
    params = model_line.fit_parameters(1.2, "slow", 12, 1, RATIOS, chain, (0.8, 0.4))
    model = {"t19": 1.1 * chain["t19"], "t10": 1.1 * 1.05 * chain["t10"]}
    result = model_line.calibrated(params, RATIOS, chain, model)
    assert result["ip20"] == pytest.approx(1.1 * params["ip20"])
    assert result["in20"] == pytest.approx(1.1 * params["in20"])
    assert result["r10"] == pytest.approx(1.05 * params["r10"])
    assert result["r19"] == pytest.approx(params["r19"])
    assert result["csel"] == params["csel"]


def test_calibration_without_model_figure_fails():
    chain = chain_figures(1.2, 4e6, RATIOS, 1.0, 0.05)
    params = model_line.fit_parameters(1.2, "slow", 12, 1, RATIOS, chain, (0.8, 0.4))
    with pytest.raises(MeasurementError, match="t10"):
        model_line.calibrated(params, RATIOS, chain, {"t19": chain["t19"]})
    with pytest.raises(MeasurementError, match="t19"):
        model_line.calibrated(params, RATIOS, chain, {"t19": -1.0, "t10": chain["t10"]})


# command line

def test_bench_outside_signoff_without_corner_fails(monkeypatch, tmp_path):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(variable, raising=False)
    assert model_line.main(["--range", "slow", "--folder", str(tmp_path)]) == 1


def test_bench_with_unknown_corner_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", str(tmp_path)))
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(variable, str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "sf")
    assert model_line.main(["--range", "slow", "--folder", str(tmp_path)]) == 1
