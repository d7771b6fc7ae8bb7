import argparse
import concurrent.futures
import math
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

from ladder.delays import TAPS, edge_delay, error_pct, nominal_ns  # noqa: E402
from ladder.line import (CORNERS, FALL_LIMIT, LAUNCH_NS, MAX_STEP_NS, OPTIONS, RANGES, STEPS,  # noqa: E402
                         Line, SimulationError, failure_of, kit_header, signoff_header, typical_code)
from ladder.cosim import (TRIM_SAR, WRAPPER, WRAPPER_OUTPUTS, CosimError, code_of, compile_logic,  # noqa: E402
                          cosim_failure, logic_lines, measures)
from ladder.schedule import EDGE_NS, HIGH_SPAN, edges_pwl  # noqa: E402
from ladder.waveform import MeasurementError, crossings, read_table  # noqa: E402

SOURCE = ROOT / "model" / "gyre_line.va"
CELLS = 20
N0 = 40
NREF = 52
RANGE_GAIN = {"slow": 1.0, "fast": 4.0}
NODE_CAP = 11e-15
PROBES = ("xdut.n9", "xdut.n10", "xdut.n18", "xdut.n19", "xdut.n20")
# below this the tanh input of the model is steeper than the kit inverters ever are
MIN_WIDTH = 0.005
TRIP_DECK = "schmitt_trip"
TRIP_CODES = (0, 31)
CALIBRATION_ROUNDS = 3
# an internal node of the model instance, written by wrdata only in quotes
MODEL_NODE = "nline#n[{}]"
# trim_sar searches both edges of both ranges from reset in 3.8 ms at its default waits
RESET_NS = 1000.0
SEARCH_NS = 4.1e6
SEARCH_LEVELS = ("trim0", "trim1", "trim2", "trim3", "trim4", "trimh", "range", "done")


# chain widths

def cell_ratios(text):
    widths = {}
    for match in re.finditer(r"^xc(\d+)\s.*?\bwn=([\d.]+)u\b.*?\bwp=([\d.]+)u\b", text, re.M | re.I):
        cell = int(match.group(1))
        if cell in widths:
            raise MeasurementError(f"cell c{cell} is given twice")
        widths[cell] = (float(match.group(2)), float(match.group(3)))
    missing = [cell for cell in range(1, CELLS + 1) if cell not in widths]
    if missing or len(widths) != CELLS:
        raise MeasurementError(f"chain netlist lacks cells {missing or sorted(widths)}")
    if not all(wn > 0 and wp > 0 for wn, wp in widths.values()):
        raise MeasurementError("a starver width is not positive")

    # a cell's delay is the mean of its n and p node times, so the currents combine harmonically
    wn20, wp20 = widths[CELLS]
    return [2.0 / (wn20 / widths[cell][0] + wp20 / widths[cell][1]) for cell in range(1, CELLS + 1)]


# waveform measurements

def edge_slope(time, values, vdd, edge, start=0.0):
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd!r} is not positive")
    low, high = (0.4 * vdd, 0.6 * vdd) if edge == "rise" else (0.6 * vdd, 0.4 * vdd)
    first = [t for t in crossings(time, values, low, edge) if t >= start]
    if not first:
        raise MeasurementError(f"no {edge} through {low:g} V after {start:g} s")
    second = [t for t in crossings(time, values, high, edge) if t > first[0]]
    if not second:
        raise MeasurementError(f"{edge} through {low:g} V at {first[0]:g} s never reaches {high:g} V")
    return 0.2 * vdd / (second[0] - first[0])


def trip_points(time, vin, vout, vdd):
    levels = {}
    for edge in ("rise", "fall"):
        times = crossings(time, vout, vdd / 2, edge)
        if len(times) != 1:
            raise MeasurementError(f"output makes {len(times)} {edge} edges through {vdd / 2:g} V, expected 1")
        levels[edge] = float(np.interp(times[0], time, vin))
    if not levels["rise"] > levels["fall"]:
        raise MeasurementError(f"trip points {levels['rise']:g} V up and {levels['fall']:g} V down "
                               f"have no hysteresis")
    return levels["rise"], levels["fall"]


