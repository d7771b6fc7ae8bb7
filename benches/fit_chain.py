import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladder.delays import TAPS, nominal_ns
from ladder.line import Line, kit_header, table_lines

CHAIN = ROOT / "cells" / "chain.spice"
CELL = re.compile(r"^(xc(\d+) .*? gyre_cell) wn=([\d.]+)u nn=(\d+) wp1=([\d.]+)u wp2=([\d.]+)u np=(\d+)$", re.M)
# damping: a cell's delay follows about the 0.65 power of its width here, and each pmos sets half an edge
SCALE_POWER = 0.65
SKEW_POWER = 0.7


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


def cells_of_tap(tap):
    return [1, 2, 3, 4, 5] if tap == 1 else [tap + 4]


def update(cells, delays, range_name):
    previous = {"rise": 0.0, "fall": 0.0}
    for tap in range(1, TAPS + 1):
        target = nominal_ns(tap, range_name) - (nominal_ns(tap - 1, range_name) if tap > 1 else 0.0)
        rise = delays[tap]["rise"] - previous["rise"]
        fall = delays[tap]["fall"] - previous["fall"]
        previous = delays[tap]
        scale = ((rise + fall) / 2 / target) ** SCALE_POWER
        skew = (rise / fall) ** SKEW_POWER
        for index in cells_of_tap(tap):
            cell = cells[index]
            cell["wn"] *= scale
            cell["wp1"] *= scale / skew
            cell["wp2"] *= scale * skew
    return cells


def main():
    parser = argparse.ArgumentParser(prog="fit_chain.py")
    parser.add_argument("--rounds", type=int, default=3)
    parser.add_argument("--code", type=int, default=12)
    parser.add_argument("--jobs", type=int, default=7)
    args = parser.parse_args()

    header, vdd = kit_header("tt")
    for round_number in range(1, args.rounds + 1):
        line = Line(header, vdd, ROOT / "build" / "fit" / f"round{round_number}", "slow", args.jobs)
        delays = line.all_taps(args.code, 1, scale=1.6 if round_number == 1 else 1.3)
        print(f"round {round_number}")
        for text in table_lines(delays, "slow", args.code, 1):
            print(text)
        text = CHAIN.read_text()
        CHAIN.write_text(write_cells(text, update(read_cells(text), delays, "slow")))
        sys.stdout.flush()


if __name__ == "__main__":
    main()
