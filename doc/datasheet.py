import argparse
import csv
import importlib.util
import io
import math
import os
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image, PngImagePlugin

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladder.delays import TAPS, nominal_ns
from ladder.line import CROSSINGS, typical_code

spec = importlib.util.spec_from_file_location("record_run", ROOT / "benches" / "record_run.py")
record_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record_run)

CONFIG = "gyre_ladder"
RUNS = ROOT / "runs"
SIGNOFF = RUNS / "signoff"
LIMITS = ROOT / "signoff" / "gyre_ladder.limits.toml"
PENDING = ROOT / "signoff" / "pending"
GDS = ROOT / "build" / "gds" / "chain.gds"
NETLIST = ROOT / "cells" / "gyre_ladder.spice"
LOGIC = ROOT / "logic" / "trim_sar.sv"
OUTPUT = ROOT / "doc" / "datasheet.rst"
PLOTS = ROOT / "doc" / "plots"
RANGES = ("slow", "fast")
EDGES = ("rise", "fall")

# every bench that simulates transistors runs the chain extracted from its layout and the other blocks as
# schematics, so its rows are extracted
VIEWS = {
    "line_slow": "extracted", "line_fast": "extracted", "function": "extracted", "power": "extracted",
    "mismatch": "extracted", "bias_loop": "extracted", "model_slow": "model", "model_fast": "model", "sar": "logic", "sar_flow": "logic",
}

PINS = {
    "IN": ("input", "line input, delayed on both edges without inversion"),
    "OUT": ("output", "the selected tap through out_schmitt"),
    "SEL": ("input", "tap select, binary, tap = SEL + 1"),
    "TRIM": ("input", "trim code, binary, a larger code gives a shorter delay"),
    "TRIMH": ("input", "half-unit trim leg, high after a search"),
    "RANGE": ("input", "low for the slow range, high for the fast range"),
    "IREF": ("current input", "bench current, 20 nA in parallel with 1 GOhm to VSS and 1 pF"),
    "VDD": ("supply", "1.08 to 1.32 V"),
    "VSS": ("supply", "ground"),
}

SAR_PORTS = {
    "clk": "bench clock, 96.3 ns",
    "rst_n": "asynchronous reset, asserted low, released through two flops",
    "range_ext": "the harvester's range, synchronised",
    "in_ext": "the harvester's input, gated onto in_line",
    "sel_ext": "the harvester's tap select",
    "tap": "the line's OUT",
    "trim": "the line's TRIM, the stored code of the range",
    "trimh": "the line's TRIMH, set once a range is stored",
    "range_line": "the line's RANGE",
    "in_line": "the line's IN",
    "sel_line": "the line's SEL, 15 until both codes are stored",
    "out_ext": "the harvester's output, low while busy",
    "busy": "high while searching or settling after a range change",
    "done": "high once both ranges are stored",
}

# design bench figures and the design target of each
REVIEW_FIGURES = [
    ("dac", "monotonic", "DAC monotonic over the 32 codes (1 = yes)", "1"),
    ("dac", "dnl_max_lsb", "DAC DNL, LSB", "at most 0.5"),
    ("dac", "span_ratio", "DAC current at code 31 over code 0, slow range", "at least 1.75"),
    ("dac", "i_typ_over_iref", "DAC current at the typical code over IREF, slow range", "1"),
    ("dac", "bias_nw", "bias_dac power, nW", "50 (power budget)"),
    ("bias", "pn_ratio_dev_pct", "P/N current ratio of a c20 starver pair, change over 1.08 to 1.32 V, %",
     "at most 2"),
    ("cell", "c5_slow_over_c20", "c5 delay over c20 delay, slow range", "0.065"),
    ("cell", "c5_fast_over_slow", "c5 fast-range delay over a quarter of its slow-range delay", "1"),
    ("leakage", "node_leak_pct", "off current onto a c20 node, % of the c20 current", "at most 1.5"),
    ("mux_path", "lag_rise_ns", "mux path lag with out_schmitt as load, rising, ns", "at most 0.3"),
    ("mux_path", "lag_fall_ns", "mux path lag with out_schmitt as load, falling, ns", "at most 0.3"),
    ("schmitt", "hysteresis_mv", "out_schmitt hysteresis, mV", "60 to 140"),
    ("schmitt", "centre_mv", "out_schmitt centre against VDD/2, mV", "within 30"),
    ("schmitt", "rise_ns", "OUT rise time, ns", "under 2"),
    ("schmitt", "fall_ns", "OUT fall time, ns", "under 2"),
    ("bias_step", "settle_us", "bias settling to a quarter LSB after a trim step, us", "within 77 (STEP_WAIT)"),
    ("bias_step", "range_settle_us", "bias settling after a RANGE step from slow to fast, us", "within 337 (SETTLE)"),
    ("bias_step", "range_down_settle_us", "bias settling after a RANGE step from fast to slow, us",
     "within 337 (SETTLE)"),
]


