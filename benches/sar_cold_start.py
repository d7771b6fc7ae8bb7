import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ladder.cosim import (REVERSAL, TRIM_SAR, WRAPPER, WRAPPER_OUTPUTS, CosimError, compile_logic,  # noqa: E402
                          cosim_failure, logic_lines)
from ladder.delays import TAPS, error_pct, nominal_ns  # noqa: E402
from ladder.line import (CORNERS, MAX_STEP_NS, RANGES, Line, SimulationError, failure_of, kit_header,  # noqa: E402
                         spiceinit)
from ladder.schedule import edges_pwl, pwl  # noqa: E402
from ladder.waveform import MeasurementError, crossings, read_table  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "chain_merged.spice"
COLD_CSV = ROOT / "runs" / "sar_cold_start.csv"
STEP_CSV = ROOT / "runs" / "range_step.csv"

PERIOD_NS = 96.3
IREF_A = 20e-9
TRIM_NODES = ("trim0", "trim1", "trim2", "trim3", "trim4")

# supply and bench current rise together in eight straight pieces, and reset is released once both are up
RAMP_NS = 40e3
RESET_NS = 50e3
READ_BEFORE_NS = 1e3
# trim_sar's own waits, and the shorter ones that the range step starts from: the first wait still covers a
# range step up (161 us at ff) and the wait per step a trim step to a quarter LSB (35 us at ff, bias_step bench)
DEFAULT_WAITS = {"FIRST_WAIT": 6000, "STEP_WAIT": 800, "SETTLE": 3500}
SHORT_WAITS = {"FIRST_WAIT": 1800, "STEP_WAIT": 400, "SETTLE": 3500}
SLOW_COUNT, FAST_COUNT, RETURN_WAIT = 40, 10, 100
# margin on the search's own length for the reset release and the wait for tap 16 to return
SEARCH_MARGIN = 1.02

STEP_RESET_NS = 1e3
PULSE_PERIOD_NS = 20e3
PULSE_HIGH_NS = 8e3
# the change lands this long after a rise of in_ext, with IN high and tap 16 not yet risen in either range
CHANGE_AFTER_RISE_NS = 600.0
# whole harvester pulses passed before each change and after each hold
PULSES_PASSED = 2
DELAY_LIMIT_PCT = 5.0
CODE_LIMIT = 1
# an out_ext edge is the line's own when it lies within the bridge edges of an OUT edge
EDGE_MATCH_NS = 20.0

COLD_FIELDS = ("corner", "range", "cold_start_code", "settled_code", "difference", "done_ms", "bench_s",
               "cosim_cpu_s", "settled_cpu_s", "result")
STEP_FIELDS = ("corner", "direction", "slow_code", "fast_code", "rise_err_pct", "fall_err_pct", "truncated",
               "hold_us", "hold_min_us", "bench_s", "cpu_s", "result")


def search_ns(waits):
    """The length of both searches from reset, two passes each."""
    trials = 5 * sum(span * count + 2 + RETURN_WAIT for count in (SLOW_COUNT, FAST_COUNT) for span in (1, 3))
    return SEARCH_MARGIN * PERIOD_NS * (4 * waits["FIRST_WAIT"] + 16 * waits["STEP_WAIT"] + trials)


def cold_times(waits):
    # range_ext rises once trim_sar is done, and the run ends once trim reads the fast code
    change = RESET_NS + search_ns(waits)
    return change, change + 50e3


def step_times(waits):
    """Start of in_ext, the two changes of range_ext and the end of the run (ns)."""
    hold = waits["SETTLE"] * PERIOD_NS
    start = STEP_RESET_NS + search_ns(waits)

    def after(time):
        # the first rise of in_ext past the given time
        return start + np.ceil((time - start) / PULSE_PERIOD_NS) * PULSE_PERIOD_NS

    first = after(start + hold + PULSES_PASSED * PULSE_PERIOD_NS) + CHANGE_AFTER_RISE_NS
    second = after(first + hold + PULSES_PASSED * PULSE_PERIOD_NS) + CHANGE_AFTER_RISE_NS
    return start, first, second, after(second + hold + PULSES_PASSED * PULSE_PERIOD_NS)


# waveform measurements

def first_rise(time, values, vdd, after=0.0):
    times = [t for t in crossings(time, values, 0.5 * vdd, "rise") if t >= after]
    if not times:
        raise MeasurementError(f"no rise through {0.5 * vdd:g} V after {after:g} s")
    return times[0]


