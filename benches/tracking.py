import argparse
import concurrent.futures
import csv
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladder.line import CORNERS, CROSSINGS, CELLS as BLOCKS, SimulationError, failure_of, kit_header, spiceinit, \
    typical_code
from ladder.schedule import edges_pwl
from ladder.tracking import CELLS, EDGES, REFERENCE, SPLIT_LIMIT, SPREAD_LIMIT, cell_delays, cycle_charge, figures_of, \
    nominal_cell_ns, settle_error, spreads_of, worst
from ladder.waveform import MeasurementError, read_table

CHAIN = ROOT / "cells" / "chain.spice"
BIAS = ROOT / "cells" / "bias_dac.spice"
BUILD = ROOT / "build" / "tracking"
TABLE = ROOT / "runs" / "tracking.csv"
RANGES = {"slow": 0, "fast": 1}
MEASURED = (*CELLS, REFERENCE)
# the chain cell whose inner gates load each measured cell's output
NEXT = {"c1": "c2", "c5": "c6", "c6": "c7", "c10": "c11", "c15": "c16", "c20": "load"}
LAUNCH_NS = 20.0
# three cells stay high for twice their nominal delay each, then low as long
HOLD = 6.0
# step limit per nominal cell delay
STEPS = 200
# bias lines may move this much from the operating point to the launch
SETTLE_V = 0.2e-3
# compliance of an ideal current copy: it carries 96 % of its current at 100 mV across it
COMPLIANCE_V = 0.05
JOBS = 3

SUBCKT = re.compile(r"^\.subckt gyre_cell ([^\n]*)\n(.*?)^\.ends gyre_cell$", re.M | re.S)
INSTANCE = re.compile(r"^x(c\d+|load) \S+ \S+ VCTRLP VCTRLN VDD VSS gyre_cell((?: \w+=\S+)*)[ \t]*$", re.M)
STARVER = re.compile(r"^x([pn])s(\d) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=(\S+) l=(\S+) ng=(\S+)[ \t]*$", re.M)


class TrackingError(Exception):
    pass


# chain netlist

def read_chain(text):
    match = SUBCKT.search(text)
    if match is None:
        raise TrackingError("no gyre_cell subcircuit in the chain netlist")
    ports = [word for word in match.group(1).split() if "=" not in word]
    defaults = dict(word.split("=", 1) for word in match.group(1).split() if "=" in word)
    instances = {}
    for found in INSTANCE.finditer(text):
        instances[found.group(1)] = {**defaults, **dict(word.split("=", 1) for word in found.group(2).split())}
    missing = [cell for cell in (*MEASURED, *NEXT.values()) if cell not in instances]
    if missing:
        raise TrackingError(f"chain netlist has no instance of {', '.join(missing)}")
    return {"ports": ports, "defaults": defaults, "body": match.group(2), "instances": instances}


def subckt_text(name, chain, body=None):
    header = " ".join([name, *chain["ports"], *(f"{key}={value}" for key, value in chain["defaults"].items())])
    return f".subckt {header}\n{chain['body'] if body is None else body}.ends {name}\n"


def ideal_body(body):
    # each starver becomes a copy of one finger's current at half supply, scaled by its finger count
    def copy(match):
        kind, index, drain, gate, source, bulk, model, width, length, count = match.groups()
        tag = f"{kind}{index}"
        if kind == "n":
            through = f"v({drain},{source})"
            replica = [f"erh{tag} rh{tag} {source} vdd vss 0.5",
                       f"vr{tag} rh{tag} rd{tag} 0",
                       f"xr{tag} rd{tag} {gate} {source} {bulk} {model} w={{{width}/{count}}} l={length} ng=1"]
            current = f"b{kind}s{index} {drain} {source} i={{{count}}}*i(vr{tag})*tanh({through}/{COMPLIANCE_V})"
        else:
            through = f"v({source},{drain})"
            replica = [f"erh{tag} rh{tag} vss vdd vss 0.5",
                       f"vr{tag} rd{tag} rh{tag} 0",
                       f"xr{tag} rd{tag} {gate} {source} {bulk} {model} w={{{width}/{count}}} l={length} ng=1"]
            current = f"b{kind}s{index} {source} {drain} i={{{count}}}*i(vr{tag})*tanh({through}/{COMPLIANCE_V})"
        return "\n".join([*replica, current])

    text, count = STARVER.subn(copy, body)
    if count != 4:
        raise TrackingError(f"{count} starvers found in gyre_cell, expected 4")
    return text


