import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sar_bench  # noqa: E402
from ladder.delays import nominal_ns  # noqa: E402
from ladder.waveform import MeasurementError  # noqa: E402


def test_failures_line():
    log = "search from range 0: range 0 code 12\nFAIL at 1.0 us: x\nfailures = 3\n"
    assert sar_bench.failures_of(log) == 3


@pytest.mark.parametrize("log", ["", "failures = 0\nfailures = 0\n", "failures = x\n", "failures = -1\n",
                                 "  failures = 2\n"])
def test_missing_or_garbled_failures_fail(log):
    with pytest.raises(MeasurementError):
        sar_bench.failures_of(log)


def delays_at(errors, range_name):
    nominal = nominal_ns(16, range_name)
    return {code: {"rise": nominal * (1 + rise / 100), "fall": nominal * (1 + fall / 100)}
            for code, (rise, fall) in errors.items()}


def test_tolerance_takes_the_worst_edge_next_to_the_best_code():
    delays = delays_at({11: (3.0, -1.0), 12: (1.0, -2.0), 13: (-1.0, -4.0), 14: (-9.0, -9.0)}, "slow")
    assert sar_bench.tolerance_pct(delays, 12, "slow") == pytest.approx(4.0 + sar_bench.PATH_ALLOWANCE_PCT)
    delays = delays_at({11: (-1.0, -4.0), 12: (1.0, -2.0), 13: (3.0, -1.0), 10: (9.0, 9.0)}, "fast")
    assert sar_bench.tolerance_pct(delays, 12, "fast") == pytest.approx(4.0 + sar_bench.PATH_ALLOWANCE_PCT)


def test_tolerance_at_the_end_of_the_span():
    delays = delays_at({30: (2.0, 1.0), 31: (0.5, -0.5)}, "slow")
    assert sar_bench.tolerance_pct(delays, 31, "slow") == pytest.approx(2.0 + sar_bench.PATH_ALLOWANCE_PCT)