def tap16_error_pct(model, transistor):
    errors = {}
    for edge in ("rise", "fall"):
        if edge not in model or edge not in transistor:
            raise MeasurementError(f"no {edge} delay in both the model and the transistor run")
        reference, value = transistor[edge], model[edge]
        if not (math.isfinite(reference) and reference > 0 and math.isfinite(value) and value > 0):
            raise MeasurementError(f"{edge} delays {value!r} and {reference!r} are not positive numbers")
        errors[edge] = 100.0 * abs(value - reference) / reference
    return max(errors.values())


# fit

def harmonic(chain, node):
    return 2.0 / (1.0 / chain[f"s{node}_rise"] + 1.0 / chain[f"s{node}_fall"])


def fit_parameters(vdd, range_name, code, trimh, ratios, chain, trips):
    """Model parameters from the c10 and c19 delays and the edge slopes of N18, N19 and N20 (s, V/s), and the
    schmitt trip points."""
    if len(ratios) != CELLS or range_name not in RANGE_GAIN:
        raise MeasurementError(f"{len(ratios)} ratios or range {range_name!r}")
    for key in ("t10", "t19", *[f"s{node}_{edge}" for node in (18, 19, 20) for edge in ("rise", "fall")]):
        value = chain.get(key)
        if value is None or not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"chain figure {key} is {value!r}, not a positive number")
    r10, r18, r19 = ratios[9], ratios[17], ratios[18]

    # starver current departs from width proportion smoothly with the current, so the departure measured
    # at c10 is spread over the chain in proportion to log current, none at c19
    departure = (chain["t19"] / chain["t10"]) / (r10 / r19)
    currents = [ratio * departure ** (math.log(ratio / r19) / math.log(r10 / r19)) for ratio in ratios]

    # one current for both edges, since the p and n slopes of N19 move rise against fall the wrong way
    scale = (N0 + code + 0.5 * trimh) / NREF * RANGE_GAIN[range_name]
    slope = harmonic(chain, 19)
    current = NODE_CAP * slope / r19 / scale

    # N20 carries the selected path on top of C
    csel = max(0.0, NODE_CAP * (slope / r19 / harmonic(chain, 20) - 1.0))

    # c19's delay past its two half swings at full current is the soft switching of its two inputs
    inputs = 1.0 / harmonic(chain, 18) + 1.0 / slope
    width = max(MIN_WIDTH, (chain["t19"] - vdd / slope) / (math.log(2.0) * inputs))

    high, low = trips
    return {"c": NODE_CAP, "csel": csel, "ip20": current, "in20": current, "vth": vdd / 2, "vw": width,
            "vhigh": high, "vlow": low, **{f"r{cell}": value for cell, value in enumerate(currents, start=1)}}


def calibrated(params, ratios, chain, model):
    """Corrects the current by c19's delay and the departure by c10's, each from the model run over the
    transistors' (delays in s)."""
    for key in ("t10", "t19"):
        if not (math.isfinite(model.get(key, math.nan)) and model[key] > 0):
            raise MeasurementError(f"model figure {key} is {model.get(key)!r}, not a positive number")
    r10, r19 = ratios[9], ratios[18]
    gain = model["t10"] / chain["t10"] / (model["t19"] / chain["t19"])
    result = dict(params)
    for key in ("ip20", "in20"):
        result[key] = params[key] * model["t19"] / chain["t19"]
    for cell, ratio in enumerate(ratios, start=1):
        result[f"r{cell}"] = params[f"r{cell}"] * gain ** (math.log(ratio / r19) / math.log(r10 / r19))
    return result


# decks

def static_levels(code, trimh, range_name, vdd):
    bits = [(f"trim{bit}", (code >> bit) & 1) for bit in (4, 3, 2, 1, 0)]
    bits += [("trimh", trimh), ("range", RANGES[range_name])]
    return [f"v{name} {name} 0 {vdd * level:g}" for name, level in bits]


