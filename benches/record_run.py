import argparse
import csv
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladder.delays import TAPS, nominal_ns

RUN = ROOT / "build" / "signoff" / "gyre_ladder"
OUTPUT = ROOT / "runs" / "signoff"
LIMITS = ROOT / "signoff" / "gyre_ladder.limits.toml"
RANGES = ("slow", "fast")

TABLE_TITLE = re.compile(r"^code (\d+) trimh ([01]), (slow|fast) range$")
TABLE_HEADER = "tap nominal_ns rise_ns rise_% fall_ns fall_%".split()
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TAP_COLUMNS = ["nominal_ns", "rise_ns", "rise_pct", "fall_ns", "fall_pct"]


class RecordError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not a finite number")
    return value


def read_text(path):
    if not path.is_file():
        raise RecordError(f"missing file {path}")
    return path.read_text()


def read_values(path):
    if not path.is_file():
        raise RecordError(f"missing file {path}")
    data = path.read_bytes()
    header = data.decode().splitlines()[0] if data.strip() else ""
    if header.split(",") != VALUES_HEADER:
        raise RecordError(f"{path}: header {header!r}, expected {','.join(VALUES_HEADER)}")
    return data


def corners_of(limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        raise RecordError(f"{limits} names no corner")
    return corners


def check_row(values, tap, range_name, where):
    nominal = nominal_ns(tap, range_name)
    if abs(values["nominal_ns"] - nominal) > 0.051:
        raise RecordError(f"{where}: tap {tap} nominal {values['nominal_ns']} ns, expected {nominal:.1f} ns")

    # delays print to 0.1 ns, so the printed percentages may differ from the recomputed ones by rounding alone
    slack = 100 * 0.051 / nominal + 0.006
    for edge in ("rise", "fall"):
        error = 100 * (values[f"{edge}_ns"] - nominal) / nominal
        if abs(error - values[f"{edge}_pct"]) > slack:
            raise RecordError(f"{where}: tap {tap} {edge} of {values[f'{edge}_ns']} ns is {error:+.2f} %, "
                              f"not the printed {values[f'{edge}_pct']:+.2f} %")


def read_table(lines, index, range_name, where):
    title = TABLE_TITLE.match(lines[index].strip()) if index < len(lines) else None
    if title is None:
        raise RecordError(f"{where}:{index + 1}: expected a line 'code N trimh 0|1, {range_name} range'")
    code, trimh, printed_range = int(title[1]), int(title[2]), title[3]
    if printed_range != range_name:
        raise RecordError(f"{where}:{index + 1}: a {printed_range} range table in the {range_name} range's log")
    index += 1
    if index >= len(lines) or lines[index].split() != TABLE_HEADER:
        raise RecordError(f"{where}:{index}: the table title is not followed by its column header")
    index += 1

    rows = {}
    for tap in range(1, TAPS + 1):
        at = f"{where}:{index + 1}"
        fields = lines[index].split() if index < len(lines) else []
        if len(fields) != len(TABLE_HEADER) or not fields[0].isdigit():
            raise RecordError(f"{at}: expected the row of tap {tap}, found {' '.join(fields)!r}")
        if int(fields[0]) != tap:
            raise RecordError(f"{at}: expected the row of tap {tap}, found tap {fields[0]}")
        values = {name: number(field, at) for name, field in zip(TAP_COLUMNS, fields[1:])}
        check_row(values, tap, range_name, at)
        rows[tap] = values
        index += 1
    return {"code": code, "trimh": trimh, "rows": rows}, index


def worst_pct(table):
    return max(abs(row[f"{edge}_pct"]) for row in table["rows"].values() for edge in ("rise", "fall"))


def parse_line_log(text, range_name, where="command.log"):
    tables, figures = [], {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        at = f"{where}:{index + 1}"
        if not line:
            index += 1
            continue

        if line.startswith("code ") and not line.startswith("code ="):
            table, index = read_table(lines, index, range_name, where)
            tables.append(table)
            continue
        index += 1

        figure = FIGURE.match(line)
        if figure:
            name = figure[1]
            if name in figures:
                raise RecordError(f"{at}: {name} is printed twice")
            figures[name] = number(figure[2], at)
            if name == "code" and len(tables) != 1:
                raise RecordError(f"{at}: the code found is printed before the mid-code table")
            continue

        raise RecordError(f"{at}: unparsed line {line!r}")

    if len(tables) != 2:
        raise RecordError(f"{where}: {len(tables)} delay tables, expected the mid code and the trimmed code")
    if "code" not in figures:
        raise RecordError(f"{where}: no line 'code = N' before the trimmed table")
    mid, trimmed = tables
    if mid["trimh"] != 0 or trimmed["trimh"] != 1:
        raise RecordError(f"{where}: expected trimh 0 at the mid code and trimh 1 after trim")
    if trimmed["code"] != figures["code"]:
        raise RecordError(f"{where}: code = {figures['code']:g}, but the trimmed table is at code {trimmed['code']}")

    for state, table, name in (("mid", mid, "mid_err_pct"), ("trimmed", trimmed, "trim_err_pct")):
        if name not in figures:
            raise RecordError(f"{where}: no line '{name} = number'")
        worst = worst_pct(table)
        if abs(worst - figures[name]) > 0.006:
            raise RecordError(f"{where}: {name} = {figures[name]} but the {state} table's worst is {worst}")
        table["state"] = state
    return tables


def parse_model_log(text, where="command.log"):
    figures = {}
    for index, raw in enumerate(text.splitlines()):
        line = raw.strip()
        if not line:
            continue
        at = f"{where}:{index + 1}"
        figure = FIGURE.match(line)
        if not figure:
            raise RecordError(f"{at}: unparsed line {line!r}")
        if figure[1] in figures:
            raise RecordError(f"{at}: {figure[1]} is printed twice")
        number(figure[2], at)
        figures[figure[1]] = figure[2]
    if "tap16_err_pct" not in figures:
        raise RecordError(f"{where}: no line 'tap16_err_pct = number'")
    return figures


def bench_log(run, bench, corner):
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"missing bench {bench}: no folder {folder}")
    if not (folder / corner).is_dir():
        found = ", ".join(sorted(path.name for path in folder.iterdir() if path.is_dir())) or "none"
        raise RecordError(f"missing corner {corner} of {bench} in {folder} (found {found})")
    path = folder / corner / "command.log"
    return read_text(path), path


def collect(run, corners):
    taps, model = [], []
    for range_name in RANGES:
        for corner in corners:
            text, path = bench_log(run, f"line_{range_name}", corner)
            for table in parse_line_log(text, range_name, str(path)):
                for tap, values in table["rows"].items():
                    taps.append({"range": range_name, "corner": corner, "state": table["state"],
                                 "code": table["code"], "trimh": table["trimh"], "tap": tap, **values})

    for range_name in RANGES:
        for corner in corners:
            text, path = bench_log(run, f"model_{range_name}", corner)
            for name, value in parse_model_log(text, str(path)).items():
                model.append({"range": range_name, "corner": corner, "name": name, "value": value})
    return taps, model


def run_summary(report_path, commit):
    try:
        report = json.loads(read_text(report_path))
    except json.JSONDecodeError as error:
        raise RecordError(f"{report_path} is not JSON: {error}") from None
    if not report.get("verdict"):
        raise RecordError(f"{report_path} gives no verdict")

    lines = [f"commit = {commit}", f"configuration = {report.get('name', 'gyre_ladder')}",
             f"verdict = {report['verdict']}"]
    seconds = {name: check["seconds"] for name, check in report.get("checks", {}).items()
               if isinstance(check.get("seconds"), (int, float)) and check["seconds"] > 0}
    if seconds:
        for name, value in seconds.items():
            lines.append(f"{name}_seconds = {value:g}")
        lines.append(f"checks_seconds = {sum(seconds.values()):g}")
    return "\n".join(lines) + "\n"


def ci_summary(path):
    """The duration (s) and the CPU time of every process (min) that .ci/run prints at its end."""
    text = read_text(path)
    duration = re.findall(r"^ci duration: (\d+) s$", text, re.M)
    cpu = re.findall(r"^ci cpu time \(user, system\): (\d+)m([\d.]+)s (\d+)m([\d.]+)s$", text, re.M)
    if len(duration) != 1 or len(cpu) != 1:
        raise RecordError(f"{path} has {len(duration)} duration and {len(cpu)} CPU time lines, expected one each")
    user_min, user_s, system_min, system_s = cpu[0]
    minutes = int(user_min) + float(user_s) / 60 + int(system_min) + float(system_s) / 60
    return [f"ci_seconds = {duration[0]}", f"ci_cpu_minutes = {minutes:.1f}"]


def git_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise RecordError(f"git rev-parse failed: {result.stderr.strip()}")
    return result.stdout.strip()


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:g}" if isinstance(value, float) else value)
                             for name, value in row.items()})