VARIANTS = {
    "real": lambda chain: chain["body"],
    "ideal": lambda chain: ideal_body(chain["body"]),
}


def sense_subckt(chain):
    # the cell's own nmos starver alone, with its drain at half supply, gives the cell current
    found = [match for match in STARVER.finditer(chain["body"]) if match.group(1) == "n"]
    if not found:
        raise TrackingError("no nmos starver in gyre_cell")
    kind, index, drain, gate, source, bulk, model, width, length, count = found[0].groups()
    defaults = " ".join(f"{key}={value}" for key, value in chain["defaults"].items())
    return "\n".join([f".subckt starver_copy d g s b {defaults}",
                      f"xcopy d g s b {model} w={width} l={length} ng={count}",
                      ".ends starver_copy"])


def cells_file(chain, variant):
    mux = "\n".join([
        ".subckt mux_input node vdd vss",
        "* an unselected tap input or dummy, two minimum devices of each type held off",
        "xna node vss nmid vss sg13_lv_nmos w=0.15u l=0.13u",
        "xnb nmid vss far vss sg13_lv_nmos w=0.15u l=0.13u",
        "xpa node vdd pmid vdd sg13_lv_pmos w=0.15u l=0.13u",
        "xpb pmid vdd far vdd sg13_lv_pmos w=0.15u l=0.13u",
        ".ends mux_input",
    ])
    extra = "".join(subckt_text(name, chain, body) + "\n" for name, body in chain.get("extra", {}).items())
    return (subckt_text("gyre_cell", chain, VARIANTS[variant](chain)) + "\n" + extra + mux + "\n"
            + sense_subckt(chain) + "\n")


def parameters(instance):
    # keys with a leading underscore belong to the bench, such as a cell's subcircuit name
    words = [f"{key}={value}" for key, value in instance.items() if not key.startswith("_")]
    return " ".join([instance.get("_subckt", "gyre_cell"), *words])


# decks

def header(corner, cells_path, bias_path):
    lines, vdd = kit_header(corner)
    own = {str(ROOT / "cells" / f"{block}.spice") for block in BLOCKS}
    lines = [line for line in lines if not (line.startswith(".include ") and line.split()[1] in own)]
    return lines + [f".include {bias_path}", f".include {cells_path}"], vdd


def deck(name, corner, range_name, cell, chain, cells_path, bias_path):
    # cells_path and bias_path are the copies that this run's variant wrote
    lines, vdd = header(corner, cells_path, bias_path)
    nominal = nominal_cell_ns(cell, range_name)
    fall = LAUNCH_NS + HOLD * nominal
    stop = fall + HOLD * nominal
    code = typical_code(range_name)
    measured = parameters(chain["instances"][cell])
    sense = " ".join(word for word in measured.split()[1:])
    load = parameters(chain["instances"][NEXT[cell]])
    bits = [(f"trim{bit}", (code >> bit) & 1) for bit in (4, 3, 2, 1, 0)] + [("trimh", 1),
                                                                          ("range", RANGES[range_name])]
    return "\n".join([
        f"* tracking {name}",
        *lines,
        "",
        "vdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "iref vbench iref 20n",
        "riref iref 0 1g",
        "ciref iref 0 1p",
        # a starting guess at the bench current node, without which the operating point at ss in the fast
        # range fails for cells with fewer diode fingers
        ".nodeset v(iref)=0.45",
        *[f"v{bit} {bit} 0 {'{vdd}' if level else 0}" for bit, level in bits],
        "xdac iref trim4 trim3 trim2 trim1 trim0 trimh range vctrlp vctrln vdd 0 bias_dac",
        "",
        f"vin in 0 pwl({edges_pwl([(LAUNCH_NS, 1), (fall, 0)])})",
        "xbuf y0 in vbench 0 sg13g2_buf_1",
        # the measured cell on a supply of its own, whose charge per cycle is its switching charge
        "vmid vmid 0 {vdd}",
        *[f"x{k} y{k - 1} y{k} vctrlp vctrln {'vmid' if k == 2 else 'vdd'} 0 {measured}" for k in (1, 2, 3)],
        f"x4 y3 y4 vctrlp vctrln vdd 0 {load}",
        *[f"xmux{k} y{k} vdd 0 mux_input" for k in (1, 2, 3)],
        "vsense sense 0 {vdd/2}",
        f"xsense sense vctrln 0 0 starver_copy {sense}",
        "",
        ".control",
        "save v(y1) v(y2) v(vctrlp) v(vctrln) i(vsense) i(vmid)",
        f"stop when time > {fall:.3f}n when v(y2) < {0.05 * vdd:.4f}",
        f"tran {nominal / STEPS:.4f}n {stop:.3f}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tracking.txt v(y1) v(y2) v(vctrlp) v(vctrln) i(vsense) i(vmid)",
        ".endc",
        ".end",
    ]) + "\n", vdd


