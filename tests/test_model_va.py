import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("model_line", ROOT / "benches" / "model_line.py")
model_line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_line)

VDD = 1.2
CAP = 11e-15
CURRENT = 20e-9
WIDTH = 0.005
STEP = 0.05


def line_params(**changes):
    params = {"c": CAP, "csel": 0.0, "ip20": CURRENT, "in20": CURRENT, "vth": VDD / 2, "vw": WIDTH,
              "vhigh": VDD / 2 + STEP, "vlow": VDD / 2 - STEP, **{f"r{cell}": 4.0 for cell in range(1, 21)}}
    params.update(changes)
    return params


def expected_ns(code, trimh, gain, load=0.0):
    # 40 half swings at the node current, the soft switching of 39 slow inputs, and the trip point past vdd/2
    current = 4.0 * CURRENT * (40 + code + 0.5 * trimh) / 52 * gain
    per_volt = CAP / current
    return 1e9 * per_volt * (40 * VDD / 2 + load / CAP * (VDD / 2 + STEP) + 39 * math.log(2) * WIDTH + STEP)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    # openvaf missing fails here, so the model is never left unchecked
    return model_line.compile_model(tmp_path_factory.mktemp("osdi"))


def test_model_delay_both_edges(osdi, tmp_path):
    delays = model_line.run_model(tmp_path, osdi, line_params(), VDD, 12, 1, "slow")
    assert delays["rise"] == pytest.approx(expected_ns(12, 1, 1.0), rel=0.015)
    assert delays["fall"] == pytest.approx(expected_ns(12, 1, 1.0), rel=0.015)


def test_fast_range_is_four_times_the_current(osdi, tmp_path):
    delays = model_line.run_model(tmp_path, osdi, line_params(), VDD, 12, 1, "fast")
    assert delays["rise"] == pytest.approx(expected_ns(12, 1, 4.0), rel=0.015)


def test_code_and_trimh_set_the_current(osdi, tmp_path):
    low = model_line.run_model(tmp_path, osdi, line_params(), VDD, 0, 0, "slow", falling=False)["rise"]
    high = model_line.run_model(tmp_path, osdi, line_params(), VDD, 20, 1, "slow", falling=False)["rise"]
    assert low == pytest.approx(expected_ns(0, 0, 1.0), rel=0.015)
    assert high == pytest.approx(expected_ns(20, 1, 1.0), rel=0.015)


def test_selected_path_loads_the_last_node(osdi, tmp_path):
    delays = model_line.run_model(tmp_path, osdi, line_params(csel=CAP), VDD, 12, 1, "slow")
    assert delays["fall"] == pytest.approx(expected_ns(12, 1, 1.0, load=CAP), rel=0.015)


def test_internal_nodes_are_written(osdi, tmp_path):
    delays = model_line.run_model(tmp_path, osdi, line_params(), VDD, 12, 1, "slow", probes=(10,))
    assert delays[10, "rise"] == pytest.approx(delays["rise"] / 2, rel=0.03)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model_line.SimulationError):
        model_line.run_model(tmp_path, tmp_path / "none.osdi", line_params(), VDD, 12, 1, "slow")
