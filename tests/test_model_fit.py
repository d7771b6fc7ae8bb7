import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_fit  # noqa: E402
from ladder.waveform import MeasurementError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_fit.txt"


def test_case_loads_every_corner_and_range():
    fits = model_fit.load_record(CASE)
    assert sorted(fits) == sorted((corner, name) for corner in ("tt", "ss", "ff") for name in ("slow", "fast"))
    assert fits["ss", "fast"]["ip20"] == pytest.approx(2.6e-8)
    assert fits["ff", "slow"]["r20"] == pytest.approx(1.0)


def test_both_ranges_takes_the_fast_fit_apart():
    fits = model_fit.load_record(CASE)
    params = model_fit.both_ranges(fits["tt", "slow"], fits["tt", "fast"])
    assert params["ip20"] == pytest.approx(2.4e-8)
    assert params["gain_fast"] == pytest.approx(4 * 2.6 / 2.4)
    assert params["r1"] == pytest.approx(20.0) and params["r1_fast"] == pytest.approx(21.0)
    assert params["csel_fast"] == pytest.approx(1.9e-14)
    assert "c_fast" not in params and "ip20_fast" not in params


def test_swapped_ranges_give_the_inverse_gain():
    fits = model_fit.load_record(CASE)
    params = model_fit.both_ranges(fits["tt", "fast"], fits["tt", "slow"])
    assert params["gain_fast"] == pytest.approx(4 * 2.4 / 2.6)


def test_record_round_trip(tmp_path):
    fits = model_fit.load_record(CASE)
    model_fit.write_record(fits, tmp_path / "fit.txt")
    assert model_fit.load_record(tmp_path / "fit.txt") == fits


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("ss fast vw ")], "ss fast lacks vw"),
    (lambda lines: lines + ["tt slow vw 0.05"], "given twice"),
    (lambda lines: [line.replace("ff slow vlow 0.45", "ff slow vlow x") for line in lines], "not a number"),
    (lambda lines: [line.replace("tt slow c ", "nokit slow c ") for line in lines], "not 'corner range"),
    (lambda lines: lines[:1] + lines[2:], "no header"),
    (lambda lines: [line for line in lines if not line.startswith("tt ")], "tt slow lacks"),
])
def test_garbled_record_fails(tmp_path, edit, message):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "fit.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasurementError, match=message):
        model_fit.load_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        model_fit.load_record(tmp_path / "none.txt")


def test_params_file(tmp_path):
    (tmp_path / "p.txt").write_text("c = 1.1e-14\nip20 = 2.4e-08\n")
    assert model_fit.read_params(tmp_path / "p.txt") == {"c": 1.1e-14, "ip20": 2.4e-8}
    (tmp_path / "q.txt").write_text("c = 1.1e-14\nip20 2.4e-08\n")
    with pytest.raises(MeasurementError, match="line 2"):
        model_fit.read_params(tmp_path / "q.txt")
