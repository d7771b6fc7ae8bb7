import argparse
import copy
import csv
import difflib
import math
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import tracking
from review import ReviewError, parse_figures
from ladder.line import SimulationError, failure_of, spiceinit
from ladder.tracking import CELLS, EDGES, REFERENCE, worst
from ladder.waveform import MeasurementError, crossings

BUILD = ROOT / "build" / "tracking_variants"
TABLE = ROOT / "runs" / "tracking_variants.csv"
DETAIL = ROOT / "runs" / "tracking_variants_detail.csv"
CORNERS = ("tt", "ss", "ff")

# line power of the sign-off run of e9b6ee1 (power bench, slow range, typical code, 100 kHz, tt)
LINE_NW = 246.0
POWER_LIMIT_NW = 300.0
CYCLE_HZ = 100e3
# tap-16 mismatch of the sign-off run, sigma over mean, with three 0.5 um x 1 um fingers per c20 starver
MISMATCH_PCT = {"rise": 1.97, "fall": 2.76}
MISMATCH_LIMIT_PCT = 3.0
AREA_TODAY_UM2 = 1.5
AVT_N, AVT_P = 3.9, 2.2
# unmeasured cells switch like the measured cell nearest below them
GROUPS = {**{f"c{k}": "c1" for k in range(1, 5)}, "c5": "c5", **{f"c{k}": "c6" for k in range(6, 10)},
          **{f"c{k}": "c10" for k in range(10, 15)}, **{f"c{k}": "c15" for k in range(15, 20)},
          "c20": "c20", "load": "c20"}
FIT_TOLERANCE = 0.005
FIT_ROUNDS = 4
# kit cmim, fF per um2 at typical
CMIM_FF_UM2 = 1.5

# each design is a set of changes to copies of the chain and bias_dac netlists, applied by apply()
#   finger: starver finger (width, length) in um, which every starver and the bias diodes and copies take
#   c20_fingers: fingers of each c20 starver, the other cells starting in proportion before the refit
#   diode_share: bias diode fingers per c20 finger against today's, which sets c20's current at a given code
#   inner_length: (first cell, length in um) of the inner devices, 0.13 um before that cell
#   early_inner: factor on the inner device widths of c1 to c5
#   drain_cap_ff: cmim on every starver drain, this value times (1 - cell width / c1 width) in fF
NARROW = {"finger": (0.15, 3.33), "c20_fingers": 4}
DESIGNS = {
    "as_built": {},
    "f333_n4": NARROW,
    "f250_n5": {"finger": (0.15, 2.5), "c20_fingers": 5},
    "f167_n8": {"finger": (0.15, 1.67), "c20_fingers": 8},
    "f333_n4_l030": {**NARROW, "inner_length": ("c10", 0.3)},
    "f333_n4_l030_x2": {**NARROW, "inner_length": ("c10", 0.3), "early_inner": 2},
    "f333_n4_l030_x4": {**NARROW, "inner_length": ("c10", 0.3), "early_inner": 4},
    "f333_n4_l030_cap4": {**NARROW, "inner_length": ("c10", 0.3), "drain_cap_ff": 4.0},
    "f333_n4_l030_x2_cap4": {**NARROW, "inner_length": ("c10", 0.3), "early_inner": 2, "drain_cap_ff": 4.0},
}
# the 0.3 um inner gates make the late nodes about 1.6 times heavier, so c20 ran 1022 ns at tt (f333_n4_l030);
# fewer diode fingers per c20 finger bring it back near 642 ns within the same trim code
LONG_INNER = {**NARROW, "inner_length": ("c10", 0.3), "diode_share": 0.63}
DESIGNS.update({
    "f333_n4_l030_d": LONG_INNER,
    "f333_n4_l030_x2_d": {**LONG_INNER, "early_inner": 2},
    "f333_n4_l030_x4_d": {**LONG_INNER, "early_inner": 4},
    "f333_n4_l030_cap4_d": {**LONG_INNER, "drain_cap_ff": 4.0},
    "f333_n4_l030_x2_cap4_d": {**LONG_INNER, "early_inner": 2, "drain_cap_ff": 4.0},
})

