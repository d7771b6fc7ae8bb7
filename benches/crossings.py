import argparse
import concurrent.futures
import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladder.delays import TAPS, nominal_ns
from ladder.line import Line, SimulationError, kit_header
from ladder.search import span_covers
from ladder.waveform import MeasurementError

CORNERS = ("ss", "ss_bcs", "ff", "ff_wcs")
CODES = (0, 31)


def tap16(corner, code):
    header, vdd = kit_header(corner)
    line = Line(header, vdd, ROOT / "build" / "crossings" / f"{corner}_code{code:02d}", "slow", jobs=1)
    delays = line.tap_delays(TAPS, code, 1)
    return {edge: value / nominal_ns(TAPS, "slow") for edge, value in delays.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    runs = [(corner, code) for corner in CORNERS for code in CODES]
    results, failed = {}, False
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(tap16, corner, code): (corner, code) for corner, code in runs}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except (SimulationError, MeasurementError) as error:
                print(f"{key[0]} code {key[1]}: FAILED, {error}", file=sys.stderr)
                failed = True

    table = ROOT / "runs" / "crossings.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "code", "trimh", "tap16_rise_ratio", "tap16_fall_ratio", "kind"])
        for corner, code in runs:
            if (corner, code) in results:
                ratio = results[corner, code]
                writer.writerow([corner, code, 1, f"{ratio['rise']:.4f}", f"{ratio['fall']:.4f}", "schematic"])

    for corner in CORNERS:
        if (corner, 0) in results and (corner, 31) in results:
            slowest, fastest = results[corner, 0], results[corner, 31]
            verdict = "covered" if span_covers(slowest, fastest) else "NOT covered"
            print(f"{corner:7s} code 0: {min(slowest.values()):.3f}  code 31: {max(fastest.values()):.3f}  "
                  f"of nominal, {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