VERDICTS = {
    "OPEN": "OPEN means that every failing row is on the pending list, and it is not a sign-off. ",
    "PASS": "",
}


class DatasheetError(Exception):
    pass


# inputs

def read_csv(path):
    if not path.is_file():
        raise DatasheetError(f"missing file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DatasheetError(f"{path} has no rows")
    return rows


def read_noted_csv(path):
    """A recorded run's table, whose first lines starting with '#' name its generator and settings."""
    if not path.is_file():
        raise DatasheetError(f"missing file {path}")
    lines = path.read_text().splitlines()
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.DictReader([line for line in lines if not line.startswith("#")]))
    if not rows or not notes:
        raise DatasheetError(f"{path} has no rows or no note of its generator")
    return notes, rows


def result_text(text):
    # a failure names its run folder, shown from the project's build folder
    return re.sub(r"/\S*/(build/)", r"\1", text)


def cold_table(rows):
    body = [[row["corner"], row["range"], row["cold_start_code"] or "-", row["settled_code"] or "-",
             row["done_ms"] or "-", result_text(row["result"])] for row in rows]
    return list_table(["Corner", "Range", "Code from a cold start", "Code on the settled line", "Done (ms)",
                       "Result"], body, [10, 10, 15, 15, 10, 40])


def step_table(rows):
    body = [[row["corner"], row["direction"], row["rise_err_pct"] or "-", row["fall_err_pct"] or "-",
             row["truncated"] or "-", row["hold_us"] or "-", result_text(row["result"])] for row in rows]
    return list_table(["Corner", "Change", "First pulse, rise (%)", "First pulse, fall (%)", "Truncated pulse",
                       "Hold (us)", "Result"], body, [10, 14, 12, 12, 10, 10, 32])


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def load_limits(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    if not limits.get("corner") or not limits.get("spec"):
        raise DatasheetError(f"{path} has no corners or no rows")
    return limits


def load_pending(path=PENDING, config=CONFIG):
    pending = {}
    for line in path.read_text().splitlines():
        key, _, text = line.partition(" ")
        if key.startswith(f"{config}:spec:"):
            pending[key.split(":", 2)[2]] = text.strip()
    return pending


def load_run(path):
    if not path.is_file():
        raise DatasheetError(f"missing file {path}")
    info = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        info[name] = value
    for name in ("commit", "verdict"):
        if name not in info:
            raise DatasheetError(f"{path} gives no {name}")
    return info


def corner_of(where):
    return where.split(",")[0].split()[0]


# the table of the specification's rows

def figure_text(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{value:.0f}"
    if abs(value) < 1:
        return f"{value:.3g}"
    return f"{value:.2f}"


def limit_text(row):
    unit = row.get("unit", "")
    if unit.endswith("s") and row.get("max", row.get("min")) == 1:
        unit = unit[:-1]
    unit = f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    raise DatasheetError(f"row {row['name']} has no limit")


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


# conditions of a row that its limits do not state
CONDITIONS = {
    "function_tt": "It holds at the typical code with IREF fed by 20 nA in parallel with 1 GOhm and 1 pF. With "
                   "the full 20 nA into the pin the typical code leaves tap 1's falling edge outside 5 %, which "
                   "the search takes out.",
}


def describe(row):
    text = re.sub(r"\s*\((schematic|extracted|model)\)$", "", row.get("about", row["name"]))
    if row["name"] in CONDITIONS:
        return f"{text} (``{row['name']}``). {CONDITIONS[row['name']]}"
    return f"{text} (``{row['name']}``)"


def figure_rows(values, limits, pending, run_label):
    corners = [corner["name"] for corner in limits["corner"]]
    typical = next((corner["name"] for corner in limits["corner"] if corner.get("process") == "tt"), corners[0])
    specs = {row["name"]: row for row in limits["spec"]}

    figures = {name: {} for name in specs}
    for index, entry in enumerate(values, start=2):
        where = f"values.csv line {index}"
        name = entry.get("row")
        if name not in specs:
            raise DatasheetError(f"{where}: row {name!r} is not in the limits")
        corner = corner_of(entry.get("where") or "")
        if corner not in corners:
            raise DatasheetError(f"{where}: corner {corner!r} of {name} is not one of {', '.join(corners)}")
        if corner in figures[name]:
            raise DatasheetError(f"{where}: {name} has two figures at {corner}")
        figures[name][corner] = number(entry.get("value"), where)

    rows = []
    for name, row in specs.items():
        bench = row["figure"].split(".")[0]
        if bench not in VIEWS:
            raise DatasheetError(f"row {name}: bench {bench} has no view")
        # mismatch rows run their samples at the typical corner alone
        required = row.get("corners", [typical] if "samples" in row else corners)
        measured = figures[name]
        missing = [corner for corner in required if corner not in measured]
        missed = [corner for corner, value in measured.items() if not within(row, value)]

        if name in pending:
            status = "unmet (pending)"
        elif missing:
            status = "missed (no figure)"
        elif missed:
            status = "missed"
        else:
            status = "met"
        if row.get("stretch"):
            status = "stretch, " + ("met" if not missing and not missed else "missed")

        cells = {}
        for corner in corners:
            if corner in measured:
                cells[corner] = figure_text(measured[corner])
            elif corner in required:
                cells[corner] = "no figure"
            else:
                cells[corner] = ""
        rows.append({"name": name, "text": describe(row), "limit": limit_text(row), "figures": cells,
                     "view": VIEWS[bench], "run": run_label, "status": status,
                     "stretch": bool(row.get("stretch"))})
    return rows


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        for position, cell in enumerate(row):
            text = str(cell) if str(cell) else " "
            lines.append(f"   {'*' if position == 0 else ' '} - {text}")
    return lines + [""]


def spec_table(rows, corners):
    body = [[row["text"], row["limit"], *(row["figures"][corner] for corner in corners), row["view"],
             row["run"], row["status"]] for row in rows]
    return list_table(["Figure", "Limit", *corners, "View", "Run", "Status"], body,
                      [34, 10, *([7] * len(corners)), 9, 12, 10])


# the other tables

def tap_tables(taps):
    tables = {}
    for index, entry in enumerate(taps, start=2):
        where = f"taps.csv line {index}"
        key = (entry["range"], entry["corner"], entry["state"])
        table = tables.setdefault(key, {"code": int(number(entry["code"], where)), "rows": {}})
        table["rows"][int(number(entry["tap"], where))] = {
            name: number(entry[name], where) for name in record_run.TAP_COLUMNS}
    for key, table in tables.items():
        if sorted(table["rows"]) != list(range(1, TAPS + 1)):
            raise DatasheetError(f"taps.csv: {' '.join(key)} does not hold taps 1 to {TAPS}")
    return tables


def model_figures(model):
    figures = {}
    for index, entry in enumerate(model, start=2):
        key = (entry["range"], entry["corner"])
        figures.setdefault(key, {})[entry["name"]] = number(entry["value"], f"model.csv line {index}")
    return figures


def need(tables, key, source):
    if key not in tables:
        raise DatasheetError(f"{source} has nothing for {' '.join(key)}")
    return tables[key]


def code_table(tables, figures, corners):
    body = []
    for range_name in RANGES:
        for corner in corners:
            line = need(tables, (range_name, corner, "trimmed"), "taps.csv")
            model = need(figures, (range_name, corner), "model.csv")
            model_codes = [f"{model[name]:.0f}" if name in model else "not printed"
                           for name in ("best_code", "search_code")]
            body.append([range_name, corner, line["code"], *model_codes])
    return list_table(["Range", "Corner", "Line bench (extracted)", "Model, best code", "trim_sar on the model"],
                      body, [10, 10, 20, 20, 20])


def model_table(figures, corners):
    body = []
    for range_name in RANGES:
        for corner in corners:
            model = need(figures, (range_name, corner), "model.csv")
            cells = []
            for name in ("tap16_rise_ns", "model_tap16_rise_ns", "tap16_fall_ns", "model_tap16_fall_ns",
                         "tap16_err_pct"):
                if name not in model:
                    raise DatasheetError(f"model.csv has no {name} for {range_name} {corner}")
                cells.append(f"{model[name]:.1f}" if name.endswith("_ns") else f"{model[name]:.2f}")
            # printed only where trim_sar settles away from the fitted code
            searched = model.get("tap16_search_code_err_pct")
            cells.insert(-1, f"{searched:.2f}" if searched is not None else "at the fitted code")
            body.append([range_name, corner, *cells])
    return list_table(["Range", "Corner", "Rise, extracted (ns)", "Rise, model (ns)", "Fall, extracted (ns)",
                       "Fall, model (ns)", "Error at trim_sar's code (%)", "Worst error (%)"], body)


def crossing_table(crossings):
    body = []
    columns = ["tap1_rise_pct", "tap1_fall_pct", f"tap{TAPS}_rise_pct", f"tap{TAPS}_fall_pct"]
    for index, entry in enumerate(crossings, start=2):
        name = entry["corner"]
        if name not in CROSSINGS:
            raise DatasheetError(f"crossings.csv line {index}: unknown crossing {name!r}")
        if not entry.get("code"):
            body.append([name, "", entry["range"], "", "", "", "", "", entry["status"]])
            continue
        condition = CROSSINGS[name]
        errors = [number(entry[column], f"crossings.csv line {index}") for column in columns]
        worst = max(abs(value) for value in errors)
        status = "within 5 %" if worst <= 5 else "over 5 %"
        if entry["status"] != "inside":
            status += f", {entry['status']}"
        body.append([name, f"{condition['process']} {condition['vdd']:.2f} V {condition['temp']} C "
                     f"{condition['passives']}", entry["range"], entry["code"],
                     *(f"{value:+.2f}" for value in errors), status])
    return list_table(["Crossing", "Condition", "Range", "Code", "Tap 1 rise (%)", "Tap 1 fall (%)",
                       f"Tap {TAPS} rise (%)", f"Tap {TAPS} fall (%)", "Status"], body)


def review_table(review, corners):
    figures = {}
    for index, entry in enumerate(review, start=2):
        figures[entry["bench"], entry["corner"], entry["figure"]] = (number(entry["value"],
                                                                            f"review.csv line {index}"),
                                                                     entry["kind"])
    body = []
    for bench, name, text, target in REVIEW_FIGURES:
        cells, views = [], set()
        for corner in corners:
            if (bench, corner, name) in figures:
                value, view = figures[bench, corner, name]
                cells.append(f"{value:.3g}")
                views.add(view)
            else:
                cells.append("")
        if not views:
            raise DatasheetError(f"runs/review.csv has no {bench} {name}")
        body.append([f"{text} ({bench})", target, *cells, ", ".join(sorted(views))])
    return list_table(["Figure (bench)", "Design target", *corners, "View"], body, [40, 14, 9, 9, 9, 10])


def loop_table(rows):
    cases = {}
    for row in rows:
        if row.get("status") != "ok":
            raise DatasheetError(f"bias_loop.csv: {row.get('corner')} {row.get('range')} did not run: "
                                 f"{row.get('status')}")
        cases[row["corner"], row["range"]] = row
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    body = []
    for corner in corners:
        cells = [corner]
        for range_name in RANGES:
            if (corner, range_name) not in cases:
                raise DatasheetError(f"bias_loop.csv has no {corner} {range_name}")
            row = cases[corner, range_name]
            cells += [f"{number(row['unity_khz'], 'bias_loop.csv'):.2f}",
                      f"{number(row['phase_margin_deg'], 'bias_loop.csv'):.1f}"]
        body.append(cells)
    return list_table(["Corner", "Slow, unity gain (kHz)", "Slow, phase margin (deg)", "Fast, unity gain (kHz)",
                       "Fast, phase margin (deg)"], body, [15, 20, 20, 20, 20])


def mismatch_row(path, limits):
    rows = read_csv(path)
    specs = {row["name"]: row for row in limits["spec"]}
    body = []
    for index, entry in enumerate(rows, start=2):
        name = entry["row"]
        if name not in specs:
            raise DatasheetError(f"{path.name} line {index}: unknown row {name!r}")
        value = number(entry["value"], f"{path.name} line {index}")
        edge = "rising" if name.endswith("rise") else "falling"
        body.append([f"Tap 16 {edge} delay, fast range, typical code, sigma over mean of 30 samples",
                     f"none ({name} holds the slow range to {specs[name]['max']:g})", f"{value:.4g}",
                     "extracted", "runs/mismatch_fast.csv (make mismatch-fast)"])
    return body


def fit_row(path):
    if not path.is_file():
        raise DatasheetError(f"missing file {path}")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("round ")]
    if not starts:
        raise DatasheetError(f"{path} holds no round")
    try:
        table, _ = record_run.read_table(lines, starts[-1] + 1, "slow", str(path))
    except record_run.RecordError as error:
        raise DatasheetError(str(error)) from None
    return [f"Worst tap error at tt, slow range, code {table['code']} with TRIMH, after the chain fit's "
            f"last round ({lines[starts[-1]]})", "5 % (trim_slow)", f"{record_run.worst_pct(table):.2f} %",
            "extracted", "runs/fit.txt (make fit)"]


# plots

def save(figure, path, colours=None):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    plt.close(figure)
    image = Image.open(buffer)
    image = image.convert("RGB")
    if colours:
        image = image.quantize(colours, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "doc/datasheet.py")
    image.save(path, optimize=True, pnginfo=info)


def plot_errors(tables, range_name, corners, run_label, path):
    figure, axes = plt.subplots(figsize=(8, 5))
    colours = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
    axes.axhspan(-5, 5, color="0.92", zorder=0, label="limit, 5 %")
    for corner in corners:
        table = need(tables, (range_name, corner, "trimmed"), "taps.csv")
        taps = sorted(table["rows"])
        for edge, style, marker in (("rise", "-", "o"), ("fall", "--", "s")):
            axes.plot(taps, [table["rows"][tap][f"{edge}_pct"] for tap in taps], style, marker=marker,
                      markersize=4, color=colours.get(corner), label=f"{corner}, code {table['code']}, {edge}")
    axes.axhline(0, color="0.4", linewidth=0.8)
    axes.set_xticks(range(1, TAPS + 1))
    axes.set_xlabel("tap")
    axes.set_ylabel("error against nominal (%)")
    axes.set_title(f"{range_name.capitalize()} range after trim, {run_label}, extracted chain")
    axes.grid(True, color="0.85", linewidth=0.5)
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom, top + 0.4 * (top - bottom))
    axes.legend(ncol=3, fontsize=8, loc="upper right")
    figure.tight_layout()
    save(figure, path)


