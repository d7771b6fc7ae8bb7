import argparse
import concurrent.futures
import os
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ladder.cosim import TRIM_SAR, CosimError, compile_logic, cosim_failure, logic_lines  # noqa: E402
from ladder.delays import TAPS, error_pct, nominal_ns  # noqa: E402
from ladder.line import CORNERS, OPTIONS, SimulationError, failure_of  # noqa: E402
from ladder.waveform import MeasurementError  # noqa: E402
from model_fit import RECORD, both_ranges, load_record  # noqa: E402
from model_line import best_code, compile_model, run_model, run_ngspice  # noqa: E402
from sar_reset import SarError, run_figure  # noqa: E402

TESTBENCH = ROOT / "logic" / "tb_sar_model.sv"
CASES = {0: "search from the slow range", 1: "search from the fast range", 2: "reset in the middle of a search"}
# the longest case, a reset late in one search and a whole search after it, ends by 6.5 ms
STOP_NS = 8.0e6
# the path through trim_sar adds the bridges' edges to the model's own error
PATH_ALLOWANCE_PCT = 0.5


def tolerance_pct(delays, best, range_name):
    # the worst edge over the codes that the search may settle on
    nominal = nominal_ns(TAPS, range_name)
    codes = [code for code in (best - 1, best, best + 1) if code in delays]
    return max(abs(error_pct(delays[code][edge], nominal)) for code in codes for edge in ("rise", "fall")) \
        + PATH_ALLOWANCE_PCT


def failures_of(log):
    values = re.findall(r"^failures = (\S+)\s*$", log, re.M)
    if len(values) != 1:
        raise MeasurementError(f"the testbench printed {len(values)} 'failures = N' lines, expected 1")
    if not re.fullmatch(r"\d+", values[0]):
        raise MeasurementError(f"failures = {values[0]!r} is not a count")
    return int(values[0])


def testbench_deck(name, params, vdd, image):
    card = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    outputs = ["in", "trim0", "trim1", "trim2", "trim3", "trim4", "trimh", "range", "finished"]
    lines = [
        f"* {name}",
        f".option {OPTIONS}",
        f"vdd vdd 0 {vdd:g}",
        *logic_lines(image, ["out"], outputs, vdd),
        "nline in out trim4 trim3 trim2 trim1 trim0 trimh range vdd 0 line",
        f".model line gyre_line {card}",
        "cload out 0 10f",
        ".control",
        "save v(finished)",
        f"stop when v(finished) > {0.5 * vdd:.4f}",
        f"tran 10n {STOP_NS:.0f}n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_case(folder, osdi, params, vdd, case, parameters):
    folder = pathlib.Path(folder) / f"case{case}"
    image = compile_logic(folder, "tb_sar_model", [TESTBENCH, TRIM_SAR], {"CASE": case, **parameters})
    name = "tb_sar_model"
    run_ngspice(folder, name, testbench_deck(name, params, vdd, image), osdi, lambda log: cosim_failure(log, failure_of))
    log = (folder / f"{name}.log").read_text()
    for line in log.splitlines():
        if line.startswith(("FAIL", "search from", "reset mid")):
            print(f"  {line}")
    return failures_of(log)


def corner_failures(folder, corner, fits, jobs):
    folder = pathlib.Path(folder) / corner
    vdd = CORNERS[corner]["vdd"]
    params = both_ranges(fits[corner, "slow"], fits[corner, "fast"])
    osdi = compile_model(folder / "osdi")

    # the model's best code in each range, from every code
    parameters = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        for range_name in ("slow", "fast"):
            futures = {code: pool.submit(run_model, folder / f"sweep_{range_name}", osdi, params, vdd, code, 1,
                                         range_name) for code in range(32)}
            delays = {code: future.result() for code, future in futures.items()}
            best = best_code(delays, range_name)
            tolerance = tolerance_pct(delays, best, range_name)
            print(f"{corner} {range_name}: best code {best}, tap 16 within {tolerance:.2f} % from code "
                  f"{max(best - 1, 0)} to {min(best + 1, 31)}")
            parameters[f"BEST_{range_name.upper()}"] = best
            parameters[f"TOL_{range_name.upper()}"] = f"{tolerance:.3f}"

        futures = {case: pool.submit(run_case, folder, osdi, params, vdd, case, parameters) for case in CASES}
        counts = {case: future.result() for case, future in futures.items()}
    for case, count in counts.items():
        print(f"{corner}, {CASES[case]}: {count} failures")
    return sum(counts.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sar_bench.py")
    parser.add_argument("--out", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar_bench")))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=sorted(CORNERS))
    args = parser.parse_args(argv)
    out = args.out.resolve()
    start = time.monotonic()

    try:
        unknown = run_figure("tb_reset", out / "reset")
        fits = load_record(RECORD)
        failures = sum(corner_failures(out / "model", corner, fits, max(1, min(2, args.jobs)))
                       for corner in args.corners)
    except (SarError, CosimError, SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    print(f"bench_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