def simulate(job, chain, files, build=BUILD):
    corner, range_name, variant, cell = job
    name = f"{corner}_{range_name}_{variant}_{cell}"
    folder = build / "runs" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit(folder)
    text, vdd = deck(name, corner, range_name, cell, chain, *files[variant])
    (folder / "tracking.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "tracking.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "tracking.log").write_text(log)
    return measure(folder / "tracking.txt", log, result.returncode, vdd)


def measure(waveform, log, returncode, vdd):
    reason = failure_of(log) or (f"exit status {returncode}" if returncode else None)
    if reason:
        raise SimulationError(f"ngspice failed ({reason}), see {waveform.parent}/tracking.log")
    table = read_table(waveform, ["v(y1)", "v(y2)", "v(vctrlp)", "v(vctrln)", "i(vsense)", "i(vmid)"])
    for node in ("v(vctrlp)", "v(vctrln)"):
        drift = settle_error(table, node, LAUNCH_NS * 1e-9)
        if drift > SETTLE_V:
            raise MeasurementError(f"{node} moved {1e3 * drift:.3f} mV before the launch, bias not settled")
    delays = cell_delays(table, vdd, "v(y1)", "v(y2)")
    # cell current at the operating point, drawn from the sense source
    delays["current_na"] = -1e9 * float(table["i(vsense)"][0])
    if not delays["current_na"] > 0:
        raise MeasurementError(f"cell current {delays['current_na']:g} nA is not positive")
    delays["charge_fc"] = 1e15 * cycle_charge(table["time"], table["i(vmid)"])
    return delays


# runs

def run_all(jobs, chain, files, workers, build=BUILD):
    delays, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(simulate, job, chain, files, build): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                delays[job] = future.result()
            except (SimulationError, MeasurementError, TrackingError, OSError) as error:
                failures[job] = str(error)
                print(f"{' '.join(job)}: FAILED, {error}", file=sys.stderr)
    return delays, failures


def evaluate(delays, failures, corners, ranges, variants):
    rows, ratios, splits = [], {}, {}
    for range_name in ranges:
        for variant in variants:
            for corner in corners:
                group = {cell: delays.get((corner, range_name, variant, cell)) for cell in MEASURED}
                if all(group.values()):
                    ratios[range_name, variant, corner], splits[range_name, variant, corner] = \
                        figures_of(group, range_name)

    spreads = {}
    for range_name in ranges:
        for variant in variants:
            present = {corner: ratios[range_name, variant, corner] for corner in corners
                       if (range_name, variant, corner) in ratios}
            if len(present) == len(corners):
                spreads[range_name, variant] = spreads_of(present)

    for range_name in ranges:
        for variant in variants:
            for corner in corners:
                for cell in CELLS:
                    for edge in EDGES:
                        key = (range_name, variant, corner)
                        row = {"corner": corner, "range": range_name, "variant": variant, "cell": cell,
                               "edge": edge}
                        reasons = [f"{other}: {failures[corner, range_name, variant, other]}"
                                   for other in (cell, REFERENCE) if (corner, range_name, variant, other) in failures]
                        if key in ratios:
                            row.update(cell_ns=delays[corner, range_name, variant, cell][edge],
                                       c20_ns=delays[corner, range_name, variant, REFERENCE][edge],
                                       ratio=ratios[key][cell, edge], split_pct=splits[key][cell])
                            if (range_name, variant) in spreads:
                                row["spread_pct"] = spreads[range_name, variant][cell, edge]
                            row["status"] = "ok" if "spread_pct" in row else "ok, spread missing corners"
                        else:
                            row["status"] = "failed: " + ("; ".join(reasons) or "not run")
                        rows.append(row)
    return rows, spreads, splits