def plot_codes(tables, figures, corners, run_label, path):
    figure, panels = plt.subplots(1, 2, figsize=(8, 5), sharey=True)
    series = (("line bench (extracted)", None, "tab:blue"), ("trim_sar on the model", "search_code", "tab:orange"),
              ("model, best code", "best_code", "0.55"))
    for axes, range_name in zip(panels, RANGES):
        for offset, (label, name, colour) in zip((-0.27, 0, 0.27), series):
            positions, codes = [], []
            for position, corner in enumerate(corners):
                if name is None:
                    codes.append(need(tables, (range_name, corner, "trimmed"), "taps.csv")["code"])
                elif name in figures.get((range_name, corner), {}):
                    codes.append(figures[range_name, corner][name])
                else:
                    continue
                positions.append(position + offset)
            bars = axes.bar(positions, codes, width=0.26, color=colour, label=label)
            axes.bar_label(bars, labels=[f"{code:.0f}" for code in codes], padding=2, fontsize=8)
        axes.axhline(typical_code(range_name), color="0.3", linestyle=":", linewidth=1, label="typical code")
        axes.set_xticks(range(len(corners)), corners)
        axes.set_ylim(0, 36)
        axes.set_yticks(range(0, 32, 4))
        axes.set_title(f"{range_name} range")
        axes.grid(True, axis="y", color="0.85", linewidth=0.5)
    panels[0].set_ylabel("trim code")
    panels[0].legend(fontsize=8, loc="upper left")
    figure.suptitle(f"Trim code found per corner, {run_label}")
    figure.tight_layout()
    save(figure, path)


