import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

from .delays import TAPS, edge_delay, error_pct, nominal_ns, step_pct, worst
from .schedule import EDGE_NS, HIGH_SPAN, edges_pwl
from .search import is_late, mean_search
from .waveform import MeasurementError, read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "passives": "typ"},
    "ss": {"process": "ss", "vdd": 1.08, "temp": 0, "passives": "wcs"},
    "ff": {"process": "ff", "vdd": 1.32, "temp": 70, "passives": "bcs"},
}
# passives and supply crossed against transistors, run outside sign-off
CROSSINGS = {
    "ss_bcs": {"process": "ss", "vdd": 1.08, "temp": 0, "passives": "bcs"},
    "ff_wcs": {"process": "ff", "vdd": 1.32, "temp": 70, "passives": "wcs"},
    "ff_lowv": {"process": "ff", "vdd": 1.08, "temp": 70, "passives": "bcs"},
    "ss_hot": {"process": "ss", "vdd": 1.08, "temp": 70, "passives": "wcs"},
    "ff_cold": {"process": "ff", "vdd": 1.32, "temp": 0, "passives": "bcs"},
    "sf_lowv": {"process": "sf", "vdd": 1.08, "temp": 27, "passives": "typ"},
    "sf_highv": {"process": "sf", "vdd": 1.32, "temp": 27, "passives": "typ"},
    "fs_lowv": {"process": "fs", "vdd": 1.08, "temp": 27, "passives": "typ"},
    "fs_highv": {"process": "fs", "vdd": 1.32, "temp": 27, "passives": "typ"},
}
RANGES = {"slow": 0, "fast": 1}
MID_CODE = 16
LAUNCH_NS = 50.0
# a run ends once OUT has fallen, and fails if that has not happened this many nominal delays after IN fell
FALL_LIMIT = 2.0
# step limit per nominal delay: 200 moves a delay by under 0.3 % against 800 at half the time, and the
# cap keeps ngspice off steps across the output edge (77 ns steps stopped tap 16)
STEPS = 200
MAX_STEP_NS = 10.0
CELLS = ("bias_dac", "chain", "tap_mux", "out_schmitt")
OPTIONS = "method=gear reltol=1e-4 itl4=100"


class SimulationError(Exception):
    pass


def typical_code(range_name):
    text = (ROOT / "benches" / "typical_code.inc").read_text()
    match = re.search(rf"^\.param code_{range_name}=(\d+)$", text, re.M)
    if match is None:
        raise SimulationError(f"benches/typical_code.inc has no code for the {range_name} range")
    return int(match.group(1))


