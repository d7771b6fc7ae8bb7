from .delays import error_pct, nominal_ns, worst
from .schedule import SETTLE_NS
from .waveform import MeasurementError, crossings


def function_figures(table, rows, vdd, range_name="slow"):
    time = table["time"]
    level = vdd / 2
    errors = {}
    clean = 0
    for row in rows:
        nominal = nominal_ns(row["tap"], range_name) * 1e-9
        windows = {
            "rise": (row["rise_ns"] * 1e-9, row["fall_ns"] * 1e-9),
            "fall": (row["fall_ns"] * 1e-9, (row["end_ns"] + SETTLE_NS) * 1e-9),
        }
        for edge, (start, stop) in windows.items():
            launches = [t for t in crossings(time, table["v(in)"], level, edge) if start <= t < stop]
            if len(launches) != 1:
                raise MeasurementError(f"tap {row['tap']}: {len(launches)} {edge} edges on IN in its window")
            arrivals = [t for t in crossings(time, table["v(out)"], level, edge) if start <= t < stop]
            other = "fall" if edge == "rise" else "rise"
            strays = [t for t in crossings(time, table["v(out)"], level, other) if start <= t < stop]
            if not arrivals:
                raise MeasurementError(f"tap {row['tap']}: no {edge} edge on OUT")
            if len(arrivals) == 1 and not strays:
                clean += 1
            errors[(row["tap"], edge)] = error_pct(arrivals[0] - launches[0], nominal)
    key, value = worst(errors)
    return {"err_pct": abs(value), "worst": key, "signed_pct": value, "edges": clean, "errors": errors}