def render(view, box, width, folder, name):
    import klayout.db as db
    path = folder / f"{name}.png"
    height = max(1, round(width * box[3] / box[2]))
    view.save_image_with_options(str(path), width, height, 0, 0, 0, db.DBox(*box[:2], box[0] + box[2],
                                                                           box[1] + box[3]), False)
    return plt.imread(str(path))


def plot_layout(gds, path, scratch):
    if not gds.is_file():
        raise DatasheetError(f"missing file {gds}; make layout draws it")
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" \
        / "sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    for name, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(name, value)
    cell = view.cellview(0).cell
    bounds = cell.dbbox()
    margin = 1.0
    whole = (bounds.left - margin, bounds.bottom - margin, bounds.width() + 2 * margin,
             bounds.height() + 2 * margin)
    # c1 to c4, the widest cells, at the input end
    detail = (bounds.left - margin, bounds.bottom - margin, 80.0, bounds.height() + 2 * margin)

    scratch.mkdir(parents=True, exist_ok=True)
    images = [render(view, whole, 2400, scratch, "whole"), render(view, detail, 1600, scratch, "detail")]
    figure = plt.figure(figsize=(8, 5))
    grid = figure.add_gridspec(2, 1, height_ratios=[1, 2.6])
    for slot, image, box, title in ((grid[0], images[0], whole, f"{cell.name}, {bounds.width():.1f} x "
                                     f"{bounds.height():.1f} um"), (grid[1], images[1], detail, "c1 to c4")):
        axes = figure.add_subplot(slot)
        axes.imshow(image, extent=(box[0], box[0] + box[2], box[1], box[1] + box[3]), interpolation="antialiased")
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("um", fontsize=8)
        axes.tick_params(labelsize=7)
    figure.tight_layout()
    save(figure, path, colours=32)
    return bounds.width(), bounds.height()


