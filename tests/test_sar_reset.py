import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("sar_reset", ROOT / "benches" / "sar_reset.py")
sar_reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sar_reset)
SarError = sar_reset.SarError
parse_count = sar_reset.parse_count


def mutated_design(tmp_path, old, new):
    text = (ROOT / "logic" / "trim_sar.sv").read_text()
    assert text.count(old) == 1
    copy = tmp_path / "trim_sar.sv"
    copy.write_text(text.replace(old, new))
    return (copy, ROOT / "logic" / "line_standin.sv")


# line parser

def test_known_counts():
    text = "trim unknown\nchecked_clocks = 3000\nunknown_outputs = 2\ntb_reset.sv:88: $finish called at 1 (1ps)\n"
    assert parse_count(text, "unknown_outputs") == 2
    assert parse_count(text, "checked_clocks") == 3000
    assert parse_count("FAIL at 1.0 us: x\n  failures = 17  \n", "failures") == 17


@pytest.mark.parametrize("text", [
    "unknown_outputs = x\n",
    "unknown_outputs = -1\n",
    "unknown_outputs = 1.5\n",
    "unknown_outputs =\n",
    "unknown_outputs = 3 outputs\n",
])
def test_garbled_count_fails(text):
    with pytest.raises(SarError):
        parse_count(text, "unknown_outputs")


@pytest.mark.parametrize("text", ["", "failures = 0\n", "unknown_outputs_total = 0\n", "# unknown_outputs = 0\n"])
def test_missing_count_fails(text):
    with pytest.raises(SarError):
        parse_count(text, "unknown_outputs")


def test_repeated_count_fails():
    with pytest.raises(SarError):
        parse_count("failures = 0\nfailures = 3\n", "failures")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(SarError, match="not installed"):
        sar_reset.run_tool(["iverilog-not-here", "-V"], tmp_path, tmp_path / "log")


def test_tool_error_fails(tmp_path):
    broken = tmp_path / "broken" / "trim_sar.sv"
    broken.parent.mkdir()
    broken.write_text("module trim_sar(; endmodule\n")
    with pytest.raises(SarError, match="iverilog exited"):
        sar_reset.run_figure("tb_reset", tmp_path, (broken, ROOT / "logic" / "line_standin.sv"))


# testbenches on the design

def test_reset_leaves_no_unknown_output(tmp_path):
    assert sar_reset.run_figure("tb_reset", tmp_path) == 0


def test_search_bench_passes(tmp_path):
    assert sar_reset.run_figure("tb_trim_sar", tmp_path) == 0


def test_main_prints_both_figures(tmp_path, capsys):
    assert sar_reset.main(["--bench", "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["unknown_outputs = 0", "failures = 0"]


# testbenches on broken copies

def test_reset_test_sees_unreset_trim(tmp_path):
    design = mutated_design(tmp_path, "            trim <= 5'b10000;\n            trimh", "            trimh")
    assert sar_reset.run_figure("tb_reset", tmp_path, design) >= 1


def test_bench_sees_swapped_decision(tmp_path):
    design = mutated_design(tmp_path, "if (early) code <= code & ~mask;", "if (!early) code <= code & ~mask;")
    assert sar_reset.run_figure("tb_trim_sar", tmp_path, design) > 0


def test_bench_sees_falling_trials_at_the_rising_polarity(tmp_path):
    design = mutated_design(tmp_path, "wire early = fall_pass ? !tap_now : tap_now;", "wire early = tap_now;")
    assert sar_reset.run_figure("tb_trim_sar", tmp_path, design) > 0


def test_bench_sees_the_rising_code_stored(tmp_path):
    design = mutated_design(tmp_path, "slow_code <= mean_code;", "slow_code <= rise_code;")
    assert sar_reset.run_figure("tb_trim_sar", tmp_path, design) > 0


def test_bench_sees_missing_settle(tmp_path):
    design = mutated_design(tmp_path, "end else if (timer > 1) timer <= timer - 1'b1;\n                    else if (!in_now",
                            "end else if (!in_now")
    assert sar_reset.run_figure("tb_trim_sar", tmp_path, design) > 0