def code_at(table, at, vdd, prefix=""):
    """The trim code that the line's five trim pins hold at time at (s)."""
    time = table["time"]
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    code = 0
    for bit, node in enumerate(TRIM_NODES):
        level = float(np.interp(at, time, table[f"v({prefix}{node})"])) / vdd
        if 0.1 < level < 0.9:
            raise MeasurementError(f"{node} sits at {level * vdd:g} V at {at:g} s, between the rails")
        code |= int(level >= 0.9) << bit
    return code


def pulses(time, values, vdd, after=0.0):
    """(rise, fall) times of every whole pulse that rises after the given time."""
    rises = [t for t in crossings(time, values, 0.5 * vdd, "rise") if t >= after]
    falls = crossings(time, values, 0.5 * vdd, "fall")
    result = []
    for rise in rises:
        later = [t for t in falls if t > rise]
        if later:
            result.append((rise, later[0]))
    return result


def range_step(table, vdd, change, until, hold_min, nominal):
    """Hold time, truncation and the first passed pulse's delay errors (%) after a change of range_ext at
    time change, judged on the out_ext pulses that rise before until (times in s); hold_min is the least
    hold and nominal the new range's tap 16 delay."""
    time = table["time"]
    if not time[0] <= change < until <= time[-1]:
        raise MeasurementError(f"change at {change:g} s and end at {until:g} s do not lie in the run in order")
    harvester = pulses(time, table["v(in_ext)"], vdd)
    passed = pulses(time, table["v(out_ext)"], vdd)
    line = pulses(time, table["v(out)"], vdd)

    # out_ext must have been open before the change
    if not [pulse for pulse in passed if pulse[0] <= change]:
        raise MeasurementError("out_ext passed no pulse before the change")
    after = [pulse for pulse in passed if change < pulse[0] < until]
    if not after:
        raise MeasurementError(f"out_ext passed no pulse after the change at {change:g} s")
    hold = after[0][0] - change

    # a pulse cut by the change, or one whose edges are not both the line's own, is truncated
    def whole(pulse):
        own = [edges for edges in line if abs(edges[0] - pulse[0]) < EDGE_MATCH_NS * 1e-9]
        return bool(own) and abs(own[0][1] - pulse[1]) < EDGE_MATCH_NS * 1e-9

    truncated = any(rise <= change < fall for rise, fall in passed) or not all(whole(pulse) for pulse in after)
    kept = [pulse for pulse in after if whole(pulse)]
    if not kept:
        raise MeasurementError(f"out_ext passed no whole pulse after the change at {change:g} s")

    # the first whole pulse against the harvester pulse that launched it
    rise, fall = kept[0]
    launches = [pulse for pulse in harvester if pulse[0] < rise]
    if not launches:
        raise MeasurementError(f"no in_ext pulse before the out_ext pulse at {rise:g} s")
    launch = launches[-1]
    if not fall > launch[1]:
        raise MeasurementError(f"out_ext fell at {fall:g} s, before in_ext fell at {launch[1]:g} s")
    errors = {"rise": error_pct(rise - launch[0], nominal), "fall": error_pct(fall - launch[1], nominal)}
    return {"hold": hold, "held": hold >= hold_min, "truncated": truncated, **errors}


# decks

def ramp_pwl(stop_ns, level, unit=""):
    points = [(stop_ns * k / 8, f"{level * k / 8:g}{unit}") for k in range(9)]
    return pwl(points)


def pulse_pwl(start_ns, stop_ns, vdd):
    edges = []
    rise = start_ns
    while rise + PULSE_HIGH_NS < stop_ns:
        edges += [(rise, 1), (rise + PULSE_HIGH_NS, 0)]
        rise += PULSE_PERIOD_NS
    return edges_pwl(edges, vdd=f"{vdd:g}")


def line_lines(image, vdd):
    # trim_sar drives the kit buffers' sources, and tap 16 comes back from OUT
    nodes = {"in_line": "in_src", "trimh": "trimh_src", "range_line": "range_src", "out_ext": "out_ext",
             "done": "done", **{f"trim{bit}": f"trim{bit}_src" for bit in range(5)},
             **{f"sel{bit}": f"sel{bit}_src" for bit in range(4)}}
    buffers = ["in", *[f"sel{bit}" for bit in (3, 2, 1, 0)], *[f"trim{bit}" for bit in (4, 3, 2, 1, 0)],
               "trimh", "range"]
    return [
        *logic_lines(image, ["rst_n", "range_ext", "in_ext", "out"], [nodes.get(name) for name in WRAPPER_OUTPUTS],
                     vdd),
        *[f"xb{name} {name} {name}_src vbench 0 sg13g2_buf_1" for name in buffers],
        "xdut in out sel3 sel2 sel1 sel0 trim4 trim3 trim2 trim1 trim0 trimh range iref vdd 0 gyre_ladder",
        "xload out_load out vbench 0 sg13g2_buf_2",
        "cload out 0 10f",
        "riref iref 0 1g",
        "ciref iref 0 1p",
    ]


