import argparse
import concurrent.futures
import csv
import math
import pathlib
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ladder.delays import TAPS  # noqa: E402
from ladder.line import CORNERS, OPTIONS, RANGES, Line, SimulationError, kit_header, typical_code  # noqa: E402
from ladder.waveform import MeasurementError  # noqa: E402
from model_fit import RECORD, load_record  # noqa: E402
from model_line import EXTRACTED, compile_model, run_model  # noqa: E402

FLAT = ROOT / "build" / "extracted" / "chain.spice"
# each against the sign-off options on the merged netlist; rshunt=1e12 puts 1e12 Ohm from every node to ground
VARIANTS = {
    "shunted": (f"{OPTIONS} rshunt=1e12", EXTRACTED),
    "flat": (OPTIONS, FLAT),
    "trap": (OPTIONS.replace("method=gear", "method=trap"), EXTRACTED),
    "reltol5": (OPTIONS.replace("reltol=1e-4", "reltol=1e-5"), EXTRACTED),
}
EDGES = ("rise", "fall")
TABLE = ROOT / "runs" / "shunt.csv"


def with_options(header, options):
    lines = [index for index, text in enumerate(header) if text.startswith(".option ")]
    if len(lines) != 1:
        raise SimulationError(f"the header has {len(lines)} .option lines, expected 1")
    return header[:lines[0]] + [f".option {options}"] + header[lines[0] + 1:]


def shift_pct(reference, value):
    """Signed change of each edge's delay from the reference run, in percent."""
    shifts = {}
    for edge in EDGES:
        if edge not in reference or edge not in value:
            raise MeasurementError(f"no {edge} delay in both runs")
        base, other = reference[edge], value[edge]
        if not (isinstance(base, float) and math.isfinite(base) and base > 0):
            raise MeasurementError(f"reference {edge} delay {base!r} is not a positive number")
        if not (isinstance(other, float) and math.isfinite(other) and other > 0):
            raise MeasurementError(f"{edge} delay {other!r} is not a positive number")
        shifts[edge] = 100.0 * (other - base) / base
    return shifts


def worst_edge(shifts):
    if set(shifts) != set(EDGES):
        raise MeasurementError(f"shifts for {sorted(shifts)}, expected rise and fall")
    return max(EDGES, key=lambda edge: abs(shifts[edge]))


def figures_of(plain, variants, model):
    rows = [(f"tap16_{edge}_ns", plain[edge], "extracted") for edge in EDGES]
    for name, delays in variants.items():
        shifts = shift_pct(plain, delays)
        for edge in EDGES:
            rows += [(f"{name}_tap16_{edge}_ns", delays[edge], "extracted"),
                     (f"{name}_shift_{edge}_pct", shifts[edge], "extracted")]
    against = shift_pct(plain, model)
    for edge in EDGES:
        rows += [(f"model_tap16_{edge}_ns", model[edge], "model"),
                 (f"model_err_{edge}_pct", against[edge], "model")]
    rows.append(("model_err_pct", abs(against[worst_edge(against)]), "model"))
    return rows


def write_table(path, note, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "range", "figure", "value", "kind"])
        for corner, range_name, name, value, kind in rows:
            writer.writerow([corner, range_name, name, f"{value:.6g}", kind])


def commit():
    result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty=+changes"],
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="shunt.py")
    parser.add_argument("--corner", default="ss", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    begin = time.time()
    folder = ROOT / "build" / "shunt" / args.corner
    try:
        for path in (EXTRACTED, FLAT):
            if not path.is_file():
                raise SimulationError(f"{path.relative_to(ROOT)} is missing; make extract writes it")
        fits = load_record(RECORD)
        if folder.exists():
            shutil.rmtree(folder)
        _, vdd = kit_header(args.corner, EXTRACTED)
        osdi = compile_model(folder / "osdi")
        codes = {range_name: typical_code(range_name) for range_name in RANGES}

        # tap 16 at the typical code with trimh in every variant, and the recorded fit's model
        runs = {"plain": (OPTIONS, EXTRACTED), **VARIANTS}
        with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
            futures = {}
            for range_name, code in codes.items():
                for name, (options, chain) in runs.items():
                    header = with_options(kit_header(args.corner, chain)[0], options)
                    line = Line(header, vdd, folder / range_name / name, range_name, 1)
                    futures[range_name, name] = pool.submit(line.tap_delays, TAPS, code, 1)
                futures[range_name, "model"] = pool.submit(
                    run_model, folder / range_name / "model", osdi, fits[args.corner, range_name], vdd, code, 1,
                    range_name)
            delays = {key: future.result() for key, future in futures.items()}

        rows = []
        for range_name in RANGES:
            variants = {name: delays[range_name, name] for name in VARIANTS}
            for name, value, kind in figures_of(delays[range_name, "plain"], variants, delays[range_name, "model"]):
                rows.append((args.corner, range_name, name, value, kind))
                print(f"{range_name:4s} {name:22s} {value:10.3f}  {kind}")
        note = (f"benches/shunt.py at commit {commit()}, corner {args.corner}, extracted chain with fingers merged, "
                f"tap 16, codes {codes['slow']} (slow) and {codes['fast']} (fast) with trimh, options {OPTIONS}; "
                + "; ".join(f"{name}: {options}, {chain.relative_to(ROOT)}" for name, (options, chain)
                            in VARIANTS.items())
                + "; model with the fit of runs/model_fit.txt")
        write_table(TABLE, note, rows)
    except (SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {TABLE.relative_to(ROOT)} in {time.time() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
