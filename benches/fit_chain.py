import argparse
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladder.delays import TAPS, nominal_ns
from ladder.line import Line, kit_header, table_lines, typical_code

CHAIN = ROOT / "cells" / "chain.spice"
# bench copies of chain cells: instance prefix to chain cell
COPIES = {ROOT / "benches" / "cell.sp": {"xs20_": 20, "xf20_": 20, "xs5_": 5, "xf5_": 5, "xg5_": 5},
          ROOT / "benches" / "leakage.sp": {"xcell": 20}}
COPY = re.compile(r"^((x[a-z]+(?:\d+_)?)\d* .*? gyre_cell) .*$", re.M)
NAMED_COPY = re.compile(r"^(xc(\d+)_(?:fast|slow) .*? gyre_cell) .*$", re.M)
CELL = re.compile(r"^(xc(\d+) .*? gyre_cell) wn=([\d.]+)u nn=(\d+) wp=([\d.]+)u np=(\d+)((?: wi=\S+ wpi=\S+)?(?: li=\S+)?)$", re.M)
LOAD = re.compile(r"^xload .*? gyre_cell((?: \w+=\S+)*)[ \t]*$", re.M)
LOAD_COPY = re.compile(r"^(xload_cell_(?:fast|slow) .*? gyre_cell)(?: \w+=\S+)*[ \t]*$", re.M)
STARVER_LENGTH = re.compile(r"^xns1 .*? sg13_lv_nmos .*?\bl=(\S+)", re.M)
# starver finger of every cell and bias diode, the least width the kit draws
FINGER_N = 0.15
FINGER_P = 0.15
# a tap's own delay, its cell and the mux and schmitt path after it, follows the cell's width at
# about the -0.7 power, because the starvers' junctions load the nodes, so steps stop a little short;
# with two fingers per c20 current the early cells' junctions share charge with the node, their delay
# follows the width at about the -1.3 power, and --scale-power 0.7 keeps the steps from overshooting
SCALE_POWER = 1.2
# share of the wanted change that a damped step is expected to give
MOVE_SHARE = 0.85


def read_cells(text):
    return {int(m.group(2)): {"wn": float(m.group(3)), "wp": float(m.group(5)), "inner": m.group(7)}
            for m in CELL.finditer(text)}


def fingers(width, finger):
    # whole fingers of at least the nominal width, each on the 10 nm grid, so the drawn width
    # equals the netlist's and no finger falls under the kit's minimum
    count = max(1, math.floor(width / finger + 1e-6))
    return count, count * max(finger, round(width / count, 2))


def write_cells(text, cells):
    def line(match):
        cell = cells[int(match.group(2))]
        nn, wn = fingers(cell["wn"], FINGER_N)
        np, wp = fingers(cell["wp"], FINGER_P)
        return f"{match.group(1)} wn={wn:.2f}u nn={nn} wp={wp:.2f}u np={np}{match.group(7)}"
    return CELL.sub(line, text)


def cell_parameters(match):
    return " ".join(word for word in match.group(0).split() if "=" in word)


# the leakage bench's copy of a c20 nmos starver, which measures I_c20
SENSE = re.compile(r"^(xsense sense vctrln 0 0 sg13_lv_nmos) w=\S+ l=\S+ ng=\d+$", re.M)


def sync_copies():
    chain = CHAIN.read_text()
    matches = {int(m.group(2)): m for m in CELL.finditer(chain)}
    parameters = {index: cell_parameters(match) for index, match in matches.items()}
    length = STARVER_LENGTH.search(chain)
    load = LOAD.search(chain)
    if length is None or load is None:
        raise SystemExit(f"{CHAIN.name}: no nmos starver length or no load cell")
    leakage = ROOT / "benches" / "leakage.sp"
    sense = f"\\1 w={float(matches[20].group(3)):.2f}u l={length.group(1)} ng={matches[20].group(4)}"
    text, count = SENSE.subn(sense, leakage.read_text())
    if count != 1:
        raise SystemExit(f"{leakage.name}: no c20 starver copy to size")
    leakage.write_text(text)
    # the output_skew bench names its copies by chain cell and range
    skew = ROOT / "benches" / "output_skew.sp"
    text, count = NAMED_COPY.subn(lambda match: f"{match.group(1)} {parameters[int(match.group(2))]}", skew.read_text())
    if count == 0:
        raise SystemExit(f"{skew.name}: no chain cell copies")
    text, count = LOAD_COPY.subn(lambda match: match.group(1) + load.group(1), text)
    if count == 0:
        raise SystemExit(f"{skew.name}: no load cell copy")
    skew.write_text(text)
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


