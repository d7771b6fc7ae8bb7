import numpy as np
import pytest

from ladder.schedule import edges_pwl, level_text, ramp
from ladder.waveform import crossings


def points_of(text):
    words = text.split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    return np.array(times), np.array([float(word) for word in words[1::2]])


def test_ramp_has_eight_straight_pieces():
    corners = ramp(100.0, 0, 1)
    assert len(corners) == 8
    assert corners[0] == pytest.approx((100.25, 0.125))
    assert corners[-1] == pytest.approx((102.0, 1.0))
    times, levels = np.array(corners).T
    assert np.diff(times) == pytest.approx(np.full(7, 0.25))
    assert np.diff(levels) == pytest.approx(np.full(7, 0.125))


def test_falling_ramp_goes_down():
    levels = [level for _, level in ramp(10.0, 1, 0)]
    assert levels[0] == pytest.approx(0.875)
    assert levels[-1] == 0


def test_edges_cross_half_supply_mid_edge():
    time, value = points_of(edges_pwl([(100.0, 1), (5102.0, 0)], vdd="1.2"))
    assert crossings(time, value, 0.6, "rise") == pytest.approx([101.0])
    assert crossings(time, value, 0.6, "fall") == pytest.approx([5103.0])
    assert value.max() == pytest.approx(1.2)
    assert (np.diff(time) > 0).all()


def test_held_level_adds_no_edge():
    time, value = points_of(edges_pwl([(50.0, 1), (70.0, 1), (90.0, 0)], vdd="1.0"))
    assert len(crossings(time, value, 0.5, "rise")) == 1
    assert crossings(time, value, 0.5, "fall") == pytest.approx([91.0])


def test_supply_parameter_is_scaled_in_braces():
    assert level_text(0.375) == "{vdd*0.375}"
    assert level_text(1) == "{vdd}"
    assert level_text(0) == "0"
    assert edges_pwl([(5.0, 1)]).split()[7] == "{vdd*0.25}"


def test_garbled_supply_fails():
    with pytest.raises(ValueError):
        level_text(0.5, "vdd")