def transient(name, nodes, stop_ns, max_step_ns):
    return [
        ".control",
        "save" + "".join(f" v({node})" for node in nodes),
        f"tran {MAX_STEP_NS:g}n {stop_ns:.0f}n 0 {max_step_ns:g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt" + "".join(f" v({node})" for node in nodes),
        ".endc",
        ".end",
    ]


def cold_deck(name, header, vdd, image, waits, max_step_ns=MAX_STEP_NS):
    change, stop = cold_times(waits)
    nodes = ("vdd", "done", "in", "out", *TRIM_NODES, "trimh", "range")
    lines = [
        f"* {name}",
        *header,
        f".include {ROOT}/cells/gyre_ladder.spice",
        f"vdd vdd 0 pwl({ramp_pwl(RAMP_NS, vdd)})",
        f"vbench vbench 0 pwl({ramp_pwl(RAMP_NS, vdd)})",
        f"iref vbench iref pwl({ramp_pwl(RAMP_NS, IREF_A * 1e9, 'n')})",
        f"vrst rst_n 0 pwl({edges_pwl([(RESET_NS, 1)], vdd=f'{vdd:g}')})",
        f"vrange range_ext 0 pwl({edges_pwl([(change, 1)], vdd=f'{vdd:g}')})",
        "vin in_ext 0 0",
        *line_lines(image, vdd),
        *transient(name, nodes, stop, max_step_ns),
    ]
    return "\n".join(lines) + "\n"


def step_deck(name, header, vdd, image, waits, max_step_ns=MAX_STEP_NS):
    start, first, second, stop = step_times(waits)
    nodes = ("done", "in_ext", "in", "out", "out_ext", *TRIM_NODES, "range")
    lines = [
        f"* {name}",
        *header,
        f".include {ROOT}/cells/gyre_ladder.spice",
        "vdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        f"iref vbench iref {IREF_A * 1e9:g}n",
        f"vrst rst_n 0 pwl({edges_pwl([(STEP_RESET_NS, 1)], vdd=f'{vdd:g}')})",
        f"vrange range_ext 0 pwl({edges_pwl([(first, 1), (second, 0)], vdd=f'{vdd:g}')})",
        f"vin in_ext 0 pwl({pulse_pwl(start, stop, vdd)})",
        *line_lines(image, vdd),
        *transient(name, nodes, stop, max_step_ns),
    ]
    return "\n".join(lines) + "\n"


# runs

def run_timed(folder, name, text, failure=failure_of):
    """Runs one deck and returns its CPU seconds; a failed run raises SimulationError."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["nice", "-n", "19", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    if os.waitstatus_to_exitcode(status):
        with open(folder / f"{name}.log", "a") as log:
            log.write(f"\nFatal: exit status {os.waitstatus_to_exitcode(status)}\n")
    (folder / f"{name}.cpu").write_text(f"{cpu:.1f}\n")
    return checked(folder, name, failure)


def run_seconds(folder, name):
    # the wall time of a kept run, from its deck to the record of its CPU time
    return (folder / f"{name}.cpu").stat().st_mtime - (folder / f"{name}.sp").stat().st_mtime


def checked(folder, name, failure=failure_of):
    """The CPU seconds of a finished run, once its log shows no failure."""
    try:
        log = (folder / f"{name}.log").read_text()
        cpu = float((folder / f"{name}.cpu").read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"no finished run {name} in {folder} ({error})") from error
    reason = failure(log)
    if reason:
        raise SimulationError(f"ngspice failed in {folder} ({reason}), see {name}.log")
    return cpu


def logic_failure(log):
    """Any failure of a co-simulation other than the shim's time reversals, which reversal judges apart."""
    return failure_of("\n".join(line for line in log.splitlines() if not REVERSAL.match(line.strip())))


def reversal(folder, name):
    # the run is measured all the same, so that a failure by reversal still shows its figures
    return cosim_failure((folder / f"{name}.log").read_text(), lambda _: None)


def failed(rows, reason, every=False):
    # a reason marks the rows still without a result, or every row, with the project's paths relative
    if reason:
        text = str(reason).replace(f"{ROOT}/", "")
        for row in rows:
            if every or "result" not in row:
                row["result"] = f"failed: {text}"


