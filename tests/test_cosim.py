import pytest

from ladder.cosim import WRAPPER_OUTPUTS, code_of, cosim_failure, logic_lines, measures
from ladder.line import failure_of
from ladder.waveform import MeasurementError

LOG = """
  Measurements for Transient Analysis

trim0_end           =  1.200000e+00
trim1_end           =  0.000000e+00
done_end            =  1.19e+00
"""


# measurements

def test_known_measures():
    assert measures(LOG, ["trim0_end", "trim1_end", "done_end"]) == {"trim0_end": 1.2, "trim1_end": 0.0,
                                                                     "done_end": 1.19}


def test_measures_printed_twice_alike():
    assert measures(LOG + LOG, ["trim0_end"]) == {"trim0_end": 1.2}


def test_measures_printed_twice_unlike_fails():
    with pytest.raises(MeasurementError, match="different"):
        measures(LOG + "trim0_end = 0.0\n", ["trim0_end"])


@pytest.mark.parametrize("log", ["", "trim0_end = failed\n", "trim0_end = nan\n", "xtrim0_end = 1\n"])
def test_missing_or_garbled_measure_fails(log):
    with pytest.raises(MeasurementError):
        measures(log, ["trim0_end"])


# trim code from levels

def test_code_bit_order():
    levels = {"trim0": 1.2, "trim1": 0.0, "trim2": 1.2, "trim3": 1.2, "trim4": 0.0}
    assert code_of(levels, 1.2) == 13
    levels = {"trim0": 0.0, "trim1": 1.2, "trim2": 1.2, "trim3": 0.0, "trim4": 1.2}
    assert code_of(levels, 1.2) == 22


def test_level_between_rails_fails():
    with pytest.raises(MeasurementError, match="trim2"):
        code_of({"trim0": 1.2, "trim1": 0.0, "trim2": 0.6, "trim3": 1.2, "trim4": 0.0}, 1.2)


def test_missing_level_fails():
    with pytest.raises(KeyError):
        code_of({"trim0": 1.2}, 1.2)


# log check

def test_small_reversal_passes_and_large_fails():
    small = "Error: time reversal (0.00261507465->0.002615073838) in Icarus Shim VPI!\n"
    large = "Error: time reversal (0.004595->0.004585) in Icarus Shim VPI!\n"
    assert cosim_failure("ok\n" + small, failure_of) is None
    assert "time reversal" in cosim_failure(small + large, failure_of)


def test_other_errors_still_fail():
    small = "Error: time reversal (0.0043489->0.004348899682) in Icarus Shim VPI!\n"
    assert cosim_failure(small + "Error: no such vector as v(range).\n", failure_of) == "error"
    assert cosim_failure("doAnalyses: TRAN:  Timestep too small\n", failure_of) == "timestep too small"


# instance lines

def test_instance_lists_top_bit_first():
    lines = logic_lines("/x/image", ["a", "b"], ["p", None, "q"], 1.2)
    assert lines[0] == "alogic_in [a b] [a_d b_d] to_logic"
    assert lines[2] == "alogic [b_d a_d] [q_d open1_d p_d] logic_model"
    assert lines[4] == "alogic_out [p_d q_d] [p q] to_line"
    assert "in_low=0.6 in_high=0.6" in lines[1]
    assert "out_high=1.2" in lines[5]


def test_wrapper_has_fifteen_outputs():
    assert len(WRAPPER_OUTPUTS) == 15 and WRAPPER_OUTPUTS[0] == "in_line" and WRAPPER_OUTPUTS[-1] == "done"


def test_instance_without_ports_fails():
    from ladder.cosim import CosimError
    with pytest.raises(CosimError):
        logic_lines("/x/image", [], ["p"], 1.2)


def test_wrapper_waits_are_trim_sar_defaults():
    import re
    from ladder.cosim import TRIM_SAR, WRAPPER
    pattern = r"parameter\s+int\s+{}\s*=\s*(\d+)"
    for name in ("FIRST_WAIT", "STEP_WAIT", "SETTLE"):
        own = re.findall(pattern.format(name), TRIM_SAR.read_text())
        wrapper = re.findall(pattern.format(name), WRAPPER.read_text())
        assert len(own) == 1 and own == wrapper, name