# the document

def nominal_table():
    body = [[tap, tap - 1, f"{nominal_ns(tap, 'slow'):.1f}", f"{nominal_ns(tap, 'fast'):.1f}"]
            for tap in range(1, TAPS + 1)]
    return list_table(["Tap", "SEL", "Slow range (ns)", "Fast range (ns)"], body, [10, 10, 20, 20])


def pin_table(netlist=NETLIST):
    match = re.search(r"^\.subckt\s+gyre_ladder\s+(.*)$", netlist.read_text(), re.M)
    if match is None:
        raise DatasheetError(f"{netlist} has no .subckt gyre_ladder line")
    groups = []
    for pin in match[1].split():
        bus = re.fullmatch(r"(SEL|TRIM)(\d)", pin)
        name = bus[1] if bus else pin
        if name not in PINS:
            raise DatasheetError(f"pin {pin} of gyre_ladder has no description")
        if groups and groups[-1][0] == name:
            groups[-1][1].append(pin)
        else:
            groups.append((name, [pin]))
    if {name for name, _ in groups} != set(PINS):
        raise DatasheetError(f"described pins not on gyre_ladder: {sorted(set(PINS) - {n for n, _ in groups})}")
    body = []
    for name, pins in groups:
        direction, text = PINS[name]
        label = f"{name}[{len(pins) - 1}:0]" if len(pins) > 1 else name
        body.append([label, direction, text])
    return list_table(["Pin", "Direction", "Function"], body, [15, 15, 70])