def timed(rows, begin):
    for row in rows:
        row["bench_s"] = f"{time.time() - begin:.0f}"
    return rows


class TimedLine(Line):
    """The line benches' stand-in search, with the CPU time of its runs added up."""

    cpu = 0.0
    kept_seconds = 0.0
    fresh = True

    def run_deck(self, run, name, text):
        try:
            finished = not self.fresh and (run / f"{name}.cpu").is_file()
            self.cpu += checked(run, name) if finished else run_timed(run, name, text)
            self.kept_seconds += run_seconds(run, name) if finished else 0.0
        except SimulationError as error:
            return str(error)
        return None


def settled_code(header, vdd, folder, range_name, simulate=True):
    line = TimedLine(header, vdd, folder, range_name, 1)
    line.fresh = simulate
    return line.search(), line.cpu, line.kept_seconds


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return (result.stdout.strip() or "unknown") + ("+changes" if dirty else "")


def recorded(path):
    """The note lines and rows of a results file, or none."""
    if not path.is_file():
        return [], []
    lines = path.read_text().splitlines()
    notes = [line[2:] for line in lines if line.startswith("# ")]
    return notes, list(csv.DictReader(line for line in lines if not line.startswith("#")))


def write_rows(path, fields, rows, note):
    """Writes rows under their note, keeping the rows and notes of the corners that this run left out."""
    corners = {row["corner"] for row in rows}
    notes, earlier = recorded(path)
    covered = [re.findall(r"corners ([a-z ]+),", text) for text in notes]
    notes = [text for text, found in zip(notes, covered) if not (found and set(found[0].split()) <= corners)]
    kept = [row for row in earlier if row["corner"] not in corners]
    order = list(CORNERS)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("".join(f"# {text}\n" for text in [*notes, note]))
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in sorted(kept + rows, key=lambda row: order.index(row["corner"]) if row["corner"] in order else 9):
            writer.writerow({field: row.get(field, "") for field in fields})


def prepare(corner, folder, simulate):
    if corner not in CORNERS:
        raise SimulationError(f"corner {corner!r} is not tt, ss or ff")
    if not EXTRACTED.is_file():
        raise SimulationError(f"{EXTRACTED.relative_to(ROOT)} is missing; make extract writes it")
    if simulate and folder.exists():
        shutil.rmtree(folder)
    return kit_header(corner, EXTRACTED)


# cold start

def cold_start(corner, folder, waits, max_step_ns, simulate=True):
    begin = time.time()
    rows = [{"corner": corner, "range": name} for name in RANGES]
    name = "cold_start"
    failure = logic_failure
    try:
        header, vdd = prepare(corner, folder, simulate)
        change, stop = cold_times(waits)
        if not simulate:
            cpu = checked(folder, name, failure)
            begin -= run_seconds(folder, name)
        else:
            image = compile_logic(folder / "logic", "trim_sar_cosim", [WRAPPER, TRIM_SAR], waits)
            cpu = run_timed(folder, name, cold_deck(name, header, vdd, image, waits, max_step_ns), failure)
        table = read_table(folder / f"{name}.txt", ["v(done)", *[f"v({node})" for node in TRIM_NODES]])
        done = first_rise(table["time"], table["v(done)"], vdd)
        if done > (change - READ_BEFORE_NS) * 1e-9:
            raise MeasurementError(f"trim_sar done at {done * 1e3:.3f} ms, after range_ext rose")

        # slow code just before range_ext rises, fast code at the end
        codes = {"slow": code_at(table, (change - READ_BEFORE_NS) * 1e-9, vdd),
                 "fast": code_at(table, (stop - READ_BEFORE_NS) * 1e-9, vdd)}
        for row in rows:
            row.update({"cold_start_code": codes[row["range"]], "done_ms": f"{done * 1e3:.4f}",
                        "cosim_cpu_s": f"{cpu:.0f}"})

        for row in rows:
            code, search_cpu, kept = settled_code(header, vdd, folder / f"settled_{row['range']}", row["range"],
                                                  simulate)
            begin -= kept
            row.update({"settled_code": code, "difference": row["cold_start_code"] - code,
                        "settled_cpu_s": f"{search_cpu:.0f}"})
        for row in rows:
            row["result"] = "ok" if abs(row["difference"]) <= CODE_LIMIT else "missed"
        failed(rows, reversal(folder, name), every=True)
    except (SimulationError, MeasurementError, CosimError) as error:
        failed(rows, error)
    return timed(rows, begin)


