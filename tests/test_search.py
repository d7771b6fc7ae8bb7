import numpy as np
import pytest

from ladder import MeasurementError, is_late, mean_search, sar_search, span_covers


def model_delay_ns(code):
    return 4000.0 * 52 / (40 + code)


def brute_force(late, bits=5):
    return max((code for code in range(2 ** bits) if late(code)), default=0)


# is_late

def test_late_is_strict():
    assert is_late(3852.1, 3852.0) is True
    assert is_late(3852.0, 3852.0) is False
    assert is_late(3851.9, 3852.0) is False


def test_late_returns_plain_bool():
    assert is_late(np.float64(2.0), np.float64(1.0)) is True


@pytest.mark.parametrize("delay, nominal", [(float("nan"), 1.0), (1.0, float("nan"))])
def test_late_nan_fails(delay, nominal):
    with pytest.raises(MeasurementError):
        is_late(delay, nominal)


# sar_search

def test_model_line_matches_brute_force():
    def late(code):
        return is_late(model_delay_ns(code), 3852.0)

    assert sar_search(late) == brute_force(late) == 13


@pytest.mark.parametrize("nominal", np.linspace(3900.0, 5300.0, 57))
def test_model_sweep_matches_brute_force(nominal):
    def late(code):
        return is_late(model_delay_ns(code), nominal)

    assert sar_search(late) == brute_force(late)


def test_every_trial_late():
    trials = []

    def late(code):
        trials.append(code)
        return True

    assert sar_search(late) == 31
    assert trials == [16, 24, 28, 30, 31]


def test_no_trial_late():
    trials = []

    def late(code):
        trials.append(code)
        return False

    assert sar_search(late) == 0
    assert trials == [16, 8, 4, 2, 1]


def test_fewer_bits():
    assert sar_search(lambda code: True, bits=3) == 7
    assert sar_search(lambda code: code <= 5, bits=3) == 5


def test_numpy_bool_accepted():
    assert sar_search(lambda code: np.bool_(code <= 9)) == 9


@pytest.mark.parametrize("answer", [1, 0, None, "yes", 1.0])
def test_non_bool_answer_fails(answer):
    with pytest.raises(MeasurementError, match="not a bool"):
        sar_search(lambda code: answer)


@pytest.mark.parametrize("bits", [0, -1, 2.0, True])
def test_bad_bits_fails(bits):
    with pytest.raises(MeasurementError):
        sar_search(lambda code: True, bits=bits)


# span_covers

def test_span_covers_a_corner_inside_it():
    assert span_covers({"rise": 1.21, "fall": 1.19}, {"rise": 0.81, "fall": 0.83}) is True


def test_span_misses_a_short_code_zero_either_edge():
    assert span_covers({"rise": 0.97, "fall": 1.05}, {"rise": 0.8, "fall": 0.8}) is False
    assert span_covers({"rise": 1.05, "fall": 0.97}, {"rise": 0.8, "fall": 0.8}) is False


def test_span_misses_a_long_code_31_either_edge():
    assert span_covers({"rise": 1.2, "fall": 1.2}, {"rise": 1.02, "fall": 0.9}) is False
    assert span_covers({"rise": 1.2, "fall": 1.2}, {"rise": 0.9, "fall": 1.02}) is False


def test_span_swapped_codes_fail_to_cover():
    assert span_covers({"rise": 0.8, "fall": 0.8}, {"rise": 1.2, "fall": 1.2}) is False


@pytest.mark.parametrize("slowest", [{"rise": 1.2}, {"rise": float("nan"), "fall": 1.2}, {"rise": -1.2, "fall": 1.2}])
def test_span_garbled_ratios_fail(slowest):
    with pytest.raises(MeasurementError):
        span_covers(slowest, {"rise": 0.8, "fall": 0.8})


# mean_search

def test_mean_of_skewed_edges():
    # rise needs code 17 and fall code 9 to reach nominal, so the mean is 13
    def late_rise(code):
        return is_late(model_delay_ns(code - 4), 3852.0)

    def late_fall(code):
        return is_late(model_delay_ns(code + 4), 3852.0)

    assert sar_search(late_rise) == 17
    assert sar_search(late_fall) == 9
    assert mean_search(late_rise, late_fall) == 13
    assert mean_search(late_fall, late_rise) == 13


def test_mean_rounds_down():
    assert mean_search(lambda code: code <= 6, lambda code: code <= 9) == 7
    assert mean_search(lambda code: code <= 9, lambda code: code <= 6) == 7


def test_mean_garbled_answer_fails():
    with pytest.raises(MeasurementError):
        mean_search(lambda code: True, lambda code: "late")