def stdcell_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(pdk, KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not path.is_file():
        raise SimulationError(f"missing kit file {path}")
    return path


def kit_header(corner_name, chain=None):
    known = {**CORNERS, **CROSSINGS}
    if corner_name not in known:
        raise SimulationError(f"unknown corner {corner_name!r}, expected one of {', '.join(known)}")
    corner = known[corner_name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    models = pathlib.Path(pdk, KIT, "libs.tech/ngspice/models")
    cells = stdcell_library()
    for path in (models / "cornerMOSlv.lib", models / "cornerCAP.lib"):
        if not path.is_file():
            raise SimulationError(f"missing kit file {path}")
    return [
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerCAP.lib cap_{corner['passives']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".option {OPTIONS}",
        f".include {cells}",
        *[f".include {chain}" if name == "chain" and chain else f".include {ROOT}/cells/{name}.spice"
          for name in CELLS],
    ], corner["vdd"]


# a failed operating point falls back to a transient start, which leaves the bias lines unsettled
# the most specific reason first, since a stopped run also prints a general error
FAILURES = ("Timestep too small", "Transient op started", "simulation(s) aborted", "Fatal", "Error:")


def failure_of(log):
    for word in FAILURES:
        if word.lower() in log.lower():
            return word.rstrip(":").lower()
    return None


def spiceinit(folder):
    pdk = os.environ["PDK_ROOT"]
    osdi = sorted(pathlib.Path(pdk, KIT, "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("no compiled device models under the kit's ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


class Line:
    def __init__(self, header, vdd, folder, range_name, jobs=4):
        if range_name not in RANGES:
            raise SimulationError(f"unknown range {range_name!r}, expected slow or fast")
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on PATH")
        self.header = header
        self.vdd = vdd
        self.folder = pathlib.Path(folder)
        self.range_name = range_name
        self.jobs = max(1, jobs)
        self.trials = {}
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, name, tap, code, trimh, stop_ns, fall_ns=None, probes=(), until=None):
        select = tap - 1
        step = min(nominal_ns(tap, self.range_name) / STEPS, MAX_STEP_NS)
        vdd = "{vdd}"
        edges = [(LAUNCH_NS, 1)] + ([(fall_ns, 0)] if fall_ns is not None else [])
        lines = [
            f"* {name}",
            *self.header,
            f".include {ROOT}/cells/gyre_ladder.spice",
            f".param code={code} trimh={trimh} rng={RANGES[self.range_name]}",
            f".include {ROOT}/benches/fixture.inc",
            f"vin in_src 0 pwl({edges_pwl(edges)})",
            *[f"vsel{bit} sel{bit}_src 0 {vdd if (select >> bit) & 1 else 0}" for bit in (3, 2, 1, 0)],
            ".control",
            "save v(in) v(out)" + "".join(f" v({node})" for node in probes),
            *([until] if until else []),
            f"tran {step:.4f}n {stop_ns:.3f}n",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {name}.txt v(in) v(out)" + "".join(f" v({node})" for node in probes),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def simulate(self, name, text, probes=()):
        run = self.folder / name
        run.mkdir(parents=True, exist_ok=True)
        spiceinit(run)
        reason = self.run_deck(run, name, text)
        if reason:
            raise SimulationError(f"ngspice failed in {run} ({reason}), see {name}.log")
        return read_table(run / f"{name}.txt", ["v(in)", "v(out)", *[f"v({node})" for node in probes]])

    @staticmethod
    def run_deck(run, name, text):
        (run / f"{name}.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (run / f"{name}.log").write_text(log)
        return failure_of(log) or (f"exit status {result.returncode}" if result.returncode else None)

    def tap_delays(self, tap, code, trimh, probes=()):
        nominal = nominal_ns(tap, self.range_name)
        fall = LAUNCH_NS + HIGH_SPAN * nominal
        stop = fall + FALL_LIMIT * nominal
        name = f"tap{tap:02d}_code{code:02d}_{trimh}"
        # probed chain nodes must have fallen too, since the schmitt's lower trip need not lie below vdd/2
        until = f"stop when time > {fall + EDGE_NS:.3f}n when v(out) < {0.1 * self.vdd:.4f}" + "".join(
            f" when v({probe}) < {0.1 * self.vdd:.4f}" for probe in probes)
        table = self.simulate(name, self.deck(name, tap, code, trimh, stop, fall, probes, until), probes)

        # the rising edge must be through before IN falls, or the falling delay means nothing
        rise = edge_delay(table["time"], table["v(in)"], table["v(out)"], self.vdd, "rise")
        if LAUNCH_NS * 1e-9 + rise > fall * 1e-9:
            raise MeasurementError(f"tap {tap} code {code}: OUT rose {1e9 * rise:.1f} ns after IN, "
                                   f"after IN had fallen")
        delays = {}
        outputs = {"": "v(out)", **{f"{probe}_": f"v({probe})" for probe in probes}}
        for prefix, signal in outputs.items():
            for edge, start in (("rise", 0.0), ("fall", (fall - 1) * 1e-9)):
                delays[prefix + edge] = 1e9 * edge_delay(
                    table["time"], table["v(in)"], table[signal], self.vdd, edge, start=start)
        return delays

    def all_taps(self, code, trimh, probes=None):
        with concurrent.futures.ThreadPoolExecutor(self.jobs) as pool:
            futures = {tap: pool.submit(self.tap_delays, tap, code, trimh, probes(tap) if probes else ())
                       for tap in range(1, TAPS + 1)}
            return {tap: future.result() for tap, future in futures.items()}

    def trial(self, code):
        # one run as trim_sar's trial: IN high for twice the nominal delay, the run ending once the counter
        # after the falling edge has ended or OUT has fallen
        if code in self.trials:
            return self.trials[code]
        nominal = nominal_ns(TAPS, self.range_name)
        fall = LAUNCH_NS + HIGH_SPAN * nominal
        name = f"search_code{code:02d}"
        until = f"stop when time > {fall + EDGE_NS:.3f}n when v(out) < {0.1 * self.vdd:.4f}"
        stop = fall + EDGE_NS + 1.02 * nominal
        table = self.simulate(name, self.deck(name, TAPS, code, 0, stop, fall, until=until))
        late = {}
        for edge, start in (("rise", 0.0), ("fall", (fall - 1) * 1e-9)):
            try:
                delay = edge_delay(table["time"], table["v(in)"], table["v(out)"], self.vdd, edge, start) * 1e9
            except MeasurementError:
                late[edge] = True
            else:
                late[edge] = is_late(delay, nominal)
        self.trials[code] = late
        return late

    def search(self):
        self.trials = {}
        return mean_search(lambda code: self.trial(code)["rise"], lambda code: self.trial(code)["fall"])


def errors_of(delays, range_name):
    return {(tap, edge): error_pct(value, nominal_ns(tap, range_name))
            for tap, pair in delays.items() for edge, value in pair.items()}


def steps_of(delays):
    steps = []
    for edge in ("rise", "fall"):
        steps += step_pct([delays[tap][edge] for tap in range(1, TAPS + 1)])
    return min(steps), max(steps)


def table_lines(delays, range_name, code, trimh):
    lines = [f"code {code} trimh {trimh}, {range_name} range", "tap  nominal_ns  rise_ns  rise_%  fall_ns  fall_%"]
    for tap in range(1, TAPS + 1):
        nominal = nominal_ns(tap, range_name)
        rise, fall = delays[tap]["rise"], delays[tap]["fall"]
        lines.append(f"{tap:3d} {nominal:10.1f} {rise:8.1f} {error_pct(rise, nominal):+7.2f} "
                     f"{fall:8.1f} {error_pct(fall, nominal):+7.2f}")
    return lines


def bench(line):
    mid = line.all_taps(MID_CODE, 0)
    for text in table_lines(mid, line.range_name, MID_CODE, 0):
        print(text)
    step_min, step_max = steps_of(mid)
    print(f"mid_err_pct = {abs(worst(errors_of(mid, line.range_name))[1]):.3f}")
    print(f"step_min_pct = {step_min:.3f}")
    print(f"step_max_pct = {step_max:.3f}")

    code = line.search()
    print(f"code = {code}")
    trimmed = line.all_taps(code, 1)
    for text in table_lines(trimmed, line.range_name, code, 1):
        print(text)
    print(f"trim_err_pct = {abs(worst(errors_of(trimmed, line.range_name))[1]):.3f}")


def signoff_header():
    paths = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(variable)
        if not value or not pathlib.Path(value).is_file():
            raise SimulationError(f"{variable} does not name a file")
        paths.append(value)
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise SimulationError("SIGNOFF_VDD is not set")
    # the bench's own buffers come from the kit library; its copies of cells in the netlist are ignored
    return [f".include {path}" for path in paths] + [f".include {stdcell_library()}"], float(vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ladder.line")
    parser.add_argument("job", choices=("bench", "sim", "trim"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--range", dest="range_name", default="slow")
    parser.add_argument("--trim", default="auto")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("GYRE_JOBS", "4")))
    args = parser.parse_args(argv)

    try:
        if args.job == "bench":
            header, vdd = signoff_header()
            folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
        else:
            header, vdd = kit_header(args.corner)
            folder = args.folder or ROOT / "build" / "sim" / f"{args.corner}_{args.range_name}_{args.trim}"
            if pathlib.Path(folder).exists():
                shutil.rmtree(folder)
            corner = {**CORNERS, **CROSSINGS}[args.corner]
            print(f"{args.corner}: {corner['process']} {vdd} V {corner['temp']} C, {corner['passives']} passives, "
                  f"{args.range_name} range")
        line = Line(header, vdd, pathlib.Path(folder) / "runs", args.range_name, args.jobs)

        if args.job == "bench":
            bench(line)
        elif args.job == "trim":
            print(f"code = {line.search()}")
        else:
            if args.trim == "auto":
                code = line.search()
            elif args.trim.isdigit() and 0 <= int(args.trim) <= 31:
                code = int(args.trim)
            else:
                raise SimulationError(f"TRIM={args.trim} is not auto or a code from 0 to 31")
            delays = line.all_taps(code, 1)
            for text in table_lines(delays, args.range_name, code, 1):
                print(text)
            key, value = worst(errors_of(delays, args.range_name))
            print(f"worst: tap {key[0]} {key[1]} {value:+.2f} %")
    except (SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
