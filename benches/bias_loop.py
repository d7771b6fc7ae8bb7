import argparse
import cmath
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ladder.line import (CORNERS, CROSSINGS, RANGES, SimulationError, failure_of, kit_header, signoff_header,  # noqa: E402
                         spiceinit)
from ladder.waveform import MeasurementError  # noqa: E402

SOURCE = ROOT / "cells" / "bias_dac.spice"
RECORD = ROOT / "runs" / "bias_loop.csv"
FOLLOWER = re.compile(r"^(xfol\s+VDD\s+)IREF(\s+ref\s+VSS\s.*)$", re.M)
SUBCKT = re.compile(r"^\.subckt\s+bias_dac\s.*?^\.ends\b[^\n]*$", re.M | re.S | re.I)
CODE = 16


def open_loop(text):
    """bias_dac with the reference loop cut at the follower's gate, which is fed from IREF through an inductor
    that passes the operating point only and takes the test signal through a capacitor."""
    if len(FOLLOWER.findall(text)) != 1:
        raise SimulationError(f"{SOURCE.name} has no single follower 'xfol VDD IREF ref VSS'")
    cut = FOLLOWER.sub(r"\1gate_cut\2", text)
    lines = cut.splitlines()
    end = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(end) != 1:
        raise SimulationError(f"{SOURCE.name} has {len(end)} .ends lines")
    lines[end[0]:end[0]] = ["lcut IREF gate_cut 1e12", "ccut gate_cut inject 1", "vinject inject VSS dc 0 ac 1"]
    return "\n".join(lines) + "\n"


def cut_netlist(text):
    """A whole netlist with bias_dac's reference loop cut, the other blocks as they are."""
    blocks = SUBCKT.findall(text)
    if len(blocks) != 1:
        raise SimulationError(f"the netlist has {len(blocks)} bias_dac subcircuits, expected one")
    return text.replace(blocks[0], open_loop(blocks[0]).rstrip("\n"))


def deck(name, header, range_name):
    lines = [f"* {name}", *header,
             f".include {ROOT}/cells/gyre_ladder.spice",
             f".param code={CODE} trimh=0 rng={RANGES[range_name]}",
             f".include {ROOT}/benches/fixture.inc",
             # a starting guess at the bench current node, without which the operating point of the schematic
             # line fails at ss in the fast range and the ac sweep has none
             ".nodeset v(iref)=0.45",
             "vin in_src 0 0",
             *[f"vsel{bit} sel{bit}_src 0 {{vdd}}" for bit in (3, 2, 1, 0)],
             ".control",
             "ac dec 40 1 1meg",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata {name}.txt real(v(iref)) imag(v(iref)) real(v(xdut.xbias.gate_cut)) imag(v(xdut.xbias.gate_cut))",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, names):
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error
    if not lines or lines[0][0] != "frequency":
        raise MeasurementError(f"{path}: no header starting with 'frequency'")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}, line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            for name, field in zip(header, fields):
                columns[name].append(float(field))
        except ValueError as error:
            raise MeasurementError(f"{path}, line {number}: not a number") from error
    return columns


def margins(frequency, returned, injected):
    """Loop gain T = -returned / injected; the unity-gain frequency (Hz), the phase margin (degrees) and the
    gain at the lowest frequency (dB)."""
    if len(frequency) < 2 or len(frequency) != len(returned) or len(returned) != len(injected):
        raise MeasurementError("the sweep has fewer than two points or unequal columns")
    gain = [-r / i for r, i in zip(returned, injected)]
    magnitude = [abs(value) for value in gain]
    if not magnitude[0] > 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz is not above one")
    if abs(cmath.phase(gain[0])) > math.pi / 2:
        raise MeasurementError(f"loop gain at {frequency[0]:g} Hz has a phase of "
                               f"{math.degrees(cmath.phase(gain[0])):.0f} degrees: the feedback is not negative")
    for index in range(1, len(gain)):
        if magnitude[index] <= 1 < magnitude[index - 1]:
            # log interpolation of the crossing, and the phase unwrapped from the lowest frequency
            share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
            unity = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) -
                                                                        math.log(frequency[index - 1])))
            phases = unwrapped([math.degrees(cmath.phase(value)) for value in gain[:index + 1]])
            phase = phases[-2] + share * (phases[-1] - phases[-2])
            return unity, 180.0 + phase, 20 * math.log10(magnitude[0])
    raise MeasurementError("the loop gain never falls through one")