def record(run, output, commit, corners, ci_log=None):
    # copied byte for byte, since signoff writes it with CRLF line ends
    values = read_values(run / "spec" / "values.csv")
    table = read_text(run / "spec" / "table.md")
    taps, model = collect(run, corners)
    summary = run_summary(run / "report.json", commit)
    if ci_log is not None:
        summary += "\n".join(ci_summary(ci_log)) + "\n"

    output.mkdir(parents=True, exist_ok=True)
    (output / "values.csv").write_bytes(values)
    write_csv(output / "taps.csv", ["range", "corner", "state", "code", "trimh", "tap", *TAP_COLUMNS], taps)
    write_csv(output / "model.csv", ["range", "corner", "name", "value"], model)
    (output / "run.txt").write_text(summary)
    (output / "table.md").write_text(table)
    return len(taps), len(model)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="record_run.py")
    parser.add_argument("--run", type=pathlib.Path, default=RUN)
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--commit")
    parser.add_argument("--ci-log", type=pathlib.Path, help="the output of the .ci/run that made the run")
    args = parser.parse_args(argv)

    try:
        commit = args.commit or git_commit()
        tap_rows, model_rows = record(args.run, args.out, commit, corners_of(), args.ci_log)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sign-off run of {commit}: {tap_rows} tap rows, {model_rows} model figures -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
