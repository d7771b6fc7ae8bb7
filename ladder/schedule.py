from .delays import TAPS, nominal_ns

SETTLE_NS = 100.0
# IN stays high for two nominal delays in every bench: each edge kicks the bias lines, so the falling delay
# depends on that spacing, and at ff the mid code puts tap 1 past 1.4 nominal delays
HIGH_SPAN = 2.0
# OUT must fall before the next tap is selected, also at ff, where tap 16 runs about 30 % long
LOW_SPAN = 1.6
EDGE_NS = 2.0
# a 2 ns edge into a kit buffer is drawn as eight straight pieces: with one piece ngspice tries a step across
# the buffer's whole switch, Newton diverges and every retry fails down to a step of 6e-21 s
SEGMENTS = 8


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


def level_text(fraction, vdd="{vdd}"):
    if fraction == 0:
        return "0"
    if fraction == 1:
        return vdd
    if vdd.startswith("{") and vdd.endswith("}"):
        return f"{{{vdd[1:-1]}*{fraction:g}}}"
    return f"{float(vdd) * fraction:g}"


def ramp(start_ns, low, high, edge_ns=EDGE_NS, segments=SEGMENTS):
    # corners of one edge from level low to level high, as fractions of the supply, after its first point
    return [(start_ns + edge_ns * k / segments, low + (high - low) * k / segments) for k in range(1, segments + 1)]


def edges_pwl(edges, vdd="{vdd}", separator=" "):
    # edges: (start_ns, level) in time order, the level starting at 0
    pieces = ["0.000n 0"]
    previous = 0
    for start, level in edges:
        if level != previous:
            points = [(start, previous)] + ramp(start, previous, level)
            pieces.append(pwl([(time, level_text(fraction, vdd)) for time, fraction in points]))
            previous = level
    return separator.join(pieces)


def pwl(points):
    text = []
    for time, level in points:
        text.append(f"{time:.3f}n {level}")
    return " ".join(text)


def stimulus(rows, vdd="{vdd}"):
    edges = {name: [] for name in ("in", "sel3", "sel2", "sel1", "sel0")}
    for row in rows:
        code = row["tap"] - 1
        for bit, name in zip((3, 2, 1, 0), ("sel3", "sel2", "sel1", "sel0")):
            edges[name].append((row["select_ns"], (code >> bit) & 1))
        edges["in"] += [(row["rise_ns"], 1), (row["fall_ns"], 0)]
    return [f"v{name} {name}_src 0 pwl({edges_pwl(points, vdd, separator=chr(10) + '+ ')})"
            for name, points in edges.items()]