COLUMNS = ("corner", "range", "variant", "cell", "edge", "cell_ns", "c20_ns", "ratio", "spread_pct", "split_pct",
           "status", "kind")
FORMATS = {"cell_ns": "{:.3f}", "c20_ns": "{:.3f}", "ratio": "{:.5f}", "spread_pct": "{:.3f}",
           "split_pct": "{:+.3f}"}


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "ladder"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+changes" if dirty else "")


def write_table(path, rows, note):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            values = []
            for column in COLUMNS:
                value = row.get(column, "schematic" if column == "kind" else "")
                values.append(FORMATS[column].format(value) if column in FORMATS and value != "" else value)
            writer.writerow(values)


def summary(spreads, splits, failures, full):
    lines, met = [], not failures and full
    for (range_name, variant), figures in sorted(spreads.items()):
        (cell, edge), value = worst(figures)
        lines.append(f"{range_name:4s} {variant:5s} worst spread {value:6.3f} % ({cell} {edge})")
        if variant == "real" and value > SPREAD_LIMIT:
            met = False
    by_group = {}
    for (range_name, variant, corner), figures in splits.items():
        for cell, value in figures.items():
            by_group.setdefault((range_name, variant), {})[corner, cell] = value
    for (range_name, variant), figures in sorted(by_group.items()):
        (corner, cell), value = worst(figures)
        lines.append(f"{range_name:4s} {variant:5s} worst split {value:+7.3f} % ({cell} at {corner})")
        if variant == "real" and abs(value) > SPLIT_LIMIT:
            met = False
    if not any(variant == "real" for _, variant in spreads):
        met = False
    verdict = "met" if met else "NOT met"
    lines.append(f"cell_tracking (real cells, spread {SPREAD_LIMIT:g} %, split {SPLIT_LIMIT:g} %): {verdict}"
                 + (f", {len(failures)} runs failed" if failures else ""))
    return lines


def main(argv=None):
    corners_all = [*CORNERS, *CROSSINGS]
    parser = argparse.ArgumentParser(prog="tracking.py")
    parser.add_argument("--corners", nargs="+", default=corners_all, choices=corners_all)
    parser.add_argument("--ranges", nargs="+", default=list(RANGES), choices=list(RANGES))
    parser.add_argument("--variants", nargs="+", default=list(VARIANTS), choices=list(VARIANTS))
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1))
    parser.add_argument("--table", type=pathlib.Path, default=TABLE)
    args = parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        print("error: ngspice is not on PATH", file=sys.stderr)
        return 1

    start = time.monotonic()
    note = (f"benches/tracking.py at commit {commit()}, schematic cells/chain.spice and cells/bias_dac.spice, "
            f"typical code with trimh, corners {' '.join(args.corners)}")
    try:
        chain = read_chain(CHAIN.read_text())
        files = {}
        for variant in args.variants:
            folder = BUILD / variant
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(cells_file(chain, variant))
            shutil.copyfile(BIAS, folder / "bias_dac.spice")
            files[variant] = (folder / "cells.spice", folder / "bias_dac.spice")
    except (TrackingError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # slow range and c20 first, the longest runs
    jobs = [(corner, range_name, variant, cell) for range_name in args.ranges for cell in reversed(MEASURED)
            for variant in args.variants for corner in args.corners]
    delays, failures = run_all(jobs, chain, files, args.jobs)
    try:
        rows, spreads, splits = evaluate(delays, failures, args.corners, args.ranges, args.variants)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    write_table(args.table, rows, note)
    full = len(args.corners) == len(corners_all)
    for line in summary(spreads, splits, failures, full):
        print(line)
    print(f"{len(jobs) - len(failures)} of {len(jobs)} runs in {time.monotonic() - start:.0f} s, "
          f"written to {args.table}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
