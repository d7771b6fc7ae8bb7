import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bias_loop  # noqa: E402
from ladder.line import SimulationError  # noqa: E402
from ladder.waveform import MeasurementError  # noqa: E402


def two_pole(gain, first, second):
    frequency = list(np.logspace(0, 6, 241))
    loop = [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequency]
    # the cut returns -T times the injected signal
    return frequency, [-value for value in loop], [1.0 + 0j] * len(frequency)


def analytic(gain, first, second):
    unity = next(f for f in np.logspace(0, 6, 200001)
                 if abs(gain / ((1 + 1j * f / first) * (1 + 1j * f / second))) <= 1)
    phase = -math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return unity, 180 + phase


@pytest.mark.parametrize("second", [20e3, 2e3, 200e3])
def test_two_pole_loop(second):
    frequency, returned, injected = two_pole(178.0, 30.0, second)
    unity, margin, gain = bias_loop.margins(frequency, returned, injected)
    expected_unity, expected_margin = analytic(178.0, 30.0, second)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=1.0)
    assert gain == pytest.approx(20 * math.log10(178.0), abs=0.05)


def test_margins_order_of_poles():
    low = bias_loop.margins(*two_pole(178.0, 30.0, 2e3))[1]
    high = bias_loop.margins(*two_pole(178.0, 30.0, 200e3))[1]
    assert high > 80 > 45 > low


def test_return_with_the_injection_sign_fails():
    frequency, returned, injected = two_pole(178.0, 30.0, 20e3)
    with pytest.raises(MeasurementError, match="not negative"):
        bias_loop.margins(frequency, [-value for value in returned], injected)


def test_loop_without_crossing_fails():
    frequency, returned, injected = two_pole(178.0, 30.0, 20e3)
    with pytest.raises(MeasurementError, match="never falls"):
        bias_loop.margins(frequency[:20], returned[:20], injected[:20])
    with pytest.raises(MeasurementError, match="not above one"):
        bias_loop.margins(frequency, [value / 1000 for value in returned], injected)


def test_short_sweep_fails():
    with pytest.raises(MeasurementError):
        bias_loop.margins([1.0], [-2 + 0j], [1 + 0j])


def test_cut_of_the_follower():
    text = bias_loop.open_loop(bias_loop.SOURCE.read_text())
    assert "xfol VDD gate_cut ref VSS" in text
    assert "lcut IREF gate_cut 1e12" in text
    assert text.index("vinject") < text.index(".ends")


def test_missing_follower_fails():
    with pytest.raises(SimulationError):
        bias_loop.open_loop(".subckt bias_dac IREF\nxother VDD IREF ref VSS sg13_lv_nmos\n.ends\n")


def test_sweep_reader(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency a b\n 1.0 2.0 3.0\n 10.0 4.0 5.0\n")
    assert bias_loop.read_sweep(path, ["a"])["a"] == [2.0, 4.0]
    path.write_text(" frequency a b\n 1.0 2.0\n")
    with pytest.raises(MeasurementError, match="fields"):
        bias_loop.read_sweep(path, ["a"])
    path.write_text(" time a b\n 1.0 2.0 3.0\n")
    with pytest.raises(MeasurementError, match="frequency"):
        bias_loop.read_sweep(path, ["a"])
    path.write_text(" frequency a b\n 1.0 x 3.0\n")
    with pytest.raises(MeasurementError, match="not a number"):
        bias_loop.read_sweep(path, ["a"])


NETLIST = """.subckt chain IN N1 VDD VSS
xfol VDD IREF ref VSS sg13_lv_nmos w=0.15u l=0.13u
.ends chain
.subckt bias_dac IREF VCTRLP VCTRLN VDD VSS
xfol VDD IREF ref VSS sg13_lv_nmos w=0.15u l=0.13u
.ends bias_dac
.subckt tap_mux N1 MUXOUT VDD VSS
.ends tap_mux
"""


def test_cut_of_the_signoff_netlist():
    text = bias_loop.cut_netlist(NETLIST)
    chain, rest = text.split(".ends chain", 1)
    assert "xfol VDD IREF ref VSS" in chain
    dac = rest.split(".ends bias_dac")[0]
    assert "xfol VDD gate_cut ref VSS" in dac
    assert dac.index("vinject") > dac.index("xfol")
    assert text.count(".ends") == 3
    assert ".subckt tap_mux" in text.split(".ends bias_dac")[1]


@pytest.mark.parametrize("netlist", [NETLIST.replace("bias_dac", "bias_other"),
                                     NETLIST + NETLIST.split(".subckt tap_mux")[0].split(".ends chain\n")[1]])
def test_netlist_without_one_bias_dac_fails(netlist):
    with pytest.raises(SimulationError, match="bias_dac"):
        bias_loop.cut_netlist(netlist)


@pytest.mark.parametrize("slow, fast", [(59.0, 76.0), (76.0, 59.0)])
def test_bench_prints_the_worse_range(monkeypatch, tmp_path, capsys, slow, fast):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = {"slow": (5.7e3, slow, 45.0), "fast": (5.3e3, fast, 44.0)}
    monkeypatch.setattr(bias_loop, "run", lambda folder, corner, range_name, netlist: figures[range_name])
    assert bias_loop.bench() == 0
    out = capsys.readouterr().out
    assert "phase_margin_deg = 59.00" in out
    assert f"slow_margin_deg = {slow:.2f}" in out


def test_bench_with_a_failed_range_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(folder, corner, range_name, netlist):
        if range_name == "fast":
            raise MeasurementError("the loop gain never falls through one")
        return 5.7e3, 59.0, 45.0
    monkeypatch.setattr(bias_loop, "run", run)
    assert bias_loop.bench() == 1
    assert "phase_margin_deg" not in capsys.readouterr().out


def test_bench_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bias_loop.bench() == 1
