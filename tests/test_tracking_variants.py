import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("tracking_variants", ROOT / "benches" / "tracking_variants.py")
variants = importlib.util.module_from_spec(spec)
spec.loader.exec_module(variants)
tracking = variants.tracking
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def netlists():
    return tracking.read_chain(tracking.CHAIN.read_text()), tracking.BIAS.read_text()


def test_as_built_changes_nothing(netlists):
    chain, bias = netlists
    changed, changed_bias = variants.apply({}, chain, bias)
    assert changed["instances"] == chain["instances"] and changed["body"] == chain["body"]
    assert changed_bias == bias


def test_narrow_finger(netlists):
    chain, bias = netlists
    changed, changed_bias = variants.apply({"finger": (0.15, 3.33), "c20_fingers": 4}, chain, bias)
    assert changed["body"].count("l=3.33u ng=n") == 4
    c20, c5 = changed["instances"]["c20"], changed["instances"]["c5"]
    assert (c20["nn"], c20["wn"]) == ("4", "0.60u")
    # c5 keeps its current ratio to c20, 47 and 49 fingers against 3
    assert (c5["nn"], c5["np"]) == ("63", "65")
    assert changed_bias.count("w=6.30u l=3.33u ng=42") == 32
    assert changed_bias.count("w=3.15u l=3.33u ng=21") == 16
    assert changed_bias.count("w=5.25u l=3.33u ng=35") == 16
    # the cascode of the copy is no diode row
    assert "xpcc VCTRLN vcasp pcd VDD sg13_lv_pmos w=0.5u l=1u" in changed_bias
    # the chain read from cells/ is left as it was
    assert chain["instances"]["c20"]["nn"] == "3"


def test_inner_length_from_c10(netlists):
    chain, bias = netlists
    changed, _ = variants.apply({"inner_length": ("c10", 0.3)}, chain, bias)
    assert changed["body"].count("l=li") == 8
    assert changed["instances"]["c6"]["li"] == "0.13u"
    assert changed["instances"]["c10"]["li"] == "0.3u"
    assert changed["instances"]["load"]["li"] == "0.3u"


def test_early_inner_and_caps(netlists):
    chain, bias = netlists
    changed, _ = variants.apply({"early_inner": 2, "drain_cap_ff": 4.0}, chain, bias)
    assert changed["instances"]["c5"]["wi"] == "2u" and changed["instances"]["c6"]["wi"] == "0.5u"
    # c20 is 1.5 um against c1's 19 um: 4 fF x (1 - 1.5 / 19)
    assert float(changed["instances"]["c20"]["_cap_ff"]) == pytest.approx(3.68, abs=0.01)
    assert changed["instances"]["c20"]["_subckt"] == "gyre_celld"
    assert "_subckt" not in changed["instances"]["c5"]
    assert tracking.parameters(changed["instances"]["c20"]).startswith("gyre_celld ")
    assert "_cap_ff" not in tracking.parameters(changed["instances"]["c20"])


def test_next_count():
    # delay in proportion to 1 / width: 20 % long wants 20 % more fingers
    assert variants.next_count([(50, 1.2)]) == 60
    assert variants.next_count([(50, 1.002)]) is None
    # a secant through two points of ratio = 60 / n lands on 60
    assert variants.next_count([(50, 1.2), (55, 60 / 55)]) == 60
    # no count is tried twice
    assert variants.next_count([(59, 1.008), (60, 0.991)]) is None


def test_estimates_known_answer(netlists):
    chain, bias = netlists
    built, _ = variants.apply({}, chain, bias)
    charges = {cell: 30.0 for cell in tracking.MEASURED}
    power, mismatch = variants.estimates({}, built, charges, charges)
    assert power == pytest.approx(246.0)
    assert mismatch == pytest.approx({"rise": 1.97, "fall": 2.76})

    narrow, _ = variants.apply({"finger": (0.15, 3.33), "c20_fingers": 4}, chain, bias)
    more = dict(charges, c5=40.0)
    power, mismatch = variants.estimates({"finger": (0.15, 3.33)}, narrow, more, charges)
    # 10 fC more a cycle in c5 alone, 1.2 V, 100 kHz
    assert power == pytest.approx(246.0 + 10e-15 * 1.2 * 1e5 * 1e9)
    # 2.0 um2 against 1.5 um2 per c20 starver
    assert mismatch["rise"] == pytest.approx(1.97 * (1.5 / 2.0) ** 0.5, rel=1e-3)


def test_bias_without_diodes(netlists):
    chain, _ = netlists
    with pytest.raises(variants.VariantError):
        variants.apply({"finger": (0.15, 3.33), "c20_fingers": 4}, chain, "* no diodes\n")


def test_sweep_table():
    table = variants.read_sweep(CASES / "threshold_sweep.txt", ["i(vdn013)", "i(vdn030)"])
    assert table["v-sweep"] == [0.0, 0.5, 1.0]
    assert table["i(vdn030)"][1] == -3e-7


@pytest.mark.parametrize("name", ["threshold_sweep_short.txt", "tracking_edges.txt", "no_such_file.txt"])
def test_sweep_table_refuses(name):
    with pytest.raises(variants.MeasurementError):
        variants.read_sweep(CASES / name, ["i(vdn013)", "i(vdn030)"])


def test_unknown_design_is_refused():
    with pytest.raises(SystemExit) as stop:
        variants.main(["no_such_design"])
    assert stop.value.code == 2


def test_leakage_deck_has_the_mux(tmp_path):
    chain = variants.tracking.read_chain(variants.tracking.CHAIN.read_text())
    text = variants.leakage_deck(chain, tmp_path / "leakage")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include ")]
    assert str(variants.ROOT / "cells" / "tap_mux.spice") in includes
    assert str(tmp_path / "cells.spice") in includes and str(tmp_path / "bias_dac.spice") in includes
    assert "\nxmux " in text