STARVER_LENGTH = re.compile(r"^(x[pn]s\d .* w=w[pn]) l=\S+ (ng=n[pn])$", re.M)
INNER_LENGTH = re.compile(r"^(x[pn]i\d[ab] .*) l=0\.13u$", re.M)
DIODE = re.compile(r"^(x(dp|dd|pc|dn)\d+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos) w=\S+ l=1u ng=\d+$", re.M)
DRAIN_CAPS = ["* drain capacitors of the graded profile",
              "xcdn1 na1 vss cap_cmim w=cd l=cd", "xcdp1 pa1 vdd cap_cmim w=cd l=cd",
              "xcdn2 na2 vss cap_cmim w=cd l=cd", "xcdp2 pa2 vdd cap_cmim w=cd l=cd"]


class VariantError(Exception):
    pass


def index_of(name):
    return 21 if name == "load" else int(name[1:])


def micron(value):
    if not value.endswith("u"):
        raise VariantError(f"size {value!r} is not in um")
    return float(value[:-1])


def set_fingers(instance, count_n, count_p, width):
    instance.update(wn=f"{count_n * width:.2f}u", nn=str(count_n), wp=f"{count_p * width:.2f}u", np=str(count_p))


def diode_rows(bias, width, length, c20_fingers, share=1.0):
    # rows keep today's ratio of diode fingers to c20 fingers, 32 (pmos), 16 (copy) and 24 of 0.54 um (nmos) to 3,
    # times share
    pmos = 2 * round(16 * c20_fingers / 3 * share)
    rows = {"dp": pmos, "dd": pmos, "pc": pmos // 2, "dn": round(24 * c20_fingers / 3 * 0.54 / 0.5 * share)}

    def row(match):
        count = rows[match.group(2)]
        return f"{match.group(1)} w={count * width:.2f}u l={length}u ng={count}"
    text, count = DIODE.subn(row, bias)
    if count != 64:
        raise VariantError(f"{count} diode and copy rows found in bias_dac, expected 64")
    area_p = 16 * rows["dp"] * width * length
    area_n = 16 * rows["dn"] * width * length
    notes = {
        "* pmos diode: w/l 1 in sixteen stacked 16u x 1u rows of 0.5u fingers, the chain starvers' finger and\n"
        "* length, 256 um2 so that its offset stays under a millivolt":
        f"* pmos diode: sixteen stacked rows of {rows['dp']} {width}u x {length}u fingers, the chain starvers' "
        f"finger,\n* {rows['dp']} to {c20_fingers} c20 fingers, {share:g} of the first cut's 32 to 3, {area_p:.0f} um2",
        "* nmos diode: w/l 0.81 in sixteen stacked 12.96u x 1u rows of 0.54u fingers, 207 um2. at half of I_dac it sets\n"
        "* two 0.5u x 1u starver fingers with their drain at vdd/2 to about I_dac at tt 1.2 v":
        f"* nmos diode: sixteen stacked rows of {rows['dn']} {width}u x {length}u fingers at half of I_dac, "
        f"{area_n:.0f} um2,\n* {rows['dn']} to {c20_fingers} c20 fingers, {share:g} of the first cut's 24 of 0.54u to 3 of 0.5u",
    }
    for before, after in notes.items():
        text = text.replace(before, after)
    return text


def apply(design, chain, bias):
    chain = copy.deepcopy(chain)
    built = chain["instances"]
    instances = copy.deepcopy(built)
    body = chain["body"]

    if "finger" in design:
        width, length = design["finger"]
        body, count = STARVER_LENGTH.subn(rf"\1 l={length}u \2", body)
        if count != 4:
            raise VariantError(f"{count} starvers found in gyre_cell, expected 4")
        body = body.replace("and l=1u keeps the charge of an idle starver small",
                            f"and {width}u x {length}u fingers keep the drain charge per unit current small")
        # every cell starts from its width against c20's
        count = design["c20_fingers"]
        for instance in instances.values():
            set_fingers(instance, max(1, round(count * micron(instance["wn"]) / micron(built[REFERENCE]["wn"]))),
                        max(1, round(count * micron(instance["wp"]) / micron(built[REFERENCE]["wp"]))), width)
        bias = diode_rows(bias, width, length, design["c20_fingers"], design.get("diode_share", 1.0))

    if "inner_length" in design:
        first, length = design["inner_length"]
        body, count = INNER_LENGTH.subn(r"\1 l=li", body)
        if count != 8:
            raise VariantError(f"{count} inner devices found in gyre_cell, expected 8")
        body = body.replace("* stacked minimum-length inner devices cut off-state leakage at ff 70 c",
                            f"* stacked inner devices cut off-state leakage at ff 70 c. from {first} on they are "
                            f"{length}u long, which\n* brings their current density nearer the early cells'")
        chain["defaults"]["li"] = "0.13u"
        for name, instance in instances.items():
            instance["li"] = f"{length}u" if index_of(name) >= index_of(first) else "0.13u"

    if "early_inner" in design:
        for name, instance in instances.items():
            if index_of(name) <= 5:
                for key in ("wi", "wpi"):
                    instance[key] = f"{micron(instance[key]) * design['early_inner']:g}u"

    if "drain_cap_ff" in design:
        chain["defaults"]["cd"] = "1u"
        chain["extra"] = {"gyre_celld": body + "\n".join(DRAIN_CAPS) + "\n"}
        widest = micron(built["c1"]["wn"])
        for name, instance in instances.items():
            value = design["drain_cap_ff"] * (1 - micron(built[name]["wn"]) / widest)
            if name != "load" and value > 0:
                instance.update(_subckt="gyre_celld", cd=f"{math.sqrt(value / CMIM_FF_UM2):.3f}u",
                                _cap_ff=f"{value:.2f}")

    chain["body"] = body
    chain["instances"] = instances
    return chain, bias


def write_files(chain, bias, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(tracking.cells_file(chain, "real"))
    (folder / "bias_dac.spice").write_text(bias)
    return {"real": (folder / "cells.spice", folder / "bias_dac.spice")}


# refit at tt in the slow range

def mean_ratio(delays, cell):
    nominal = tracking.nominal_cell_ns(cell, "slow") / tracking.nominal_cell_ns(REFERENCE, "slow")
    return sum(delays[cell][edge] / delays[REFERENCE][edge] for edge in EDGES) / 2 / nominal


def next_count(history):
    # secant on log fingers against log ratio, rounded to whole fingers; None once it is done
    count, value = history[-1]
    if abs(value - 1) < FIT_TOLERANCE:
        return None
    slope = -1.0
    if len(history) > 1:
        (previous, before), _ = history[-2], history[-1]
        if previous != count:
            slope = (math.log(value) - math.log(before)) / (math.log(count) - math.log(previous))
        # a flat or rising answer would throw the search away, so it keeps delay in proportion to 1 / width
        if slope > -0.2:
            slope = -1.0
    guess = max(1, round(math.exp(math.log(count) - math.log(value) / slope)))
    return None if guess in [entry[0] for entry in history] else guess


def set_count(instance, count, ratio_p):
    width = micron(instance["wn"]) / int(instance["nn"])
    set_fingers(instance, count, max(1, round(count * ratio_p)), width)


def refit(chain, files, folder, log):
    history = {cell: [] for cell in CELLS}
    ratio_p = {cell: int(chain["instances"][cell]["np"]) / int(chain["instances"][cell]["nn"]) for cell in CELLS}
    pending, reference = list(CELLS), None
    for round_index in range(FIT_ROUNDS):
        if not pending:
            break
        jobs = [("tt", "slow", "real", cell) for cell in pending]
        if reference is None:
            jobs.append(("tt", "slow", "real", REFERENCE))
        delays, failures = tracking.run_all(jobs, chain, files, tracking.JOBS, folder / f"fit{round_index}")
        if failures:
            raise VariantError(f"refit round {round_index}: " + "; ".join(
                f"{' '.join(job)}: {reason}" for job, reason in failures.items()))
        reference = reference or delays["tt", "slow", "real", REFERENCE]
        following = []
        for cell in pending:
            instance = chain["instances"][cell]
            value = mean_ratio({cell: delays["tt", "slow", "real", cell], REFERENCE: reference}, cell)
            history[cell].append((int(instance["nn"]), value))
            log(f"  fit {round_index}: {cell} {instance['nn']} fingers, ratio {value:.4f}")
            guess = next_count(history[cell])
            if guess is not None:
                set_count(instance, guess, ratio_p[cell])
                following.append(cell)
        pending = following

    best = {}
    for cell in CELLS:
        best[cell] = min(history[cell], key=lambda entry: abs(entry[1] - 1))
        set_count(chain["instances"][cell], best[cell][0], ratio_p[cell])
    return best


# threshold offset of the two inner lengths and c20's node leakage

def threshold_offsets(corner, folder):
    # constant-current threshold, 100 nA x W/L, drain at half supply
    header, vdd = tracking.header(corner, folder.parent / "cells.spice", folder.parent / "bias_dac.spice")
    devices = [("n013", "nmos", 0.13), ("n030", "nmos", 0.3), ("p013", "pmos", 0.13), ("p030", "pmos", 0.3)]
    lines = [f"* threshold offset {corner}", *header, f"vdd vdd 0 {vdd}", "vg g 0 0", "egp gp 0 vdd g 1",
             f"vhalf half 0 {vdd / 2}"]
    for name, kind, length in devices:
        gate, source = ("g", "0") if kind == "nmos" else ("gp", "vdd")
        lines += [f"vd{name} half d{name} 0" if kind == "nmos" else f"vd{name} d{name} half 0",
                  f"x{name} d{name} {gate} {source} {source} sg13_lv_{kind} w=1u l={length}u"]
    lines += [".control", f"dc vg 0 {vdd} 0.001", "set wr_singlescale", "set wr_vecnames",
              "wrdata threshold.txt " + " ".join(f"i(vd{name})" for name, _, _ in devices), ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "threshold.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "threshold.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "threshold.log").write_text(result.stdout + result.stderr)
    reason = failure_of(result.stdout + result.stderr) or (result.returncode and f"exit {result.returncode}")
    if reason:
        raise SimulationError(f"threshold run at {corner} failed ({reason})")
    table = read_sweep(folder / "threshold.txt", [f"i(vd{name})" for name, _, _ in devices])
    levels = {}
    for name, _, length in devices:
        found = crossings(table["v-sweep"], [abs(value) for value in table[f"i(vd{name})"]], 100e-9 / length, "rise")
        if len(found) != 1:
            raise MeasurementError(f"{name} at {corner}: {len(found)} crossings of the threshold current")
        levels[name] = found[0]
    return {kind: 1e3 * (levels[f"{kind}013"] - levels[f"{kind}030"]) for kind in ("n", "p")}


def read_sweep(path, names):
    # a dc sweep's wrdata table, whose first column is the swept source
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error
    if not lines or lines[0][0] != "v-sweep" or any(name not in lines[0] for name in names):
        raise MeasurementError(f"{path}: header is not v-sweep and {', '.join(names)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}, line {number}: {error}") from error
        if len(row) != len(lines[0]) or not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}, line {number}: short or not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows")
    return {name: [row[lines[0].index(name)] for row in rows] for name in ["v-sweep", *names]}


def leakage_deck(chain, folder):
    # the bench's mux input is the real tap_mux, which the tracking header leaves out
    header, _ = tracking.header("ff", folder.parent / "cells.spice", folder.parent / "bias_dac.spice")
    header.append(f".include {ROOT}/cells/tap_mux.spice")
    text = (ROOT / "benches" / "leakage.sp").read_text().splitlines()[1:]
    cell = tracking.parameters(chain["instances"][REFERENCE])
    words = cell.split()[1:]
    body = []
    for line in text:
        if line.startswith(".include benches/"):
            line = f".include {ROOT}/{line.split()[1]}"
        elif line.startswith("xcell "):
            line = f"xcell a y vctrlp vctrln cell_vdd cell_vss {cell}"
        elif line.startswith("xsense "):
            line = f"xsense sense vctrln 0 0 starver_copy {' '.join(words)}"
        body.append(line)
    return "\n".join(["* leakage of the c20 node, ff", *header, *body]) + "\n"


def node_leakage(chain, folder):
    text = leakage_deck(chain, folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "leakage.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "leakage.log").write_text(output)
    try:
        figures = parse_figures(output, ["i_c20_na", "node_leak_na", "node_leak_pct"])
    except ReviewError as error:
        raise SimulationError(f"leakage run failed ({error})") from None
    return figures


# one design

def estimates(design, chain, charges, baseline):
    # charge per cycle of each chain cell from its group's measured cell, against the as-built cells
    extra_fc = sum(charges[GROUPS[name]] - baseline[GROUPS[name]] for name in GROUPS)
    power = LINE_NW + 1e9 * extra_fc * 1e-15 * 1.2 * CYCLE_HZ
    reference = chain["instances"][REFERENCE]
    length = design.get("finger", (0.5, 1.0))[1]
    area_n = micron(reference["wn"]) * length
    area_p = micron(reference["wp"]) * length
    today = AVT_N ** 2 / AREA_TODAY_UM2 + AVT_P ** 2 / AREA_TODAY_UM2
    factor = math.sqrt((AVT_N ** 2 / area_n + AVT_P ** 2 / area_p) / today)
    return power, {edge: value * factor for edge, value in MISMATCH_PCT.items()}


def run_design(name, chain, bias, corners, log):
    design = DESIGNS[name]
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    chain, bias = apply(design, chain, bias)
    files = write_files(chain, bias, folder)
    fitted = refit(chain, files, folder, log) if design else {}
    jobs = [(corner, range_name, "real", cell) for range_name in tracking.RANGES for cell in tracking.MEASURED
            for corner in corners]
    delays, failures = tracking.run_all(jobs, chain, files, tracking.JOBS, folder / "corners")
    rows, spreads, splits = tracking.evaluate(delays, failures, list(corners), list(tracking.RANGES), ["real"])
    result = {"design": name, "failures": failures, "rows": rows, "chain": chain, "fitted": fitted}
    if failures:
        return result
    for range_name in tracking.RANGES:
        (cell, edge), value = worst(spreads[range_name, "real"])
        result[f"spread_{range_name}"] = (value, f"{cell} {edge}")
    all_splits = {(range_name, corner, cell): value for (range_name, _, corner), figures in splits.items()
                  for cell, value in figures.items()}
    key, value = worst(all_splits)
    result["split"] = (value, " ".join(key))
    tt = {cell: delays["tt", "slow", "real", cell] for cell in tracking.MEASURED}
    result["tt"] = tt
    result["charges"] = {cell: tt[cell]["charge_fc"] for cell in tracking.MEASURED}
    result["c5_node_ff"] = tt["c5"]["charge_fc"] / 2 / 1.2
    result["c5_na"] = tt["c5"]["current_na"]
    result["c20_ns"] = (tt[REFERENCE]["rise"] + tt[REFERENCE]["fall"]) / 2
    if "inner_length" in design or not design:
        offsets = {corner: threshold_offsets(corner, folder / f"threshold_{corner}") for corner in CORNERS}
        result["vt_offset_mv"] = {kind: max((offsets[corner][kind] for corner in CORNERS), key=abs)
                                  for kind in ("n", "p")}
        result["leak"] = node_leakage(chain, folder / "leakage")
    return result


COLUMNS = ("design", "changes", "fingers c1/c5/c6/c10/c15/c20", "spread_slow_pct", "spread_fast_pct",
           "worst_spread_pct", "split_pct", "c5_node_ff", "c5_na", "c20_tt_ns", "line_nw", "mismatch_rise_pct",
           "mismatch_fall_pct", "vt_offset_n_mv", "vt_offset_p_mv", "c20_leak_pct", "status")


def describe(design):
    words = []
    if "finger" in design:
        words.append(f"starver finger {design['finger'][0]} x {design['finger'][1]} um, c20 {design['c20_fingers']}")
    if "diode_share" in design:
        words.append(f"diode fingers x{design['diode_share']:g}")
    if "inner_length" in design:
        words.append(f"inner l {design['inner_length'][1]} um from {design['inner_length'][0]}")
    if "early_inner" in design:
        words.append(f"c1-c5 inner x{design['early_inner']}")
    if "drain_cap_ff" in design:
        words.append(f"drain cmim {design['drain_cap_ff']:g} fF graded")
    return "; ".join(words) or "cells/chain.spice and cells/bias_dac.spice"


def read_rows(path):
    if not path.is_file():
        return {}
    with open(path) as handle:
        return {row["design"]: row for row in csv.DictReader(line for line in handle if not line.startswith("#"))}


# the design as netlist changes to cells/, from the fitted fingers in the detail table

CHAIN_LINE = re.compile(r"^(x(c\d+|load) \S+ \S+ VCTRLP VCTRLN VDD VSS) gyre_cell((?: \w+=\S+)*)[ \t]*$", re.M)
ORDER = ("wn", "nn", "wp", "np", "wi", "wpi", "li", "cd")
MEASURED_INDEX = (1, 5, 6, 10, 15, 20)


def fitted_counts(name):
    counts = {row["cell"]: row["fingers"] for row in read_rows_list(DETAIL)
              if row["design"] == name and row["corner"] == "tt" and row["range"] == "slow" and row["fingers"]}
    if set(counts) != set(tracking.MEASURED):
        raise VariantError(f"no fitted fingers of {name} in {DETAIL.relative_to(ROOT)}: run the design first")
    return {cell: int(value.split("/")[0]) for cell, value in counts.items()}


def chain_counts(chain, fitted):
    # the correction of each measured cell against its start, linear along the chain between them
    start = {f"c{index}": int(chain["instances"][f"c{index}"]["nn"]) for index in MEASURED_INDEX}
    correction = {index: fitted[f"c{index}"] / start[f"c{index}"] for index in MEASURED_INDEX}
    counts = {}
    for index in range(1, 21):
        if index <= 4:
            counts[index] = fitted["c1"]
            continue
        low = max(m for m in MEASURED_INDEX if m <= index)
        high = min(m for m in MEASURED_INDEX if m >= index)
        share = 0.0 if high == low else (index - low) / (high - low)
        factor = correction[low] + share * (correction[high] - correction[low])
        counts[index] = max(1, round(int(chain["instances"][f"c{index}"]["nn"]) * factor))
    return counts


def netlist_diff(name):
    design = DESIGNS[name]
    original = tracking.CHAIN.read_text()
    bias_original = tracking.BIAS.read_text()
    chain, bias = apply(design, tracking.read_chain(original), bias_original)
    width = design.get("finger", (0.5, 1.0))[0]
    for index, count in chain_counts(chain, fitted_counts(name)).items():
        instance = chain["instances"][f"c{index}"]
        ratio_p = int(instance["np"]) / int(instance["nn"])
        set_fingers(instance, count, max(1, round(count * ratio_p)), width)

    defaults = chain["defaults"]
    head = tracking.subckt_text("gyre_cell", chain)
    extra = "".join("\n" + tracking.subckt_text(sub, chain, body) for sub, body in chain.get("extra", {}).items())
    text = tracking.SUBCKT.sub(lambda _: (head + extra).rstrip("\n"), original, count=1)

    def line(match):
        instance = chain["instances"][match.group(2)]
        words = [f"{key}={instance[key]}" for key in ORDER
                 if key in instance and (key in ("wn", "nn", "wp", "np") and match.group(2) != "load"
                                         or instance[key] != defaults.get(key))]
        return " ".join([match.group(1), instance.get("_subckt", "gyre_cell"), *words])
    text = CHAIN_LINE.sub(line, text)
    if "finger" in design:
        width, length = design["finger"]
        notes = {
            "* starver widths follow the cell current, two 0.5u fingers of nmos and of pmos per c20 current, fitted by\n"
            "* benches/fit_chain.py, which rewrites the lines below":
            f"* starver widths follow the cell current in {width}u x {length}u fingers, {design['c20_fingers']} per "
            "c20 starver, fitted at tt against c20\n* by benches/tracking_variants.py and interpolated between the "
            "cells it measures",
            "* 642 ns: the bias diodes are sized for two 0.5u x 1u starver fingers at this cell's current, which the "
            "fit then scaled":
            f"* 642 ns: {design['c20_fingers']} fingers a starver, the area that tap 16's mismatch needs",
        }
        for before, after in notes.items():
            text = text.replace(before, after)

    diff = []
    for path, before, after in ((tracking.CHAIN, original, text), (tracking.BIAS, bias_original, bias)):
        relative = str(path.relative_to(ROOT))
        diff += difflib.unified_diff(before.splitlines(True), after.splitlines(True), f"a/{relative}",
                                     f"b/{relative}")
    return "".join(diff)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tracking_variants.py")
    # checked below, since argparse of Python 3.11 refuses an empty list against choices
    parser.add_argument("designs", nargs="*", help=f"default all: {', '.join(DESIGNS)}")
    parser.add_argument("--crossings", action="store_true", help="the designs at every corner and crossing")
    parser.add_argument("--diff", action="store_true", help="print the netlist changes of fitted designs")
    args = parser.parse_args(argv)
    unknown = [name for name in args.designs if name not in DESIGNS]
    if unknown:
        parser.error(f"unknown design {', '.join(unknown)}, expected one of {', '.join(DESIGNS)}")
    args.designs = args.designs or list(DESIGNS)
    if args.diff:
        try:
            for name in args.designs:
                print(netlist_diff(name), end="")
        except (VariantError, tracking.TrackingError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    start = time.monotonic()
    chain = tracking.read_chain(tracking.CHAIN.read_text())
    bias = tracking.BIAS.read_text()
    table = read_rows(TABLE)
    corners = [*tracking.CORNERS, *tracking.CROSSINGS] if args.crossings else list(CORNERS)
    status = 0
    for name in args.designs:
        key = f"{name} crossings" if args.crossings else name
        print(f"{key}: {describe(DESIGNS[name])}", flush=True)
        try:
            result = run_design(name, chain, bias, corners, lambda text: print(text, flush=True))
        except (VariantError, SimulationError, MeasurementError, tracking.TrackingError) as error:
            print(f"{name}: FAILED, {error}", file=sys.stderr)
            table[key] = {"design": key, "changes": describe(DESIGNS[name]), "status": f"failed: {error}"}
            status = 1
            continue
        write_detail(key, result)
        if result["failures"]:
            reasons = "; ".join(f"{' '.join(job)}: {reason}" for job, reason in result["failures"].items())
            print(f"{name}: FAILED, {reasons}", file=sys.stderr)
            table[key] = {"design": key, "changes": describe(DESIGNS[name]), "status": f"failed: {reasons}"}
            status = 1
            continue
        try:
            table[key] = table_row(name, result, corners)
            table[key]["design"] = key
        except VariantError as error:
            print(f"{name}: FAILED, {error}", file=sys.stderr)
            table[key] = {"design": key, "changes": describe(DESIGNS[name]), "status": f"failed: {error}"}
            status = 1
            continue
        print("  " + ", ".join(f"{column} {value}" for column, value in table[key].items() if column not in
                               ("design", "changes")), flush=True)
        write_table(table)
    write_table(table)
    print(f"{len(args.designs)} designs in {time.monotonic() - start:.0f} s, written to {TABLE.relative_to(ROOT)}")
    return status


def baseline_charges():
    rows = read_rows_list(DETAIL)
    charges = {row["cell"]: float(row["charge_fc"]) for row in rows
               if row["design"] == "as_built" and row["corner"] == "tt" and row["range"] == "slow"
               and row["edge"] == "rise" and row["charge_fc"]}
    if set(charges) != set(tracking.MEASURED):
        raise VariantError("no as-built charges in the detail table: run the as_built design first")
    return charges


def read_rows_list(path):
    if not path.is_file():
        return []
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


DETAIL_COLUMNS = ("design", "corner", "range", "cell", "edge", "cell_ns", "c20_ns", "ratio", "split_pct",
                  "current_na", "charge_fc", "fingers", "status")


FORMS = {"cell_ns": "{:.3f}", "c20_ns": "{:.3f}", "ratio": "{:.5f}", "split_pct": "{:+.3f}"}


def write_detail(name, result):
    kept = [row for row in read_rows_list(DETAIL) if row["design"] != name]
    tt = result.get("tt", {})
    for row in result["rows"]:
        instance = result["chain"]["instances"][row["cell"]]
        entry = {column: row.get(column, "") for column in DETAIL_COLUMNS}
        entry.update(design=name, fingers=f"{instance['nn']}/{instance['np']}")
        for column, form in FORMS.items():
            if entry[column] != "":
                entry[column] = form.format(entry[column])
        if (row["corner"], row["range"]) == ("tt", "slow") and row["cell"] in tt:
            entry.update(current_na=f"{tt[row['cell']]['current_na']:.3f}",
                         charge_fc=f"{tt[row['cell']]['charge_fc']:.3f}")
        kept.append(entry)
    if REFERENCE in tt:
        instance = result["chain"]["instances"][REFERENCE]
        for edge in EDGES:
            kept.append({"design": name, "corner": "tt", "range": "slow", "cell": REFERENCE, "edge": edge,
                         "cell_ns": f"{tt[REFERENCE][edge]:.3f}", "current_na": f"{tt[REFERENCE]['current_na']:.3f}",
                         "charge_fc": f"{tt[REFERENCE]['charge_fc']:.3f}",
                         "fingers": f"{instance['nn']}/{instance['np']}", "status": "ok"})
    with open(DETAIL, "w", newline="") as handle:
        handle.write("# benches/tracking_variants.py, schematic, real starvers; current_na and charge_fc (the "
                     "measured cell's supply charge per cycle) at tt in the slow range\n")
        writer = csv.DictWriter(handle, DETAIL_COLUMNS, lineterminator="\n", extrasaction="ignore")
        writer.writeheader()
        for row in kept:
            writer.writerow({column: row.get(column, "") for column in DETAIL_COLUMNS})


def table_row(name, result, corners):
    design = DESIGNS[name]
    charges = result["charges"] if name == "as_built" else baseline_charges()
    power, mismatch = estimates(design, result["chain"], result["charges"], charges)
    fingers = "/".join(result["chain"]["instances"][cell]["nn"] for cell in tracking.MEASURED)
    row = {"design": name, "changes": describe(design), "fingers c1/c5/c6/c10/c15/c20": fingers,
           "spread_slow_pct": f"{result['spread_slow'][0]:.2f} ({result['spread_slow'][1]})",
           "spread_fast_pct": f"{result['spread_fast'][0]:.2f} ({result['spread_fast'][1]})",
           "worst_spread_pct": f"{max(result['spread_slow'][0], result['spread_fast'][0]):.2f}",
           "split_pct": f"{result['split'][0]:+.2f} ({result['split'][1]})",
           "c5_node_ff": f"{result['c5_node_ff']:.1f}", "c5_na": f"{result['c5_na']:.1f}",
           "c20_tt_ns": f"{result['c20_ns']:.1f}", "line_nw": f"{power:.0f}",
           "mismatch_rise_pct": f"{mismatch['rise']:.2f}", "mismatch_fall_pct": f"{mismatch['fall']:.2f}",
           "status": f"ok, corners {' '.join(corners)}"}
    if "vt_offset_mv" in result:
        row.update(vt_offset_n_mv=f"{result['vt_offset_mv']['n']:+.1f}",
                   vt_offset_p_mv=f"{result['vt_offset_mv']['p']:+.1f}",
                   c20_leak_pct=f"{result['leak']['node_leak_pct']:.2f}")
    return row


def write_table(table):
    with open(TABLE, "w", newline="") as handle:
        handle.write("# benches/tracking_variants.py, schematic; spreads over tt ss ff (or every corner and "
                     "crossing where the status says so), line power and tap-16 mismatch are estimates\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n", extrasaction="ignore")
        writer.writeheader()
        for row in table.values():
            writer.writerow({column: row.get(column, "") for column in COLUMNS})


if __name__ == "__main__":
    sys.exit(main())