def unwrapped(phases):
    result = [phases[0]]
    for phase in phases[1:]:
        step = phase - result[-1]
        step -= 360.0 * round(step / 360.0)
        result.append(result[-1] + step)
    return result


def run(folder, corner, range_name, netlist=None):
    """The loop at a corner of the project's own (kit header, cells/ as written), or at the sign-off corner with
    the blocks of sign-off's netlist when netlist names it."""
    name = f"bias_loop_{corner}_{range_name}"
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    if netlist is None:
        # the kit's cells and every block but bias_dac from cells/, and the cut bias_dac
        header, _ = kit_header(corner)
        header = [line for line in header if not line.endswith("/bias_dac.spice")]
        (folder / f"{name}_bias_dac.spice").write_text(open_loop(SOURCE.read_text()))
        header.append(f".include {name}_bias_dac.spice")
    else:
        header, _ = signoff_header()
        (folder / f"{name}_netlist.spice").write_text(cut_netlist(pathlib.Path(netlist).read_text()))
        header = [f".include {name}_netlist.spice" if line == f".include {netlist}" else line for line in header]
    (folder / f"{name}.sp").write_text(deck(name, header, range_name))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    reason = failure_of(log) or (f"exit status {result.returncode}" if result.returncode else None)
    if reason:
        raise SimulationError(f"ngspice failed in {folder} ({reason})")
    columns = ["real(v(iref))", "imag(v(iref))", "real(v(xdut.xbias.gate_cut))", "imag(v(xdut.xbias.gate_cut))"]
    table = read_sweep(folder / f"{name}.txt", columns)
    returned = [complex(a, b) for a, b in zip(table[columns[0]], table[columns[1]])]
    injected = [complex(a, b) for a, b in zip(table[columns[2]], table[columns[3]])]
    return margins(table["frequency"], returned, injected)


def bench():
    """Sign-off's corner: the worse phase margin of the two ranges, on sign-off's netlist."""
    corner = os.environ.get("SIGNOFF_CORNER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not corner or not netlist:
        print("error: SIGNOFF_CORNER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    margins_by_range = {}
    for range_name in RANGES:
        try:
            unity, margin, gain = run(folder, corner, range_name, netlist)
        except (SimulationError, MeasurementError) as error:
            print(f"error: {range_name} range: {error}", file=sys.stderr)
            return 1
        print(f"{range_name}_unity_khz = {unity / 1e3:.3f}")
        print(f"{range_name}_gain_db = {gain:.1f}")
        print(f"{range_name}_margin_deg = {margin:.2f}")
        margins_by_range[range_name] = margin
    print(f"phase_margin_deg = {min(margins_by_range.values()):.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bias_loop.py")
    parser.add_argument("job", nargs="?", choices=("sweep", "bench"), default="sweep")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build" / "bias_loop")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.job == "bench":
        return bench()
    cases = [(corner, range_name) for corner in {**CORNERS, **CROSSINGS} for range_name in RANGES]
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max(1, min(2, args.jobs))) as pool:
        futures = {case: pool.submit(run, args.folder, *case) for case in cases}
        for (corner, range_name), future in futures.items():
            try:
                unity, margin, gain = future.result()
            except (SimulationError, MeasurementError) as error:
                print(f"{corner} {range_name}: error: {error}", file=sys.stderr)
                rows.append([corner, range_name, "", "", "", f"failed: {error}"])
                continue
            print(f"{corner} {range_name}: unity {unity / 1e3:.2f} kHz, phase margin {margin:.1f} degrees, "
                  f"low-frequency gain {gain:.1f} dB")
            rows.append([corner, range_name, f"{unity / 1e3:.3f}", f"{margin:.1f}", f"{gain:.1f}", "ok"])
    with open(RECORD, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "range", "unity_khz", "phase_margin_deg", "gain_db", "status"])
        writer.writerows(rows)
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 1 if any(row[-1] != "ok" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
