import numpy as np
import pytest

from ladder import line
from ladder.delays import nominal_ns
from ladder.waveform import MeasurementError


def nominal_delays(range_name, scale=1.0):
    return {tap: {"rise": nominal_ns(tap, range_name) * scale, "fall": nominal_ns(tap, range_name) * scale}
            for tap in range(1, 17)}


def test_errors_at_nominal_are_zero():
    errors = line.errors_of(nominal_delays("slow"), "slow")
    assert len(errors) == 32
    assert all(abs(value) < 1e-9 for value in errors.values())


def test_errors_keep_sign_and_edge():
    delays = nominal_delays("fast")
    delays[3]["fall"] *= 1.04
    delays[9]["rise"] *= 0.97
    errors = line.errors_of(delays, "fast")
    assert errors[3, "fall"] == pytest.approx(4.0)
    assert errors[3, "rise"] == pytest.approx(0.0, abs=1e-9)
    assert errors[9, "rise"] == pytest.approx(-3.0)


def test_errors_of_wrong_range_fail():
    with pytest.raises(MeasurementError):
        line.errors_of(nominal_delays("slow"), "medium")


def test_steps_of_nominal_line():
    assert line.steps_of(nominal_delays("slow")) == pytest.approx((20.0, 20.0))


def test_steps_of_picks_both_edges():
    delays = nominal_delays("slow")
    delays[16]["rise"] *= 1.1
    delays[1]["fall"] *= 1.1
    low, high = line.steps_of(delays)
    assert high == pytest.approx(100 * (1.2 * 1.1 - 1))
    assert low == pytest.approx(100 * (1.2 / 1.1 - 1))

    swapped = nominal_delays("slow")
    swapped[16]["fall"] *= 1.1
    swapped[1]["rise"] *= 1.1
    assert line.steps_of(swapped) == pytest.approx((low, high))


def test_table_lines_print_every_tap():
    delays = nominal_delays("slow")
    delays[16]["rise"] *= 1.05
    lines = line.table_lines(delays, "slow", 12, 1)
    assert lines[0] == "code 12 trimh 1, slow range"
    assert len(lines) == 18
    assert lines[-1].split()[0] == "16"
    assert "+5.00" in lines[-1]
    assert "-" not in lines[-1].split()[5]


def test_table_lines_missing_tap_fails():
    delays = nominal_delays("slow")
    del delays[7]
    with pytest.raises(KeyError):
        line.table_lines(delays, "slow", 12, 1)


def test_unknown_corner_fails():
    with pytest.raises(line.SimulationError):
        line.kit_header("xx")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(line.SimulationError):
        line.kit_header("tt")


def test_signoff_header_needs_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(line.SimulationError):
        line.signoff_header()


@pytest.mark.parametrize("argv", [
    ["sim", "--corner", "xx"],
    ["sim", "--trim", "32"],
    ["sim", "--trim", "-1"],
    ["sim", "--trim", "twelve"],
    ["trim", "--range", "medium"],
])
def test_bad_arguments_exit_nonzero(argv, tmp_path):
    assert line.main(argv + ["--folder", str(tmp_path / "run")]) == 1


def test_deck_saves_and_writes_probes(tmp_path):
    bench = line.Line(["* header"], 1.2, tmp_path, "slow")
    text = bench.deck("probe", 4, 12, 1, 1200.0, 655.0, probes=("xdut.n7", "xdut.n8"))
    save = next(row for row in text.splitlines() if row.startswith("save "))
    wrdata = next(row for row in text.splitlines() if row.startswith("wrdata "))
    assert save == "save v(in) v(out) v(xdut.n7) v(xdut.n8)"
    assert wrdata == "wrdata probe.txt v(in) v(out) v(xdut.n7) v(xdut.n8)"
    assert "vsel1 sel1_src 0 {vdd}" in text and "vsel0 sel0_src 0 {vdd}" in text
    assert "vsel2 sel2_src 0 0" in text


def test_deck_without_probes_saves_in_and_out(tmp_path):
    bench = line.Line(["* header"], 1.2, tmp_path, "fast")
    text = bench.deck("plain", 16, 31, 0, 1000.0)
    assert "save v(in) v(out)\n" in text
    assert "pwl(0.000n 0 50.000n 0 50.250n {vdd*0.125}" in text


