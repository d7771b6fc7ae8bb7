import math

import numpy as np

from .delays import RANGE_SCALE
from .waveform import MeasurementError, crossings

CELLS = ("c1", "c5", "c6", "c10", "c15")
REFERENCE = "c20"
EDGES = ("rise", "fall")
# cell_tracking budget, percent
SPREAD_LIMIT = 3.0
SPLIT_LIMIT = 0.5


def nominal_cell_ns(cell, range_name):
    if range_name not in RANGE_SCALE:
        raise MeasurementError(f"unknown range {range_name!r}, expected 'slow' or 'fast'")
    if not (isinstance(cell, str) and cell.startswith("c") and cell[1:].isdigit()):
        raise MeasurementError(f"cell {cell!r} is not a chain cell name such as c5")
    index = int(cell[1:])
    if 1 <= index <= 4:
        slow = 52.08
    elif index == 5:
        slow = 41.67
    elif 6 <= index <= 20:
        slow = 250.0 * 1.2 ** (index - 6) * 0.2
    else:
        raise MeasurementError(f"cell {cell!r} is not in the chain (c1 to c20)")
    return slow * RANGE_SCALE[range_name]


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{what} {value!r} is not a positive number")
    return float(value)


def ratio(cell_ns, reference_ns, cell, range_name):
    # delay against c20, each against its own nominal, so 1 is a cell on its nominal share
    cell_ns = positive(cell_ns, f"{cell} delay")
    reference_ns = positive(reference_ns, f"{REFERENCE} delay")
    nominal = nominal_cell_ns(cell, range_name) / nominal_cell_ns(REFERENCE, range_name)
    return cell_ns / reference_ns / nominal


def spread_pct(values):
    # half the range over the middle of the range
    values = [positive(value, "ratio") for value in values]
    if len(values) < 2:
        raise MeasurementError(f"{len(values)} ratios, at least 2 needed for a spread")
    high, low = max(values), min(values)
    return 100.0 * (high - low) / (high + low)


def split_pct(rise, fall):
    return 100.0 * (positive(rise, "rising ratio") - positive(fall, "falling ratio"))


def worst(figures):
    if not figures:
        raise MeasurementError("no figures to rank")
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"figure at {key!r} is {value!r}")
    return max(figures.items(), key=lambda item: abs(item[1]))


def one_crossing(time, values, level, edge, name):
    found = crossings(time, values, level, edge)
    if len(found) != 1:
        raise MeasurementError(f"{name}: {len(found)} {edge} crossings of {level:g} V, expected 1")
    return found[0]


def cell_delays(table, vdd, source, target):
    # the middle cell from its input to its output, each edge once, in the order rise, then fall
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd!r} is not positive")
    for name in ("time", source, target):
        if name not in table:
            raise MeasurementError(f"no column {name!r} in the waveform")
    level = vdd / 2
    time = table["time"]
    times = {}
    for edge in EDGES:
        times[edge] = (one_crossing(time, table[source], level, edge, source),
                       one_crossing(time, table[target], level, edge, target))
    order = [times["rise"][0], times["rise"][1], times["fall"][0], times["fall"][1]]
    if order != sorted(order):
        raise MeasurementError(f"edges out of order at {', '.join(f'{1e9 * t:.2f}' for t in order)} ns: "
                               f"the output must rise before the input falls")
    return {edge: 1e9 * (arrival - launch) for edge, (launch, arrival) in times.items()}


def settle_error(table, node, launch_s):
    # drift of a bias line from the operating point to the launch
    values, time = table[node], table["time"]
    before = [value for t, value in zip(time, values) if t <= launch_s]
    if len(before) < 2:
        raise MeasurementError(f"{node}: fewer than 2 points before the launch at {1e9 * launch_s:.1f} ns")
    return max(before) - min(before)


def cycle_charge(time, current):
    # charge drawn from a supply over the run, less its idle current at the operating point
    time = np.asarray(time, dtype=float)
    drawn = -(np.asarray(current, dtype=float) - current[0])
    if time.shape != drawn.shape or len(time) < 2:
        raise MeasurementError("time and supply current differ in shape or hold under 2 points")
    return float(np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(time)))


def figures_of(delays, range_name):
    # delays: cell to {edge: ns}, c20 among them; returns ratios per (cell, edge) and splits per cell
    if REFERENCE not in delays:
        raise MeasurementError(f"no {REFERENCE} delay to compare against")
    ratios, splits = {}, {}
    for cell, pair in delays.items():
        if cell == REFERENCE:
            continue
        for edge in EDGES:
            if edge not in pair or edge not in delays[REFERENCE]:
                raise MeasurementError(f"no {edge} delay of {cell} or {REFERENCE}")
            ratios[cell, edge] = ratio(pair[edge], delays[REFERENCE][edge], cell, range_name)
        splits[cell] = split_pct(ratios[cell, "rise"], ratios[cell, "fall"])
    return ratios, splits


def spreads_of(ratios_by_corner):
    # ratios_by_corner: corner to {(cell, edge): ratio}; every corner must hold the same keys
    corners = list(ratios_by_corner)
    if len(corners) < 2:
        raise MeasurementError(f"{len(corners)} corners, at least 2 needed for a spread")
    keys = set(ratios_by_corner[corners[0]])
    for corner in corners[1:]:
        if set(ratios_by_corner[corner]) != keys:
            raise MeasurementError(f"corner {corner} has other cells or edges than {corners[0]}")
    return {key: spread_pct([ratios_by_corner[corner][key] for corner in corners]) for key in sorted(keys)}
