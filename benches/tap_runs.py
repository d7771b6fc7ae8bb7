import argparse
import concurrent.futures
import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladder.delays import TAPS, error_pct, nominal_ns
from ladder.line import Line, SimulationError, kit_header
from ladder.waveform import MeasurementError

# the codes that the search found at each corner in each range
CODES = {"slow": {"tt": 12, "ss": 2, "ff": 30}, "fast": {"tt": 8, "ss": 2, "ff": 24}}
CORNERS = ("tt", "ss", "ff")
TRIMH = 1
CHAIN = ROOT / "build" / "extracted" / "chain_merged.spice"
COLUMNS = ["corner", "range", "code", "tap", "nominal_ns", "rise_ns", "rise_pct", "fall_ns", "fall_pct", "status",
           "kind"]


def header_with(corner, schmitt):
    header, vdd = kit_header(corner, CHAIN)
    if schmitt is not None:
        default = f".include {ROOT}/cells/out_schmitt.spice"
        if default not in header:
            raise SimulationError("the kit header does not include cells/out_schmitt.spice")
        header = [f".include {schmitt.resolve()}" if line == default else line for line in header]
    return header, vdd


def edges_of(delays, tap):
    if not isinstance(delays, dict) or "rise" not in delays or "fall" not in delays:
        raise MeasurementError(f"tap {tap} has no rising and falling delay")
    return delays["rise"], delays["fall"]


def rows_of(results, failed, corners, range_name="slow"):
    rows = []
    for corner in corners:
        for tap in range(1, TAPS + 1):
            nominal = nominal_ns(tap, range_name)
            start = [corner, range_name, CODES[range_name][corner], tap, f"{nominal:.1f}"]
            if (corner, tap) in results:
                rise, fall = edges_of(results[corner, tap], tap)
                rows.append(start + [f"{rise:.2f}", f"{error_pct(rise, nominal):+.3f}", f"{fall:.2f}",
                                     f"{error_pct(fall, nominal):+.3f}", "done", "extracted"])
            elif (corner, tap) in failed:
                rows.append(start + ["", "", "", "", f"failed: {failed[corner, tap]}", "extracted"])
            else:
                raise MeasurementError(f"{corner} tap {tap} was neither run nor failed")
    return rows


def worst_of(results, corner, range_name="slow"):
    errors = []
    for (name, tap), delays in results.items():
        if name != corner:
            continue
        for edge, value in zip(("rise", "fall"), edges_of(delays, tap)):
            error = error_pct(value, nominal_ns(tap, range_name))
            errors.append((abs(error), tap, edge, error))
    if not errors:
        raise MeasurementError(f"no tap ran at {corner}")
    _, tap, edge, value = max(errors)
    return tap, edge, value


def write_table(path, rows, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by benches/tap_runs.py ({command}), extracted chain, fingers merged\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tap_runs.py")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--ranges", nargs="+", default=list(CODES), choices=list(CODES))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--schmitt", type=pathlib.Path, default=None,
                        help="another out_schmitt netlist, to compare against the one in cells/")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "runs" / "tap_runs.csv")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build" / "tap_runs")
    args = parser.parse_args(argv)
    if not CHAIN.is_file():
        print(f"error: {CHAIN} is missing; make extract writes it", file=sys.stderr)
        return 1
    if args.schmitt is not None and not args.schmitt.is_file():
        print(f"error: {args.schmitt} is not a file", file=sys.stderr)
        return 1

    try:
        lines = {}
        for corner in args.corners:
            header, vdd = header_with(corner, args.schmitt)
            for range_name in args.ranges:
                lines[range_name, corner] = Line(header, vdd, args.folder / f"{corner}_{range_name}", range_name,
                                                 jobs=1)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results = {range_name: {} for range_name in args.ranges}
    failed = {range_name: {} for range_name in args.ranges}
    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
        futures = {pool.submit(lines[range_name, corner].tap_delays, tap, CODES[range_name][corner], TRIMH):
                   (range_name, corner, tap)
                   for range_name in args.ranges for tap in range(TAPS, 0, -1) for corner in args.corners}
        for future in concurrent.futures.as_completed(futures):
            range_name, corner, tap = futures[future]
            try:
                results[range_name][corner, tap] = future.result()
            except (SimulationError, MeasurementError) as error:
                failed[range_name][corner, tap] = str(error).replace(f"{ROOT}/", "")
                print(f"{range_name} {corner} tap {tap}: FAILED, {error}", file=sys.stderr)

    command = "python3 benches/tap_runs.py " + " ".join(argv if argv is not None else sys.argv[1:])
    rows = []
    for range_name in args.ranges:
        rows += rows_of(results[range_name], failed[range_name], args.corners, range_name)
    write_table(args.out, rows, command.strip())
    for range_name in args.ranges:
        for corner in args.corners:
            done = sum((corner, tap) in results[range_name] for tap in range(1, TAPS + 1))
            if done:
                tap, edge, value = worst_of(results[range_name], corner, range_name)
                print(f"{range_name} {corner} code {CODES[range_name][corner]}: {done} of {TAPS} taps, "
                      f"worst tap {tap} {edge} {value:+.2f} %")
    runs = sum(len(table) for table in results.values())
    stops = sum(len(table) for table in failed.values())
    print(f"{runs} runs, {stops} failed, written to {args.out}")
    return 1 if stops else 0


if __name__ == "__main__":
    sys.exit(main())
