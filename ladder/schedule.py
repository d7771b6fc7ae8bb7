from .delays import TAPS, nominal_ns

SETTLE_NS = 100.0
HIGH_SPAN = 1.4
LOW_SPAN = 1.3
EDGE_NS = 2.0


def function_schedule(range_name="slow", start_ns=200.0):
    rows = []
    time = start_ns
    for tap in range(1, TAPS + 1):
        nominal = nominal_ns(tap, range_name)
        following = nominal_ns(tap + 1, range_name) if tap < TAPS else nominal

        # the next tap's node must have fallen before the mux selects it
        rise = time + SETTLE_NS
        fall = rise + HIGH_SPAN * nominal
        end = fall + LOW_SPAN * following
        rows.append({"tap": tap, "select_ns": time, "rise_ns": rise, "fall_ns": fall, "end_ns": end})
        time = end
    return rows


def pwl(points):
    text = []
    for time, level in points:
        text.append(f"{time:.3f}n {level}")
    return " ".join(text)


def stimulus(rows, vdd="{vdd}"):
    levels = {name: [(0.0, 0)] for name in ("in", "sel3", "sel2", "sel1", "sel0")}

    def step(name, at, value):
        previous = levels[name][-1][1]
        if value != previous:
            levels[name].append((at, previous))
            levels[name].append((at + EDGE_NS, value))

    for row in rows:
        code = row["tap"] - 1
        for bit, name in zip((3, 2, 1, 0), ("sel3", "sel2", "sel1", "sel0")):
            step(name, row["select_ns"], (code >> bit) & 1)
        step("in", row["rise_ns"], 1)
        step("in", row["fall_ns"], 0)

    lines = []
    for name, points in levels.items():
        scaled = [(time, vdd if level else 0) for time, level in points]
        lines.append(f"v{name} {name}_src 0 pwl({pwl(scaled)})")
    return lines