def port_table(source=LOGIC):
    ports = re.findall(r"^\s*(input|output)\s+logic\s*(\[(\d+):0\])?\s*(\w+)", source.read_text(), re.M)
    names = [port[3] for port in ports]
    if set(names) != set(SAR_PORTS):
        raise DatasheetError(f"trim_sar's ports {sorted(names)} differ from the described {sorted(SAR_PORTS)}")
    body = [[name, direction, int(msb) + 1 if msb else 1, SAR_PORTS[name]]
            for direction, _, msb, name in ports]
    return list_table(["Port", "Direction", "Width", "Function"], body, [15, 12, 10, 63])


def document(inputs):
    limits, run, rows = inputs["limits"], inputs["run"], inputs["rows"]
    corners = [corner["name"] for corner in limits["corner"]]
    run_label = inputs["run_label"]
    tables, figures = inputs["tables"], inputs["figures"]
    width, height = inputs["layout_size"]
    slow_code, fast_code = typical_code("slow"), typical_code("fast")
    seconds = run.get("checks_seconds")
    duration = f" after {float(seconds):.0f} s of checks" if seconds else ""
    if run.get("ci_seconds") and run.get("ci_cpu_minutes"):
        duration += (f", in a .ci/run of {float(run['ci_seconds']):.0f} s and {float(run['ci_cpu_minutes']):.0f} "
                     "minutes of CPU")
    typical_text = (f"The typical code is {slow_code} in both ranges." if slow_code == fast_code else
                    f"The typical code is {slow_code} in the slow range and {fast_code} in the fast range.")

    text = [
        ".. Written by doc/datasheet.py (make datasheet) from runs/ and build/gds/chain.gds. Edit the script,",
        "   not this file.",
        "",
        "gyre-ladder",
        "===========",
        "",
        "gyre-ladder is a nanowatt delay line with sixteen non-inverting taps in a 1.2 geometric progression, "
        "built for the inductor on-time of an energy-harvesting power-management chip. It is made in IHP "
        "SG13G2 with sg13_lv devices and works from 1.08 to 1.32 V over 0 to 70 C. In the slow range tap 1 "
        f"is {nominal_ns(1, 'slow'):.0f} ns and tap 16 is {nominal_ns(16, 'slow'):.1f} ns. The fast range "
        "quadruples the starving current, so each tap is a quarter of its slow value.",
        "",
        "The line contains four analog blocks. bias_dac mirrors the bench current into the control "
        "voltages VCTRLP and VCTRLN through a 5-bit binary-weighted NMOS mirror. The chain is twenty "
        "current-starved cells of one inverter pair each, whose delay is set by the width of their starving "
        "devices alone. tap_mux is a 16:1 transmission-gate mux with dummy inputs on the untapped nodes, and "
        "out_schmitt is a Schmitt-trigger buffer whose input stage is starved from the same bias. The trim "
        "logic trim_sar is synthesisable SystemVerilog placed beside the line.",
        "",
        "Pins",
        "----",
        "",
        "The pins of gyre_ladder (cells/gyre_ladder.spice) are listed below in SPICE order. Buses are "
        "binary with the highest bit first.",
        "",
        *pin_table(),
        "trim_sar (logic/trim_sar.sv) sits between the harvester and the line. It drives IN, SEL, TRIM, TRIMH "
        "and RANGE and takes OUT back as tap.",
        "",
        *port_table(),
        "Operation",
        "---------",
        "",
        "Tap selection",
        "~~~~~~~~~~~~~",
        "",
        "SEL selects tap SEL + 1, and OUT follows IN after that tap's delay on both edges. SEL is decoded by "
        "standard cells and should be held steady while an edge is in the line. A delay is measured from IN "
        "at VDD/2 to OUT at VDD/2, and rising and falling edges are given separately. The nominal delays "
        "are:",
        "",
        *nominal_table(),
        "The characteristics apply with IN driven by an sg13g2_buf_1, OUT loaded by an sg13g2_buf_2 input and "
        "10 fF, and IREF fed by 20 nA in parallel with 1 GOhm to VSS and 1 pF.",
        "",
        "Range",
        "~~~~~",
        "",
        "RANGE low selects the slow range and RANGE high the fast range, in which 39 of the 52 reference "
        "units are steered to VDD, so the DAC current is four times larger. The bias takes up to 161 us to "
        "settle after a change of RANGE from slow to fast and up to 285 us from fast to slow (bias_step bench, "
        "runs/review.csv). trim_sar holds OUT low for longer than that, as described below.",
        "",
        "Trim",
        "~~~~",
        "",
        "The DAC current is IREF (40 + TRIM + TRIMH / 2) / 52 in the slow range and four times that in the "
        "fast range. A larger code therefore gives more current and shorter delays, and the 32 codes span "
        f"about 1.79:1. {typical_text} "
        "TRIMH adds half a unit, which centres the residual of the search between two codes.",
        "",
        "Start-up search",
        "~~~~~~~~~~~~~~~",
        "",
        "After reset trim_sar searches the slow range and then the fast range. Each range is searched in "
        "two passes of a 5-bit successive approximation on tap 16, one on its rising edge and one on its "
        "falling edge, and the range's code is the mean of the two, rounded down. Every trial sets the next "
        "bit, waits for the bias and counts the 96.3 ns bench clock with SEL at 15, 40 periods in the slow "
        "range and 10 in the fast range (3852 ns and 963 ns), from the rising edge of IN in a rising trial "
        "and from its falling edge in a falling trial, where IN is first held high for twice the count. The "
        "bit is kept while OUT has not yet followed IN at the end of the count. The first trial of each pass "
        "waits 6000 periods and the later trials 800 (77 us), so both searches take about 3.8 ms. TRIMH is "
        "set once both codes are stored. busy is high and out_ext is held low during the search, and done "
        "rises once both codes are stored.",
        "",
        "After the search RANGE only selects between the two stored codes. in_ext reaches IN and OUT reaches "
        "out_ext through one gate each, so the path adds no clock quantisation. After every change of "
        "range_ext the path is closed for 3500 periods (337 us) while the bias steps, and it reopens only when "
        "in_ext and OUT are both low.",
        "",
        "The sign-off line benches find their code with a search of the same rule in ladder/line.py on the "
        "transistors from a settled bias. trim_sar itself runs in the model benches and the sar bench around "
        "the line model, and in the cold-start runs around the transistors.",
        "",
        "Characteristics",
        "---------------",
        "",
        f"The figures come from the {run_label} (runs/signoff, recorded by make record), whose verdict was "
        f"{run['verdict']}{duration}. {VERDICTS.get(run['verdict'], '')}The locked corners are:",
        "",
        *list_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"],
                    [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", corner["temp"],
                      corner.get("res", "typical")] for corner in limits["corner"]], [15, 15, 15, 20, 15]),
        "The view of a figure is extracted when the chain was simulated as extracted from its layout, with "
        "bias_dac, tap_mux and out_schmitt as schematics carrying junction areas and estimated wire loads. "
        "Model figures come from the Verilog-A line (model/gyre_line.va) fitted at the same corner, and logic "
        "figures from Icarus and the OpenROAD flow, which sets its own corners. A blank corner is one that "
        "the row does not require. A row on the pending list is marked unmet with its figure.",
        "",
        "Specification",
        "~~~~~~~~~~~~~",
        "",
        *spec_table([row for row in rows if not row["stretch"]], corners),
        "The stretch rows are printed but gate nothing.",
        "",
        *spec_table([row for row in rows if row["stretch"]], corners),
    ]

    unmet = [row for row in rows if row["status"].startswith("unmet")]
    if unmet:
        text += ["The unmet rows stand on the pending list (signoff/pending) as follows.", ""]
        for row in unmet:
            text += [f"``{row['name']}``", f"   {inputs['pending'][row['name']]}", ""]

    text += [
        "Tap error after trim",
        "~~~~~~~~~~~~~~~~~~~~",
        "",
    ]
    for range_name in RANGES:
        text += [
            f".. figure:: plots/trim_{range_name}.png",
            "   :width: 800",
            "",
            f"   Error of every tap against nominal after trim in the {range_name} range at "
            f"{', '.join(corners)}, both edges, from the {run_label} (line_{range_name} bench, extracted). "
            "Plotted by doc/datasheet.py from runs/signoff/taps.csv.",
            "",
        ]
    text += [
        "Trim codes",
        "~~~~~~~~~~",
        "",
        "The line benches find the code with trim_sar's rule on the transistors and measure every tap at "
        "that code with TRIMH set. The model benches print the code that puts the model's tap 16 nearest "
        "nominal on both edges (best code) and the code that trim_sar settles on around the model.",
        "",
        *code_table(tables, figures, corners),
        ".. figure:: plots/trim_codes.png",
        "   :width: 800",
        "",
        f"   Trim code per corner in each range from the {run_label}: line benches (extracted) as bars, the "
        "model benches' codes (model) beside them. Plotted by doc/datasheet.py from runs/signoff/taps.csv and "
        "runs/signoff/model.csv.",
        "",
        "Model against transistors",
        "~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "The model's tap 16 is compared with the extracted transistors at OUT with TRIMH set, at the typical "
        "code at which the model is fitted (delays below) and at the code that trim_sar settles on around the "
        f"model ({run_label}, model_slow and model_fast benches). The row takes the worse of the two.",
        "",
        *model_table(figures, corners),
        "Recorded runs",
        "~~~~~~~~~~~~~",
        "",
        "These runs are too long for sign-off and are recorded by their make targets.",
        "",
        *list_table(["Figure", "Limit", "Figure at tt", "View", "Run"],
                    [*inputs["mismatch"], inputs["fit"]], [40, 15, 10, 10, 25]),
        "The crossings run the search and then taps 1 and 16 on the extracted chain once at each pairing of "
        "process, supply, temperature and passives outside the locked corners (runs/crossings.csv, make "
        "crossings). A code within two of either end of the span is marked near a rail.",
        "",
        *crossing_table(inputs["crossings"]),
        "bias_dac's reference is a loop through the follower that lifts the reference drains. Its loop gain "
        "is taken with the loop cut at the follower's gate, the operating point passed through an inductor, "
        "at code 16 at the locked corners and the crossings (runs/bias_loop.csv, make bias-loop, schematic).",
        "",
        *loop_table(inputs["loop"]),
        "trim_sar runs in d_cosim around the transistor line (extracted chain) from a cold start, with VDD and "
        "IREF ramped from zero, and its code is compared with the line benches' search on the settled line "
        "(runs/sar_cold_start.csv, make cold-start). The same set-up changes range_ext while IN runs after a "
        "shorter search and watches out_ext (runs/range_step.csv, make range-step). Each file's notes give the "
        "commit and the waits:",
        "",
        *[f"- {note}" for note in inputs["cold"][0] + inputs["step"][0]],
        "",
        *cold_table(inputs["cold"][1]),
        *step_table(inputs["step"][1]),
        "Design benches",
        "~~~~~~~~~~~~~~",
        "",
        "The design benches check the blocks against the design targets from which the budgets of the "
        "specification's rows were built. These targets are not rows of the specification. The figures are "
        "from runs/review.csv (make review), which holds the rest of the benches' figures.",
        "",
        *review_table(inputs["review"], corners),
        "Layout",
        "------",
        "",
        f"The chain is drawn by layout/chain.py as one row of cells, {width:.1f} um by {height:.1f} um. "
        "bias_dac, tap_mux and out_schmitt are not drawn yet.",
        "",
        ".. figure:: plots/chain_layout.png",
        "   :width: 800",
        "",
        "   The chain as drawn by make layout from cells/chain.spice (layout view), whole and at the input "
        "end. Plotted by doc/datasheet.py from build/gds/chain.gds with the PDK's layer colours.",
        "",
    ]
    return "\n".join(text)


