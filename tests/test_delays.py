from pathlib import Path

import numpy as np
import pytest

from ladder import (
    TAPS,
    MeasurementError,
    edge_delay,
    error_pct,
    nominal_ns,
    read_table,
    step_pct,
    worst,
)

CASES = Path(__file__).parent / "cases"


# nominal_ns

def test_nominal_end_taps():
    assert TAPS == 16
    assert nominal_ns(1, "slow") == pytest.approx(250.0, rel=1e-12)
    assert nominal_ns(16, "slow") == pytest.approx(3851.8, abs=0.05)
    assert nominal_ns(1, "fast") == pytest.approx(62.5, rel=1e-12)
    assert nominal_ns(16, "fast") == pytest.approx(3851.8 / 4, abs=0.02)


def test_nominal_ratio_per_tap():
    for tap in range(2, TAPS + 1):
        for range_name in ("slow", "fast"):
            ratio = nominal_ns(tap, range_name) / nominal_ns(tap - 1, range_name)
            assert ratio == pytest.approx(1.2, rel=1e-12)


def test_nominal_numpy_tap():
    assert nominal_ns(np.int64(3), "slow") == pytest.approx(360.0, rel=1e-12)


@pytest.mark.parametrize("tap, range_name", [
    (0, "slow"), (17, "slow"), (-1, "fast"), (1.0, "slow"), (True, "slow"), ("1", "slow"),
    (1, "medium"), (1, "Slow"), (1, ""),
])
def test_nominal_bad_input_fails(tap, range_name):
    with pytest.raises(MeasurementError):
        nominal_ns(tap, range_name)


# edge_delay

def pulse_pair():
    # input rises at 10 ns and falls at 60 ns, output lags 7 ns on rise and 3 ns on fall
    time = np.array([0, 9, 11, 16, 18, 59, 61, 62, 64, 100]) * 1e-9
    vin = np.array([0, 0, 1.2, 1.2, 1.2, 1.2, 0, 0, 0, 0])
    vout = np.array([0, 0, 0, 0, 1.2, 1.2, 1.2, 1.2, 0, 0])
    return time, vin, vout


def test_rise_and_fall_delays_not_swapped():
    time, vin, vout = pulse_pair()
    assert edge_delay(time, vin, vout, 1.2, "rise") == pytest.approx(7e-9, rel=1e-9)
    assert edge_delay(time, vin, vout, 1.2, "fall") == pytest.approx(3e-9, rel=1e-9)


def test_delay_at_half_supply():
    # slow output ramp, so a level other than vdd/2 moves the answer
    time = np.array([0, 1, 3, 4, 8, 20]) * 1e-9
    vin = np.array([0, 0, 1.2, 1.2, 1.2, 1.2])
    vout = np.array([0, 0, 0, 0, 1.2, 1.2])
    assert edge_delay(time, vin, vout, 1.2, "rise") == pytest.approx(4e-9, rel=1e-9)


def test_start_selects_later_edge():
    # input rises through 0.6 V at 1.5 ns and 10.5 ns, output at 3 ns and 13.5 ns
    time = np.array([0, 1, 2, 4, 5, 10, 11, 12, 15, 16, 30]) * 1e-9
    vin = np.array([0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0]) * 1.2
    vout = np.array([0, 0, 0, 1, 1, 0, 0, 0, 1, 1, 1]) * 1.2
    assert edge_delay(time, vin, vout, 1.2, "rise") == pytest.approx(1.5e-9, rel=1e-9)
    assert edge_delay(time, vin, vout, 1.2, "rise", start=5e-9) == pytest.approx(3e-9, rel=1e-9)


def test_start_on_the_crossing_counts():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    vin = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    vout = np.array([0.0, 0.0, 0.0, 1.0, 1.0])
    assert edge_delay(time, vin, vout, 1.0, "rise", start=1.5) == 1.0
    with pytest.raises(MeasurementError, match="input"):
        edge_delay(time, vin, vout, 1.0, "rise", start=1.5000001)


def test_ngspice_delay():
    table = read_table(CASES / "wrdata_ngspice.txt", ["v(in)", "v(out)"])
    for edge in ("rise", "fall"):
        delay = edge_delay(table["time"], table["v(in)"], table["v(out)"], 1.2, edge)
        assert delay == pytest.approx(1.5e-9, rel=1e-6)


