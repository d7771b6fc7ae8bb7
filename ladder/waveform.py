import math

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path, names):
    if isinstance(names, str):
        names = [names]

    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # header
    header = lines[0][1]
    if header[0] != "time":
        raise MeasurementError(f"{path}: first column is {header[0]!r}, not 'time'")
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: repeated column name in header")
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path}: no column {name!r} in header")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}, line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}, line {number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}, line {number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")

    # time order
    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if (steps < 0).any():
        number = lines[int(np.argmax(steps < 0)) + 2][0]
        raise MeasurementError(f"{path}, line {number}: time decreases")

    # ngspice can write a breakpoint twice, and only the first of those rows is kept
    table = table[np.concatenate(([True], steps > 0))]
    if len(table) < 2:
        raise MeasurementError(f"{path}: fewer than 2 distinct time points")

    return {name: table[:, header.index(name)].copy() for name in ["time", *names]}


def crossings(time, values, level, edge):
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}, expected 'rise' or 'fall'")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError(f"time {time.shape} and values {values.shape} differ in shape")
    if not (np.isfinite(time).all() and np.isfinite(values).all() and math.isfinite(level)):
        raise MeasurementError("time, values or level is not finite")

    # a sample exactly on the level counts as above, which pairs every rise with its fall
    above = values >= level
    if edge == "rise":
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])

    before, after = starts, starts + 1
    fraction = (level - values[before]) / (values[after] - values[before])
    return [float(t) for t in time[before] + fraction * (time[after] - time[before])]