def read_targets(path):
    # tap and its target against nominal in %, one pair a line
    targets = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2 or not words[0].isdigit() or not 1 <= int(words[0]) <= TAPS:
            raise SystemExit(f"{path}:{number}: expected a tap from 1 to {TAPS} and a percentage")
        targets[int(words[0])] = float(words[1])
    return targets


def update(cells, delays, range_name, targets=None, power=SCALE_POWER):
    # cumulative: each tap aims at its nominal from where the cells before it are expected to move the node
    moved = {"rise": 0.0, "fall": 0.0}
    for tap in range(1, TAPS + 1):
        ratios = {}
        for edge in ("rise", "fall"):
            times = delays[tap]
            before = 0.0 if tap == 1 else times[f"xdut.n{tap + 3}_{edge}"]
            after = times[f"xdut.n{tap + 4}_{edge}"]
            own = times[edge] - before
            aim = nominal_ns(tap, range_name) * (1 + (targets or {}).get(tap, 0.0) / 100)
            wanted = aim - before - moved[edge]
            if not wanted > 0.2 * own:
                raise SystemExit(f"tap {tap} {edge}: wanted {wanted:.1f} ns of own delay {own:.1f} ns")
            ratios[edge] = own / wanted
            moved[edge] += (after - before) * (wanted / own - 1) * MOVE_SHARE
        scale = (ratios["rise"] * ratios["fall"]) ** (power / 2)
        for index in cells_of_tap(tap):
            cells[index]["wn"] *= scale
            cells[index]["wp"] *= scale
    return cells


def extracted_chain():
    # the drawn chain follows cells/chain.spice, so every round draws and extracts it again
    result = subprocess.run(["make", "--no-print-directory", "extract"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"make extract failed:\n{result.stdout}{result.stderr}")
    return ROOT / "build" / "extracted" / "chain_merged.spice"


def main():
    parser = argparse.ArgumentParser(prog="fit_chain.py")
    parser.add_argument("--rounds", type=int, default=3)
    parser.add_argument("--code", type=int, default=typical_code("slow"))
    parser.add_argument("--jobs", type=int, default=7)
    parser.add_argument("--sync", action="store_true", help="only copy the chain's sizes into the cell benches")
    parser.add_argument("--schematic", action="store_true", help="fit the schematic instead of the drawn chain")
    parser.add_argument("--targets", help="file of taps and their targets against nominal in %%")
    parser.add_argument("--scale-power", type=float, default=SCALE_POWER,
                        help="width change per delay error, as a power of own delay over wanted delay")
    args = parser.parse_args()
    if args.sync:
        sync_copies()
        return

    for round_number in range(1, args.rounds + 1):
        header, vdd = kit_header("tt", None if args.schematic else extracted_chain())
        line = Line(header, vdd, ROOT / "build" / "fit" / f"round{round_number}", "slow", args.jobs)
        delays = line.all_taps(args.code, 1, probes=probes_of)
        print(f"round {round_number}")
        for text in table_lines(delays, "slow", args.code, 1):
            print(text)
        text = CHAIN.read_text()
        CHAIN.write_text(write_cells(text, update(read_cells(text), delays, "slow", read_targets(args.targets) if args.targets else None,
                                                args.scale_power)))
        sync_copies()
        sys.stdout.flush()


if __name__ == "__main__":
    main()