def test_good_file_delays():
    table = read_table(CASES / "wrdata_good.txt", ["v(in)", "v(out)"])
    arguments = table["time"], table["v(in)"], table["v(out)"], 1.2
    assert edge_delay(*arguments, "rise") == pytest.approx(2e-9, rel=1e-9)
    assert edge_delay(*arguments, "fall") == pytest.approx(1e-9, rel=1e-9)


def test_missing_output_edge_fails():
    time, vin, vout = pulse_pair()
    with pytest.raises(MeasurementError, match="output"):
        edge_delay(time, vin, np.zeros_like(vout), 1.2, "rise")


def test_missing_input_edge_fails():
    time, vin, vout = pulse_pair()
    with pytest.raises(MeasurementError, match="input"):
        edge_delay(time, vin, vout, 1.2, "rise", start=20e-9)


def test_output_before_input_is_not_counted():
    time, vin, vout = pulse_pair()
    with pytest.raises(MeasurementError, match="output"):
        edge_delay(time, vout, vin, 1.2, "fall")


def test_wrong_edge_and_supply_fail():
    time, vin, vout = pulse_pair()
    with pytest.raises(MeasurementError, match="unknown edge"):
        edge_delay(time, vin, vout, 1.2, "both")
    with pytest.raises(MeasurementError, match="supply"):
        edge_delay(time, vin, vout, 0.0, "rise")


# error_pct

def test_error_sign_and_size():
    assert error_pct(105.0, 100.0) == pytest.approx(5.0, rel=1e-12)
    assert error_pct(95.0, 100.0) == pytest.approx(-5.0, rel=1e-12)
    assert error_pct(500.0, 250.0) == pytest.approx(100.0, rel=1e-12)
    assert error_pct(3851.76, 3851.76) == 0.0


@pytest.mark.parametrize("measured, nominal", [
    (1.0, 0.0), (1.0, -1.0), (1.0, float("nan")), (1.0, float("inf")),
    (float("nan"), 1.0), (float("inf"), 1.0),
])
def test_error_bad_input_fails(measured, nominal):
    with pytest.raises(MeasurementError):
        error_pct(measured, nominal)


# worst

def test_worst_keeps_sign_both_orders():
    assert worst({"a": -6.0, "b": 4.0}) == ("a", -6.0)
    assert worst({"a": 4.0, "b": -6.0}) == ("b", -6.0)
    assert worst({"a": 6.0, "b": -4.0}) == ("a", 6.0)
    assert worst({"a": -4.0, "b": 6.0}) == ("b", 6.0)


def test_worst_tuple_keys():
    errors = {(1, "rise"): 1.0, (16, "rise"): -2.5, (16, "fall"): 2.4, (8, "fall"): -0.1}
    assert worst(errors) == ((16, "rise"), -2.5)


def test_worst_empty_fails():
    with pytest.raises(MeasurementError, match="no errors"):
        worst({})


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_worst_nonfinite_fails(bad):
    with pytest.raises(MeasurementError):
        worst({"a": 1.0, "b": bad})
    with pytest.raises(MeasurementError):
        worst({"a": bad, "b": 1.0})


# step_pct

def test_nominal_steps_are_twenty_percent():
    steps = step_pct([nominal_ns(tap, "slow") for tap in range(1, TAPS + 1)])
    assert len(steps) == TAPS - 1
    assert steps == pytest.approx([20.0] * 15, rel=1e-9)


def test_steps_follow_tap_order():
    delays = [100.0 * 1.2 ** k for k in range(TAPS)]
    delays[5] = delays[4] * 1.10
    delays[6] = delays[5] * 1.30
    steps = step_pct(delays)
    assert steps[4] == pytest.approx(10.0, rel=1e-9)
    assert steps[5] == pytest.approx(30.0, rel=1e-9)
    assert steps[6] == pytest.approx(100 * (delays[7] / delays[6] - 1), rel=1e-9)
    assert min(steps) == steps[4] and max(steps) == steps[5]


def test_falling_step_is_negative():
    delays = [100.0 * 1.2 ** k for k in range(TAPS)]
    delays[3] = delays[2] * 0.9
    assert step_pct(delays)[2] == pytest.approx(-10.0, rel=1e-9)


@pytest.mark.parametrize("delays", [
    [1.0] * 15,
    [1.0] * 17,
    [],
    [1.0] * 15 + [0.0],
    [-1.0] + [1.0] * 15,
    [1.0] * 7 + [float("nan")] + [1.0] * 8,
    [1.0] * 15 + [float("inf")],
])
def test_steps_bad_input_fails(delays):
    with pytest.raises(MeasurementError):
        step_pct(delays)
