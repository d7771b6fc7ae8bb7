import argparse
import concurrent.futures
import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladder.delays import TAPS, error_pct, nominal_ns
from ladder.line import CROSSINGS, RANGES, Line, SimulationError, kit_header
from ladder.waveform import MeasurementError

# codes kept clear of each rail for three sigma of the bias chain's mismatch, about 3.3 % of delay
MARGIN_CODES = 2
# the drawn chain with its fingers merged, as the sign-off benches simulate it (make extract)
CHAIN = ROOT / "build" / "extracted" / "chain_merged.spice"


def crossing(corner, range_name):
    header, vdd = kit_header(corner, CHAIN)
    line = Line(header, vdd, ROOT / "build" / "crossings" / f"{corner}_{range_name}", range_name, jobs=1)
    code = line.search()
    row = {"code": code}
    for tap in (1, TAPS):
        delays = line.tap_delays(tap, code, 1)
        for edge, value in delays.items():
            row[f"tap{tap}_{edge}_pct"] = error_pct(value, nominal_ns(tap, range_name))
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    if not CHAIN.is_file():
        print(f"error: {CHAIN.relative_to(ROOT)} is missing; make extract writes it", file=sys.stderr)
        return 1

    runs = [(corner, range_name) for corner in CROSSINGS for range_name in RANGES]
    results, failed = {}, {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(crossing, *run): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future]
            try:
                results[run] = future.result()
            except (SimulationError, MeasurementError) as error:
                failed[run] = str(error)

    table = ROOT / "runs" / "crossings.csv"
    columns = ["code", "tap1_rise_pct", "tap1_fall_pct", f"tap{TAPS}_rise_pct", f"tap{TAPS}_fall_pct"]
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "range", *columns, "status", "kind"])
        for corner, range_name in runs:
            if (corner, range_name) in results:
                row = results[corner, range_name]
                code = row["code"]
                status = "inside" if MARGIN_CODES <= code <= 31 - MARGIN_CODES else "near a rail"
                writer.writerow([corner, range_name, code, *(f"{row[name]:+.2f}" for name in columns[1:]),
                                 status, "extracted"])
            else:
                writer.writerow([corner, range_name, "", "", "", "", "", f"failed: {failed[corner, range_name]}",
                                 "extracted"])

    for corner, range_name in runs:
        if (corner, range_name) in results:
            row = results[corner, range_name]
            worst = max(abs(row[name]) for name in columns[1:])
            print(f"{corner:9s} {range_name:5s} code {row['code']:2d}  worst of taps 1 and {TAPS} {worst:5.2f} %")
        else:
            print(f"{corner:9s} {range_name:5s} FAILED, {failed[corner, range_name]}", file=sys.stderr)
    print(f"written to {table.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