def run_ngspice(folder, name, text, osdi=None, failure=failure_of):
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    pdk = os.environ.get("PDK_ROOT")
    if pdk:
        init += [f"osdi {path}" for path in sorted(pathlib.Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi").glob(
            "*.osdi"))]
    if osdi:
        init.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["nice", "-n", "19", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    reason = failure(log) or (f"exit status {result.returncode}" if result.returncode else None)
    if reason:
        raise SimulationError(f"ngspice failed in {folder} ({reason}), see {name}.log")


def trip_deck(header, vdd, code, trimh, range_name, slope):
    # the tap node's own slope, from rest, up and down once through the real mux path
    swing = vdd / slope * 1e9
    start = 2000.0
    top = start + swing + 0.5 * swing
    stop = top + 2.5 * swing
    edge = ramps(start, top, swing, vdd)
    lines = [
        f"* {TRIP_DECK}",
        *header,
        f"vdd vdd 0 {vdd:g}",
        f"vbench vbench 0 {vdd:g}",
        "iref vbench iref 20n",
        "riref iref 0 1g",
        "ciref iref 0 1p",
        *static_levels(code, trimh, range_name, vdd),
        "xdac iref trim4 trim3 trim2 trim1 trim0 trimh range vctrlp vctrln vdd 0 bias_dac",
        "cwvp vctrlp 0 30f",
        "cwvn vctrln 0 30f",
        f"vtap tap 0 pwl({edge})",
        "xmux 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tap sel3 sel2 sel1 sel0 muxout vdd 0 tap_mux",
        *[f"vsel{bit} sel{bit} 0 {vdd:g}" for bit in (3, 2, 1, 0)],
        "xout muxout out vctrlp vctrln vdd 0 out_schmitt",
        "xload out_load out vbench 0 sg13g2_buf_2",
        "cload out 0 10f",
        ".control",
        "save v(tap) v(out)",
        f"tran {swing / 400:.4f}n {stop:.3f}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {TRIP_DECK}.txt v(tap) v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramps(start, top, swing, vdd):
    # eight straight pieces on each ramp, as on every bench edge
    points = ["0n 0", f"{start:.3f}n 0"]
    points += [f"{start + swing * k / 8:.3f}n {vdd * k / 8:g}" for k in range(1, 9)]
    points += [f"{top:.3f}n {vdd:g}"]
    points += [f"{top + swing * k / 8:.3f}n {vdd * (8 - k) / 8:g}" for k in range(1, 9)]
    return " ".join(points)


def model_deck(name, params, vdd, code, trimh, range_name, falling=True, probes=()):
    nominal = nominal_ns(TAPS, range_name)
    fall = LAUNCH_NS + HIGH_SPAN * nominal
    step = min(nominal / STEPS, MAX_STEP_NS)
    edges = [(LAUNCH_NS, 1)] + ([(fall, 0)] if falling else [])
    if falling:
        stop = fall + FALL_LIMIT * nominal
        until = f"stop when time > {fall + EDGE_NS:.3f}n when v(out) < {0.1 * vdd:.4f}"
    else:
        stop = LAUNCH_NS + EDGE_NS + 1.5 * nominal
        until = f"stop when v(out) > {0.9 * vdd:.4f}"
    card = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    lines = [
        f"* {name}",
        f".option {OPTIONS}",
        f"vdd vdd 0 {vdd:g}",
        f"vin in 0 pwl({edges_pwl(edges, vdd=f'{vdd:g}')})",
        *static_levels(code, trimh, range_name, vdd),
        "nline in out trim4 trim3 trim2 trim1 trim0 trimh range vdd 0 line",
        f".model line gyre_line {card}",
        "cload out 0 10f",
        ".control",
        "save v(in) v(out)" + "".join(f" {MODEL_NODE.format(node)}" for node in probes),
        until,
        f"tran {step:.4f}n {stop:.3f}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(in) v(out)" + "".join(f' "{MODEL_NODE.format(node)}"' for node in probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def search_deck(name, params, vdd, range_name, image, stop_ns=SEARCH_NS):
    # trim_sar from reset with range_ext held, tap 16 of the model on its tap input
    line_nodes = {"in_line": "in", "trimh": "trimh", "range_line": "range", "done": "done",
                  **{f"trim{bit}": f"trim{bit}" for bit in range(5)}}
    card = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    lines = [
        f"* {name}",
        f".option {OPTIONS}",
        f"vdd vdd 0 {vdd:g}",
        f"vrst rst_n 0 pwl({edges_pwl([(RESET_NS, 1)], vdd=f'{vdd:g}')})",
        f"vrange range_ext 0 {vdd * RANGES[range_name]:g}",
        "vin in_ext 0 0",
        *logic_lines(image, ["rst_n", "range_ext", "in_ext", "out"],
                     [line_nodes.get(name) for name in WRAPPER_OUTPUTS], vdd),
        "nline in out trim4 trim3 trim2 trim1 trim0 trimh range vdd 0 line",
        f".model line gyre_line {card}",
        "cload out 0 10f",
        *[f".meas tran {node}_end find v({node}) at={stop_ns - 100:.0f}n" for node in SEARCH_LEVELS],
        ".control",
        "save" + "".join(f" v({node})" for node in SEARCH_LEVELS),
        f"tran 10n {stop_ns:.0f}n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_search(folder, osdi, params, vdd, range_name):
    """The code that trim_sar stores for the range, searching the model in d_cosim."""
    folder = pathlib.Path(folder) / "trim_sar"
    image = compile_logic(folder, "trim_sar_cosim", [WRAPPER, TRIM_SAR])
    name = "search"
    run_ngspice(folder, name, search_deck(name, params, vdd, range_name, image), osdi,
                lambda log: cosim_failure(log, failure_of))
    levels = measures((folder / f"{name}.log").read_text(), [f"{node}_end" for node in SEARCH_LEVELS])
    levels = {key[:-4]: value for key, value in levels.items()}
    if levels["done"] < 0.9 * vdd:
        raise MeasurementError(f"trim_sar not done {SEARCH_NS / 1e6:g} ms after reset")
    if levels["trimh"] < 0.9 * vdd or abs(levels["range"] - vdd * RANGES[range_name]) > 0.1 * vdd:
        raise MeasurementError(f"trimh at {levels['trimh']:g} V, range at {levels['range']:g} V after the search")
    return code_of(levels, vdd)


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise SimulationError("openvaf is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    osdi = (folder / "gyre_line.osdi").resolve()
    result = subprocess.run(["nice", "-n", "19", "openvaf", str(SOURCE), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode or not osdi.is_file():
        raise SimulationError(f"openvaf failed on {SOURCE}: {result.stdout}{result.stderr}")
    return osdi


def run_model(folder, osdi, params, vdd, code, trimh, range_name, falling=True, probes=()):
    name = f"model_code{code:02d}_{trimh}" + ("" if falling else "_rise")
    folder = pathlib.Path(folder) / name
    run_ngspice(folder, name, model_deck(name, params, vdd, code, trimh, range_name, falling, probes), osdi)
    signals = {"out": "v(out)", **{node: f'"{MODEL_NODE.format(node)}"' for node in probes}}
    table = read_table(folder / f"{name}.txt", ["v(in)", *signals.values()])
    fall = (LAUNCH_NS + HIGH_SPAN * nominal_ns(TAPS, range_name) - 1) * 1e-9
    delays = {}
    for key, signal in signals.items():
        for edge, start in (("rise", 0.0), ("fall", fall))[:2 if falling else 1]:
            delay = 1e9 * edge_delay(table["time"], table["v(in)"], table[signal], vdd, edge, start=start)
            delays[edge if key == "out" else (key, edge)] = delay
    return delays


# runs

class ModelBench:
    def __init__(self, header, vdd, folder, range_name, jobs=1):
        self.header = header
        self.vdd = vdd
        self.folder = pathlib.Path(folder)
        self.range_name = range_name
        self.jobs = max(1, min(2, jobs))
        self.line = Line(header, vdd, self.folder / "transistor", range_name, 1)
        self.osdi = compile_model(self.folder / "osdi")
        self.params = None

    def transistor(self, code, trimh):
        # tap 16 at OUT and the c19 and c20 nodes, from the same run
        nominal = nominal_ns(TAPS, self.range_name)
        fall = LAUNCH_NS + HIGH_SPAN * nominal
        stop = fall + FALL_LIMIT * nominal
        name = f"tap16_code{code:02d}_{trimh}"
        until = f"stop when time > {fall + EDGE_NS:.3f}n when v(out) < {0.1 * self.vdd:.4f}" + "".join(
            f" when v({probe}) < {0.1 * self.vdd:.4f}" for probe in PROBES)
        table = self.line.simulate(name, self.line.deck(name, TAPS, code, trimh, stop, fall, PROBES, until), PROBES)

        starts = {"rise": 0.0, "fall": (fall - 1) * 1e-9}
        delays, arrivals, chain = {}, {}, {"t10": 0.0, "t19": 0.0}
        for edge, start in starts.items():
            delays[edge] = 1e9 * edge_delay(table["time"], table["v(in)"], table["v(out)"], self.vdd, edge, start)
            arrive = {probe: edge_delay(table["time"], table["v(in)"], table[f"v({probe})"], self.vdd, edge, start)
                      for probe in PROBES}
            chain["t10"] += 0.5 * (arrive["xdut.n10"] - arrive["xdut.n9"])
            chain["t19"] += 0.5 * (arrive["xdut.n19"] - arrive["xdut.n18"])
            arrivals.update({(int(probe[6:]), edge): 1e9 * value for probe, value in arrive.items()})
            for probe in PROBES[2:]:
                chain[f"s{probe[6:]}_{edge}"] = edge_slope(table["time"], table[f"v({probe})"], self.vdd, edge, start)
        return delays, arrivals, chain

    def trips(self, code, trimh, slope):
        folder = self.folder / f"{TRIP_DECK}_code{code:02d}"
        run_ngspice(folder, TRIP_DECK, trip_deck(self.header, self.vdd, code, trimh, self.range_name, slope))
        table = read_table(folder / f"{TRIP_DECK}.txt", ["v(tap)", "v(out)"])
        return trip_points(table["time"], table["v(tap)"], table["v(out)"], self.vdd)

    def model(self, code, trimh, falling=True, probes=()):
        return run_model(self.folder / "model", self.osdi, self.params, self.vdd, code, trimh, self.range_name,
                         falling, probes)

    def calibrate(self, code, trimh, ratios, chain):
        # the model's own c10 and c19 against the transistors', a fixed number of rounds
        for _ in range(CALIBRATION_ROUNDS):
            nodes = self.model(code, trimh, probes=(9, 10, 18, 19))
            model = {key: 0.5e-9 * sum(nodes[last, edge] - nodes[first, edge] for edge in ("rise", "fall"))
                     for key, first, last in (("t10", 9, 10), ("t19", 18, 19))}
            self.params = calibrated(self.params, ratios, chain, model)
        return model

    def search(self):
        return run_search(self.folder, self.osdi, self.params, self.vdd, self.range_name)

    def sweep(self):
        with concurrent.futures.ThreadPoolExecutor(self.jobs) as pool:
            futures = {code: pool.submit(self.model, code, 1) for code in range(32)}
            return {code: future.result() for code, future in futures.items()}


def best_code(delays, range_name, edges=("rise", "fall")):
    if not delays:
        raise MeasurementError("no codes to rank")
    nominal = nominal_ns(TAPS, range_name)
    return min(delays, key=lambda code: max(abs(error_pct(delays[code][edge], nominal)) for edge in edges))


EXTRACTED = ROOT / "build" / "extracted" / "chain_merged.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_line")
    parser.add_argument("--range", dest="range_name", choices=sorted(RANGES), required=True)
    parser.add_argument("--corner", default=None, help="outside sign-off: a corner of ladder.line")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--no-sweep", dest="sweep", action="store_false")
    args = parser.parse_args(argv)
    begin = time.time()

    try:
        if args.corner is None:
            header, vdd = signoff_header()
            corner = os.environ.get("SIGNOFF_CORNER")
            folder = pathlib.Path(args.folder or os.environ.get("SIGNOFF_DIR", "."))
        else:
            # the drawn chain with its fingers merged, as sign-off simulates it (make extract)
            if not EXTRACTED.is_file():
                raise SimulationError(f"{EXTRACTED.relative_to(ROOT)} is missing; make extract writes it")
            header, vdd = kit_header(args.corner, EXTRACTED)
            corner = args.corner
            folder = pathlib.Path(args.folder or ROOT / "build" / "model" / f"{corner}_{args.range_name}")
            if folder.exists():
                shutil.rmtree(folder)
        if corner not in CORNERS:
            raise SimulationError(f"corner {corner!r} is not tt, ss or ff")

        bench = ModelBench(header, vdd, folder, args.range_name, args.jobs)
        code = typical_code(args.range_name)
        ratios = cell_ratios((ROOT / "cells" / "chain.spice").read_text())

        # transistors, the fit from c10, c19, c20 and the schmitt alone, then the model matched on c10 and c19
        transistor, arrivals, chain = bench.transistor(code, 1)
        slope = 0.5 * (chain["s20_rise"] + chain["s20_fall"])
        trips = bench.trips(code, 1, slope)
        bench.params = fit_parameters(vdd, args.range_name, code, 1, ratios, chain, trips)

        # the schmitt's trip points at the ends of the span, each run at its own node slope
        for end in TRIP_CODES:
            high, low = bench.trips(end, 1, slope * (N0 + end + 0.5) / (N0 + code + 0.5))
            bench.params.update({f"vhigh{end}": high, f"vlow{end}": low})
        bench.params["count_fit"] = code + 0.5
        bench.calibrate(code, 1, ratios, chain)
        (folder / "model_params.txt").write_text("".join(f"{key} = {value:.6g}\n" for key, value in
                                                         bench.params.items()))
        for key in ("ip20", "csel", "vw", "vhigh", "vlow", "vhigh0", "vlow0", "vhigh31", "vlow31", "r1", "r5", "r10"):
            print(f"fit_{key} = {bench.params[key]:.6g}")
        print(f"c10_ns = {1e9 * chain['t10']:.3f}")
        print(f"c19_ns = {1e9 * chain['t19']:.3f}")

        model = bench.model(code, 1, probes=(10, 18, 20))
        for edge in ("rise", "fall"):
            print(f"tap16_{edge}_ns = {transistor[edge]:.3f}")
            print(f"model_tap16_{edge}_ns = {model[edge]:.3f}")
            for node in (10, 18, 20):
                print(f"n{node}_{edge}_ns = {arrivals[node, edge]:.3f}")
                print(f"model_n{node}_{edge}_ns = {model[node, edge]:.3f}")
        errors = [tap16_error_pct(model, transistor)]
        print(f"tap16_fit_code_err_pct = {errors[0]:.3f}")

        if args.sweep:
            swept = bench.sweep()
            best = best_code(swept, args.range_name)
            searched = bench.search()
            print(f"best_code = {best}")
            print(f"best_rise_code = {best_code(swept, args.range_name, edges=('rise',))}")
            print(f"search_code = {searched}")
            print(f"code_error = {abs(searched - best)}")

            # the model against the transistors again at the code that trim_sar settles on
            if searched != code:
                transistor = bench.transistor(searched, 1)[0]
                for edge in ("rise", "fall"):
                    print(f"searched_tap16_{edge}_ns = {transistor[edge]:.3f}")
                    print(f"searched_model_tap16_{edge}_ns = {swept[searched][edge]:.3f}")
                errors.append(tap16_error_pct(swept[searched], transistor))
                print(f"tap16_search_code_err_pct = {errors[-1]:.3f}")
        print(f"tap16_err_pct = {max(errors):.3f}")
    except (SimulationError, MeasurementError, CosimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"bench_s = {time.time() - begin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