def gather(signoff=SIGNOFF, runs=RUNS):
    limits = load_limits()
    run = load_run(signoff / "run.txt")
    run_label = f"sign-off run of {run['commit']}"
    pending = load_pending()
    corners = [corner["name"] for corner in limits["corner"]]
    tables = tap_tables(read_csv(signoff / "taps.csv"))
    for range_name in RANGES:
        for corner in corners:
            for state in ("mid", "trimmed"):
                need(tables, (range_name, corner, state), "taps.csv")
    return {
        "limits": limits, "run": run, "run_label": run_label, "pending": pending,
        "rows": figure_rows(read_csv(signoff / "values.csv"), limits, pending, run_label),
        "tables": tables, "figures": model_figures(read_csv(signoff / "model.csv")),
        "crossings": read_csv(runs / "crossings.csv"), "review": read_csv(runs / "review.csv"),
        "loop": read_csv(runs / "bias_loop.csv"),
        "cold": read_noted_csv(runs / "sar_cold_start.csv"), "step": read_noted_csv(runs / "range_step.csv"),
        "mismatch": mismatch_row(runs / "mismatch_fast.csv", limits), "fit": fit_row(runs / "fit.txt"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--gds", type=pathlib.Path, default=GDS)
    args = parser.parse_args(argv)

    try:
        inputs = gather()
        corners = [corner["name"] for corner in inputs["limits"]["corner"]]
        PLOTS.mkdir(parents=True, exist_ok=True)
        inputs["layout_size"] = plot_layout(args.gds, PLOTS / "chain_layout.png",
                                            ROOT / "build" / "datasheet")
        for range_name in RANGES:
            plot_errors(inputs["tables"], range_name, corners, inputs["run_label"],
                        PLOTS / f"trim_{range_name}.png")
        plot_codes(inputs["tables"], inputs["figures"], corners, inputs["run_label"], PLOTS / "trim_codes.png")
        OUTPUT.write_text(document(inputs))
    except (DatasheetError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for path in [OUTPUT, *sorted(PLOTS.glob("*.png"))]:
        print(f"{path.relative_to(ROOT)}  {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
