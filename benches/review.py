import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladder.line import SimulationError, kit_header, spiceinit

BENCHES = {
    "cell": (("tt", "ss", "ff"), ("c20_slow_ns", "c20_fast_ns", "c5_slow_ns", "c5_fast_ns", "c5_fast31_ns",
                                  "c5_slow_over_c20", "c20_fast_over_slow", "c5_fast_over_slow")),
    "leakage": (("ff",), ("i_c20_na", "node_leak_na", "node_leak_pct", "mux_leak_na", "mux_leak_pct",
                          "total_leak_na", "total_leak_pct")),
    "dac": (("tt", "ss", "ff", "ff_lowv"), ("i_code0_na", "i_code31_na", "span_ratio", "span_ratio_fast",
                                            "monotonic", "dnl_max_lsb", "inl_max_lsb", "dev_max_pct",
                                            "i_typ_over_iref", "i_typ_over_iref_fast", "iref_v", "vctrlp_v",
                                            "vctrln_v", "bias_nw")),
    "bias": (("tt", "ss", "ff"), ("pn_ratio_min", "pn_ratio_max", "pn_ratio_dev_pct", "pn_supply_dev_pct")),
    "bias_step": (("tt", "ss", "ff"), ("settle_us", "tau_us", "range_settle_us", "range_tau_us", "range_down_settle_us",
                                 "range_down_tau_us", "ref_overshoot_pct")),
    "mux_path": (("tt", "ss", "ff"), ("lag_rise_ns", "lag_fall_ns")),
    "output_skew": (("tt", "ss", "ff"), ("fast_rise_ns", "fast_fall_ns", "fast_skew_pct", "slow_rise_ns",
                                         "slow_fall_ns", "slow_skew_pct")),
    "schmitt": (("tt", "ss", "ff"), ("hysteresis_mv", "centre_mv", "rise_ns", "fall_ns", "edge_fj",
                                     "power_nw")),
}
# longest runs first, so the pool does not end on one long run
ORDER = ("bias_step", "cell", "output_skew", "mux_path", "schmitt", "leakage", "dac", "bias")
KIND = "schematic"
TIMEOUT_S = 3600

# ngspice prints figures in lower case; its own statistics (Stack = 0 bytes) start with a capital
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)(?:\s.*)?$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
UNIT = re.compile(r"[A-Za-z%/]*")
FAILURES = (
    (re.compile(r"\bError\b|\bERROR\b"), "ngspice error"),
    (re.compile(r"\bmeas(?:ure)?\b.*\bfailed\b", re.IGNORECASE), "failed measure"),
    (re.compile(r"Timestep too small", re.IGNORECASE), "time step too small"),
    (re.compile(r"simulation\(s\) aborted|\bFatal\b", re.IGNORECASE), "aborted"),
    (re.compile(r"Transient op started", re.IGNORECASE), "operating point failed"),
)


class ReviewError(Exception):
    pass


def read_number(text):
    # a unit after the number is a label, never a SPICE scale factor
    match = NUMBER.match(text)
    if match is None or UNIT.fullmatch(text[match.end():]) is None:
        raise ReviewError(f"value {text!r} is not a number")
    value = float(match.group())
    if not math.isfinite(value):
        raise ReviewError(f"value {text!r} is not finite")
    return value


def parse_figures(text, expected):
    for line in text.splitlines():
        for pattern, reason in FAILURES:
            if pattern.search(line):
                raise ReviewError(f"{reason}: {line.strip()}")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match is None:
            continue
        name, value = match.groups()
        if value.lower().startswith("failed"):
            raise ReviewError(f"failed measure: {line.strip()}")
        try:
            number = read_number(value)
        except ReviewError as error:
            raise ReviewError(f"{name}: {error}") from None
        if name in figures:
            raise ReviewError(f"{name} is printed twice")
        figures[name] = number

    missing = [name for name in expected if name not in figures]
    if missing:
        raise ReviewError(f"missing figure {', '.join(missing)}")
    return figures


def deck_text(bench, corner):
    header, _ = kit_header(corner)
    deck = ROOT / "benches" / f"{bench}.sp"
    body = deck.read_text().splitlines()[1:]
    return "\n".join([f"* {bench} {corner}", *header, *body]) + "\n"


def run(bench, corner, expected, build):
    folder = build / f"{bench}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit(folder)
    with open(folder / ".spiceinit", "a") as handle:
        handle.write(f"set sourcepath = ( {ROOT} )\n")
    (folder / f"{bench}.sp").write_text(deck_text(bench, corner))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ReviewError(f"ngspice ran past {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (folder / f"{bench}.log").write_text(output)
    figures = parse_figures(output, expected)
    if result.returncode != 0:
        raise ReviewError(f"ngspice exit status {result.returncode}")
    return figures


def write_table(path, results):
    rows = sorted((bench, corner, name, value)
                  for (bench, corner), figures in results.items() for name, value in figures.items())
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bench", "corner", "figure", "value", "kind"])
        for bench, corner, name, value in rows:
            writer.writerow([bench, corner, name, f"{value:.7g}", KIND])
    return rows


def kept_results(path, replaced):
    # the rows of benches that were not run again, as the table holds them
    kept = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["bench"] in replaced:
                continue
            if row["kind"] != KIND:
                raise ReviewError(f"{path.name}: row {row} is not {KIND}")
            kept.setdefault((row["bench"], row["corner"]), {})[row["figure"]] = read_number(row["value"])
    return kept


def main(argv=None):
    parser = argparse.ArgumentParser(prog="review.py")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", choices=list(BENCHES),
                        help="run this bench alone and keep the other benches' rows of the table")
    args = parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        print("error: ngspice is not on PATH", file=sys.stderr)
        return 1

    start = time.monotonic()
    build = ROOT / "build" / "review"
    chosen = args.bench or ORDER
    runs = [(bench, corner) for bench in ORDER if bench in chosen for corner in BENCHES[bench][0]]
    results, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
        futures = {pool.submit(run, bench, corner, BENCHES[bench][1], build): (bench, corner)
                   for bench, corner in runs}
        for future in concurrent.futures.as_completed(futures):
            bench, corner = futures[future]
            try:
                results[bench, corner] = future.result()
                print(f"{bench} {corner}: done")
            except (ReviewError, SimulationError, OSError) as error:
                failures[bench, corner] = str(error)
                print(f"{bench} {corner}: FAILED, {error} (see {build}/{bench}_{corner}/{bench}.log)",
                      file=sys.stderr)

    table = ROOT / "runs" / "review.csv"
    if args.bench:
        results = {**kept_results(table, set(args.bench)), **results}
    rows = write_table(table, results)
    for bench, corner, name, value in rows:
        print(f"{bench:10s} {corner:3s} {name:18s} {value:.7g}")
    print(f"{len(rows)} figures from {len(results)} runs written to {table.relative_to(ROOT)} "
          f"in {time.monotonic() - start:.0f} s")
    if failures:
        for bench, corner in sorted(failures):
            print(f"failed: {bench} {corner}: {failures[bench, corner]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
