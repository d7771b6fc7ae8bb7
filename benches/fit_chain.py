import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladder.delays import TAPS, nominal_ns
from ladder.line import Line, kit_header, table_lines, typical_code

CHAIN = ROOT / "cells" / "chain.spice"
# bench copies of chain cells: instance prefix to chain cell
COPIES = {ROOT / "benches" / "cell.sp": {"xs": 20, "xf": 5}, ROOT / "benches" / "leakage.sp": {"xcell": 20}}
COPY = re.compile(r"^((x[a-z]+)\d* .*? gyre_cell) .*$", re.M)
CELL = re.compile(r"^(xc(\d+) .*? gyre_cell) wn=([\d.]+)u nn=(\d+) wp1=([\d.]+)u wp2=([\d.]+)u np=(\d+)$", re.M)
# a tap's own delay, its cell and the mux and schmitt path after it, follows the cell's width at
# about the -0.7 power, because the starvers' junctions load the nodes, so steps stop a little short
SCALE_POWER = 1.2
# each pmos starver sets about half of one edge
SKEW_POWER = 1.2
# share of the wanted change that a damped step is expected to give
MOVE_SHARE = 0.85


def read_cells(text):
    return {int(m.group(2)): {"wn": float(m.group(3)), "wp1": float(m.group(5)), "wp2": float(m.group(6))}
            for m in CELL.finditer(text)}


def write_cells(text, cells):
    def line(match):
        cell = cells[int(match.group(2))]
        nn = max(1, round(cell["wn"] / 0.5))
        np = max(1, math.ceil(max(cell["wp1"], cell["wp2"]) / 4.5 - 1e-9))
        return (f"{match.group(1)} wn={cell['wn']:.3f}u nn={nn} wp1={cell['wp1']:.2f}u "
                f"wp2={cell['wp2']:.2f}u np={np}")
    return CELL.sub(line, text)


def cell_parameters(match):
    return " ".join(match.group(0).split()[-5:])


def sync_copies():
    parameters = {int(m.group(2)): cell_parameters(m) for m in CELL.finditer(CHAIN.read_text())}
    for path, prefixes in COPIES.items():
        def line(match):
            if match.group(2) not in prefixes:
                raise SystemExit(f"{path.name}: no chain cell for {match.group(1)}")
            return f"{match.group(1)} {parameters[prefixes[match.group(2)]]}"
        path.write_text(COPY.sub(line, path.read_text()))


def cells_of_tap(tap):
    return [1, 2, 3, 4, 5] if tap == 1 else [tap + 4]


def probes_of(tap):
    # the nodes before and after the tap's own cells
    return ("xdut.n5",) if tap == 1 else (f"xdut.n{tap + 3}", f"xdut.n{tap + 4}")


def update(cells, delays, range_name):
    # cumulative: each tap aims at its nominal from where the cells before it are expected to move the node
    moved = {"rise": 0.0, "fall": 0.0}
    for tap in range(1, TAPS + 1):
        ratios = {}
        for edge in ("rise", "fall"):
            times = delays[tap]
            before = 0.0 if tap == 1 else times[f"xdut.n{tap + 3}_{edge}"]
            after = times[f"xdut.n{tap + 4}_{edge}"]
            own = times[edge] - before
            wanted = nominal_ns(tap, range_name) - before - moved[edge]
            if not wanted > 0.2 * own:
                raise SystemExit(f"tap {tap} {edge}: wanted {wanted:.1f} ns of own delay {own:.1f} ns")
            ratios[edge] = own / wanted
            moved[edge] += (after - before) * (wanted / own - 1) * MOVE_SHARE
        scale = (ratios["rise"] * ratios["fall"]) ** (SCALE_POWER / 2)
        # tap 1 skews all five of its cells, so its edges move about 2.5 times as far
        skew = (ratios["rise"] / ratios["fall"]) ** (SKEW_POWER * (0.4 if tap == 1 else 1.0))
        for index in cells_of_tap(tap):
            cell = cells[index]
            cell["wn"] *= scale
            cell["wp1"] *= scale / skew
            cell["wp2"] *= scale * skew
    return cells


def main():
    parser = argparse.ArgumentParser(prog="fit_chain.py")
    parser.add_argument("--rounds", type=int, default=3)
    parser.add_argument("--code", type=int, default=typical_code("slow"))
    parser.add_argument("--jobs", type=int, default=7)
    parser.add_argument("--sync", action="store_true", help="only copy the chain's sizes into the cell benches")
    args = parser.parse_args()
    if args.sync:
        sync_copies()
        return

    header, vdd = kit_header("tt")
    for round_number in range(1, args.rounds + 1):
        line = Line(header, vdd, ROOT / "build" / "fit" / f"round{round_number}", "slow", args.jobs)
        delays = line.all_taps(args.code, 1, probes=probes_of)
        print(f"round {round_number}")
        for text in table_lines(delays, "slow", args.code, 1):
            print(text)
        text = CHAIN.read_text()
        CHAIN.write_text(write_cells(text, update(read_cells(text), delays, "slow")))
        sync_copies()
        sys.stdout.flush()


if __name__ == "__main__":
    main()