def test_clean_log_has_no_failure():
    text = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 120\n"
    assert line.failure_of(text) is None


@pytest.mark.parametrize("text, reason", [
    ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n",
     "transient op started"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.09e-06\n", "timestep too small"),
    ("doAnalyses: TRAN:  Timestep too small; time = 6.6e-07\ntran simulation(s) aborted\n"
     "Error: incomplete or empty netlist\n", "timestep too small"),
    ("Error: unknown subckt: xbin in in_src vbench 0 sg13g2_buf_1\n", "error"),
])
def test_failed_runs_are_caught(text, reason):
    assert line.failure_of(text) == reason


def edge_table(rise_ns, fall_ns, tap, range_name="slow", vdd=1.2):
    # IN and OUT as 1 ns ramps, OUT following IN by the given delays
    nominal = nominal_ns(tap, range_name)
    launch, drop = line.LAUNCH_NS, line.LAUNCH_NS + line.HIGH_SPAN * nominal
    stop = drop + line.FALL_LIMIT * nominal
    time = np.linspace(0.0, stop, 200001)

    def pulse(up, down):
        return vdd * (np.clip(time - up, 0, 1) - np.clip(time - down, 0, 1))

    return {"time": time * 1e-9, "v(in)": pulse(launch, drop), "v(out)": pulse(launch + rise_ns, drop + fall_ns)}


def test_tap_delays_known_answer(monkeypatch, tmp_path):
    bench = line.Line(["* header"], 1.2, tmp_path, "slow")
    decks = []
    def simulate(name, text, probes=()):
        decks.append(text)
        return edge_table(310.0, 290.0, 2)

    monkeypatch.setattr(bench, "simulate", simulate)
    delays = bench.tap_delays(2, 19, 1)
    assert delays["rise"] == pytest.approx(310.0, abs=0.05)
    assert delays["fall"] == pytest.approx(290.0, abs=0.05)
    assert "stop when time > " in decks[0] and "when v(out) < 0.1200" in decks[0]


def test_tap_delays_rise_after_the_fall_fails(monkeypatch, tmp_path):
    bench = line.Line(["* header"], 1.2, tmp_path, "slow")
    late = (line.HIGH_SPAN + 0.5) * nominal_ns(2, "slow")
    monkeypatch.setattr(bench, "simulate", lambda name, text, probes=(): edge_table(late, late, 2))
    with pytest.raises(MeasurementError):
        bench.tap_delays(2, 19, 1)


def test_tap_delays_without_a_falling_output_fail(monkeypatch, tmp_path):
    bench = line.Line(["* header"], 1.2, tmp_path, "fast")
    table = edge_table(60.0, 70.0, 1, "fast")
    table["v(out)"] = np.where(table["time"] > 100e-9, 1.2, 0.0)
    monkeypatch.setattr(bench, "simulate", lambda name, text, probes=(): table)
    with pytest.raises(MeasurementError):
        bench.tap_delays(1, 15, 1)


def test_search_run_stops_at_the_output_edge(tmp_path):
    bench = line.Line(["* header"], 1.32, tmp_path, "fast")
    text = bench.deck("search", 16, 16, 0, 1000.0, until="stop when v(out) > 1.1880")
    rows = text.splitlines()
    assert rows.index("stop when v(out) > 1.1880") == rows.index(next(r for r in rows if r.startswith("tran "))) - 1


def test_typical_codes(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "typical_code.inc").write_text(".param code_slow=7\n.param code_fast=23\n")
    monkeypatch.setattr(line, "ROOT", tmp_path)
    assert line.typical_code("slow") == 7
    assert line.typical_code("fast") == 23


def test_typical_code_missing_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "typical_code.inc").write_text(".param code_slow=19\n")
    monkeypatch.setattr(line, "ROOT", tmp_path)
    with pytest.raises(line.SimulationError):
        line.typical_code("fast")


def test_own_runs_use_the_signoff_options():
    text = (line.ROOT / "signoff" / "gyre_ladder.toml").read_text()
    assert f'options = "{line.OPTIONS}"' in text
