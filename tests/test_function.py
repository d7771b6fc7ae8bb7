import numpy as np
import pytest

from ladder.delays import nominal_ns
from ladder.function import function_figures
from ladder.schedule import function_schedule, stimulus
from ladder.waveform import MeasurementError

VDD = 1.2


def wave(edges, stop):
    # edges: (time_s, level) steps, each a 1 ns ramp
    points = [(0.0, 0.0)]
    for time, level in sorted(edges):
        points.append((time - 0.5e-9, points[-1][1]))
        points.append((time + 0.5e-9, level))
    points.append((stop, points[-1][1]))
    return points


def table(rise_factor, fall_factor, extra_out=(), drop=None):
    rows = function_schedule("slow")
    inp, out = [], []
    for row in rows:
        nominal = nominal_ns(row["tap"], "slow") * 1e-9
        inp += [(row["rise_ns"] * 1e-9, VDD), (row["fall_ns"] * 1e-9, 0.0)]
        if drop != (row["tap"], "rise"):
            out.append((row["rise_ns"] * 1e-9 + nominal * rise_factor, VDD))
        if drop != (row["tap"], "fall"):
            out.append((row["fall_ns"] * 1e-9 + nominal * fall_factor, 0.0))
    out += list(extra_out)
    stop = rows[-1]["end_ns"] * 1e-9 + 1e-6
    a, b = wave(inp, stop), wave(out, stop)
    time = np.unique(np.array([p[0] for p in a + b]))
    return rows, {
        "time": time,
        "v(in)": np.interp(time, [p[0] for p in a], [p[1] for p in a]),
        "v(out)": np.interp(time, [p[0] for p in b], [p[1] for p in b]),
    }


def test_known_delays():
    rows, data = table(1.02, 0.97)
    figures = function_figures(data, rows, VDD)
    assert figures["edges"] == 32
    assert figures["err_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["worst"][1] == "fall"
    assert figures["signed_pct"] < 0


def test_worst_in_both_orders():
    rows, data = table(0.97, 1.02)
    figures = function_figures(data, rows, VDD)
    assert figures["worst"][1] == "rise"
    assert figures["err_pct"] == pytest.approx(3.0, abs=0.05)

    rows, data = table(1.05, 0.99)
    figures = function_figures(data, rows, VDD)
    assert figures["worst"][1] == "rise"
    assert figures["signed_pct"] == pytest.approx(5.0, abs=0.05)


def test_double_delay_is_seen():
    # a delay twice as long arrives after IN has fallen, so the rise window has no OUT edge
    rows, data = table(2.0, 1.0)
    with pytest.raises(MeasurementError):
        function_figures(data, rows, VDD)


def test_glitch_makes_an_edge_unclean():
    rows = function_schedule("slow")
    # OUT is already low here, so the pulse is a stray edge pair in tap 5's fall window
    glitch_at = rows[4]["fall_ns"] * 1e-9 + 1.2 * nominal_ns(5, "slow") * 1e-9
    rows, data = table(1.0, 1.0, extra_out=[(glitch_at, VDD), (glitch_at + 5e-9, 0.0)])
    figures = function_figures(data, rows, VDD)
    assert figures["edges"] == 31
    assert figures["err_pct"] < 0.1


def test_missing_edge_fails():
    rows, data = table(1.0, 1.0, drop=(7, "fall"))
    with pytest.raises(MeasurementError):
        function_figures(data, rows, VDD)


def test_stimulus_selects_each_tap():
    rows = function_schedule("slow")
    lines = stimulus(rows)
    assert [line.split()[0] for line in lines] == ["vin", "vsel3", "vsel2", "vsel1", "vsel0"]
    assert lines[1].count("{vdd}") == 1
    assert rows[0]["tap"] == 1 and rows[-1]["tap"] == 16
    for row in rows:
        assert row["select_ns"] < row["rise_ns"] < row["fall_ns"] < row["end_ns"]
        nominal = nominal_ns(row["tap"], "slow")
        assert row["fall_ns"] - row["rise_ns"] > 1.2 * nominal