# range step

def range_steps(corner, folder, waits, max_step_ns, simulate=True):
    begin = time.time()
    directions = (("slow to fast", "fast"), ("fast to slow", "slow"))
    rows = [{"corner": corner, "direction": direction} for direction, _ in directions]
    name = "range_step"
    failure = logic_failure
    try:
        header, vdd = prepare(corner, folder, simulate)
        start, *changes, stop = step_times(waits)
        if simulate:
            image = compile_logic(folder / "logic", "trim_sar_cosim", [WRAPPER, TRIM_SAR], waits)
            cpu = run_timed(folder, name, step_deck(name, header, vdd, image, waits, max_step_ns), failure)
        else:
            cpu = checked(folder, name, failure)
            begin -= run_seconds(folder, name)
        nodes = ("done", "in_ext", "out", "out_ext", *TRIM_NODES)
        table = read_table(folder / f"{name}.txt", [f"v({node})" for node in nodes])
        done = first_rise(table["time"], table["v(done)"], vdd)
        if done > start * 1e-9:
            raise MeasurementError(f"trim_sar done at {done * 1e3:.3f} ms, after in_ext started")

        # trim follows range_ext within three clocks, so each stored code is read soon after its change
        codes = [code_at(table, (change + 0.5 * PULSE_PERIOD_NS) * 1e-9, vdd) for change in changes]
        hold_min = waits["SETTLE"] * PERIOD_NS * 1e-9
        ends = [changes[1], stop - 1.0]
        for row, change, until, (_, target) in zip(rows, changes, ends, directions):
            step = range_step(table, vdd, change * 1e-9, until * 1e-9, hold_min, nominal_ns(TAPS, target) * 1e-9)
            row.update({"fast_code": codes[0], "slow_code": codes[1], "rise_err_pct": f"{step['rise']:+.3f}",
                        "fall_err_pct": f"{step['fall']:+.3f}", "truncated": "yes" if step["truncated"] else "no",
                        "hold_us": f"{step['hold'] * 1e6:.2f}", "hold_min_us": f"{hold_min * 1e6:.2f}",
                        "cpu_s": f"{cpu:.0f}"})
            passed = step["held"] and not step["truncated"] and max(
                abs(step["rise"]), abs(step["fall"])) <= DELAY_LIMIT_PCT
            row["result"] = "ok" if passed else "missed"
        failed(rows, reversal(folder, name), every=True)
    except (SimulationError, MeasurementError, CosimError) as error:
        failed(rows, error)
    return timed(rows, begin)


JOBS = {
    "cold-start": (cold_start, COLD_FIELDS, COLD_CSV, "sar_cold_start", DEFAULT_WAITS),
    "range-step": (range_steps, STEP_FIELDS, STEP_CSV, "range_step", SHORT_WAITS),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sar_cold_start")
    parser.add_argument("job", choices=sorted(JOBS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--max-step-ns", type=float, default=MAX_STEP_NS)
    parser.add_argument("--first-wait", type=int, default=None)
    parser.add_argument("--step-wait", type=int, default=None)
    parser.add_argument("--csv", default=None)
    parser.add_argument("--measure-only", dest="simulate", action="store_false",
                        help="measure the runs already in build/ again")
    args = parser.parse_args(argv)
    bench, fields, path, folder_name, waits = JOBS[args.job]
    waits = dict(waits)
    if args.first_wait is not None:
        waits["FIRST_WAIT"] = args.first_wait
    if args.step_wait is not None:
        waits["STEP_WAIT"] = args.step_wait
    path = pathlib.Path(args.csv) if args.csv else path
    version = commit()

    # at most two ngspice runs side by side
    with concurrent.futures.ThreadPoolExecutor(max(1, min(2, args.jobs))) as pool:
        futures = [pool.submit(bench, corner, ROOT / "build" / folder_name / corner, waits, args.max_step_ns,
                               args.simulate)
                   for corner in args.corners]
        rows = [row for future in futures for row in future.result()]


    for row in rows:
        print(", ".join(f"{field} = {row.get(field, '')}" for field in fields))
    note = (f"benches/sar_cold_start.py {args.job} at commit {version}, corners {' '.join(args.corners)}, "
            f"extracted chain, maximum step {args.max_step_ns:g} ns, times from the start of the run, "
            + ("" if args.simulate else "measured again from the runs in build, ")
            + ", ".join(f"{key} {value}" for key, value in waits.items()))
    write_rows(path, fields, rows, note)
    return 0 if all(row["result"] == "ok" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
