import math
import os
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "chain.spice"
OUTPUT = ROOT / "build" / "gds" / "chain.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
LABEL_PURPOSE = 25

# placement, um
# starvers fold into rows of at most sixteen fingers, so that a cell is hardly wider than its inner
# devices and each output wire stays a few microns long
FINGERS_PER_ROW = 16
COLUMN_PITCH = 1.3
CELL_MARGIN = 0.9
LINE_HALF = 0.15
RAIL_HALF = 0.6
STRIP_GAP = 0.36
# a 0.15u finger brings its drain pad close to the gate line (M1.b)
GATE_REACH = 0.42
WIRE = 0.2
VIA = 0.19
PAD_HALF = 0.225
MIM_RISE = 1.21


def value(text, params):
    text = text.strip()
    if text in params:
        return params[text]
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", text)
    if match is None:
        raise ValueError(f"cannot read the size {text!r} in {SCHEMATIC}")
    number = float(match.group(1))
    return number * scale[match.group(2)] if match.group(2) else number * 1e6


def read_schematic(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    cell_match = re.search(r"^\.subckt gyre_cell (.*?)$(.*?)^\.ends", text, re.M | re.S)
    chain_match = re.search(r"^\.subckt chain (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if cell_match is None or chain_match is None:
        raise ValueError(f"{path} lacks the gyre_cell or chain subcircuit")

    words = cell_match.group(1).split()
    pins = [word for word in words if "=" not in word]
    defaults = dict(word.split("=") for word in words if "=" in word)
    devices = []
    for line in cell_match.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        named = dict(field.split("=") for field in fields if "=" in field)
        plain = [field for field in fields if "=" not in field]
        devices.append({"name": plain[0], "nets": plain[1:-1], "model": plain[-1], "sizes": named})

    instances = []
    for line in chain_match.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        plain = [field for field in fields if "=" not in field]
        if plain[-1] != "gyre_cell":
            raise ValueError(f"unexpected instance {plain[0]} in the chain")
        params = dict(defaults)
        params.update(field.split("=") for field in fields if "=" in field)
        sizes = {key: value(text, {}) for key, text in params.items() if not re.fullmatch(r"\d+", text)}
        counts = {key: int(text) for key, text in params.items() if re.fullmatch(r"\d+", text)}
        instances.append({"name": plain[0], "nets": dict(zip(pins, plain[1:-1])), "sizes": sizes, "counts": counts})
    return devices, instances


def snap(number):
    return round(number / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("chain")
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.cache = {}

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layers[layer]).insert(box)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        index = self.layout.layer(number, LABEL_PURPOSE)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit's library gave no {kind} PCell; is KLAYOUT_PATH set?")
            self.cache[key] = cell
        return self.cache[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
        dbu = self.layout.dbu
        return sorted(([box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu]
                       for box in (polygon.bbox() for polygon in region.each())), key=lambda item: item[0])

    def via(self, name, x, y):
        half = VIA / 2
        self.box(name, x - half, y - half, x + half, y + half)

    def via1_pad(self, x, y):
        self.box("Metal1", x - 0.105, y - PAD_HALF, x + 0.105, y + PAD_HALF)
        self.via("Via1", x, y)


def microns(number):
    return f"{number:.4g}u"


class Device:
    def __init__(self, drawing, kind, width, length, fingers):
        params = {"w": microns(width), "l": microns(length), "ng": str(fingers)}
        self.kind = kind
        self.cell = drawing.pcell(kind, params)
        activ = drawing.shapes_of(self.cell, "Activ")
        self.left = min(box[0] for box in activ)
        self.width = max(box[2] for box in activ) - self.left
        self.height = max(box[3] for box in activ) - min(box[1] for box in activ)
        self.strips = [(box[0] + box[2]) / 2 for box in drawing.shapes_of(self.cell, "Metal1")]
        self.gates = [((box[0] + box[2]) / 2, box[2] - box[0], box[1], box[3])
                      for box in drawing.shapes_of(self.cell, "GatPoly")]
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise RuntimeError(f"{kind} {params}: the PCell drew {len(self.strips)} contacts and {len(self.gates)} gates")


CORE = [("xni1a", "xpi1a"), ("xni1b", "xpi1b"), ("xdxna", "xdxpa"), ("xdxnb", "xdxpb"), ("xni2a", "xpi2a"), ("xni2b", "xpi2b")]
STARVERS = {"nmos": ("xns1", "xns2"), "pmos": ("xps1", "xps2")}
CAPACITORS = ("xcx", "xcy")


def size_of(spec, instance):
    width = value(spec["sizes"]["w"], instance["sizes"])
    length = value(spec["sizes"]["l"], instance["sizes"])
    fingers = spec["sizes"].get("ng", "1")
    fingers = int(fingers) if fingers.isdigit() else instance["counts"][fingers]
    return width, length, fingers


def pieces(width, fingers):
    rows = math.ceil(fingers / FINGERS_PER_ROW)
    counts = [fingers // rows + (1 if row < fingers % rows else 0) for row in range(rows)]
    return [(width * count / fingers, count) for count in counts]


# starver rows by depth from their rail, two rows share each gate line
class Zone:
    def __init__(self, heights):
        self.rows = []
        self.lines = []
        edge = RAIL_HALF
        gate = None
        for index, height in enumerate(heights):
            if index % 2 == 0:
                bottom = edge + STRIP_GAP
                gate = bottom + height + GATE_REACH
                self.rows.append({"bottom": bottom, "height": height, "source": edge - LINE_HALF, "gate": gate})
                self.lines.append(("gate", gate))
            else:
                bottom = gate + GATE_REACH
                source = bottom + height + STRIP_GAP + LINE_HALF
                self.rows.append({"bottom": bottom, "height": height, "source": source, "gate": gate})
                self.lines.append(("source", source))
                edge = source + LINE_HALF
        if len(heights) % 2:
            self.lines.append(("source", gate + 4 * LINE_HALF))
        self.end = self.lines[-1][1]
        self.rail = 0.0
        self.sign = 1

    def y(self, depth):
        return self.rail + self.sign * depth

    def box(self, drawing, layer, x0, d0, x1, d1):
        drawing.box(layer, x0, self.y(d0), x1, self.y(d1))


def draw_piece(drawing, zone, row, device, x, riser):
    nmos = device.kind == "nmos"
    bottom = row["bottom"]
    origin = min(zone.y(bottom), zone.y(bottom + device.height))
    drawing.place(device.cell, x - device.left, origin)
    centre = bottom + device.height / 2
    drains = []
    for index, strip in enumerate(device.strips):
        strip_x = x - device.left + strip
        if index % 2 == 0:
            zone.box(drawing, "Metal1", strip_x - 0.08, row["source"], strip_x + 0.08, centre)
        else:
            drawing.via1_pad(strip_x, zone.y(centre))
            drains.append(strip_x)
    for gate_x, gate_width, _, _ in device.gates:
        gate_x += x - device.left
        zone.box(drawing, "GatPoly", gate_x - gate_width / 2, centre, gate_x + gate_width / 2, row["gate"])
        half = max(gate_width, 0.3) / 2
        zone.box(drawing, "GatPoly", gate_x - half, row["gate"] - 0.15, gate_x + half, row["gate"] + 0.15)
        zone.box(drawing, "Cont", gate_x - 0.08, row["gate"] - 0.08, gate_x + 0.08, row["gate"] + 0.08)
    low, high = min(drains + [riser]) - 0.15, max(drains + [riser]) + 0.15
    if high - low < 0.75:
        low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
    zone.box(drawing, "Metal2", low, centre - WIRE / 2, high, centre + WIRE / 2)
    drawing.via("Via2", riser, zone.y(centre))
    return zone.y(centre)


def via_stack(drawing, x, y, layers):
    for metal, via in layers:
        stub(drawing, metal, x, y, y)
        drawing.via(via, x, y)


def stub(drawing, layer, x, y_from, y_to):
    low, high = min(y_from, y_to) - 0.15, max(y_from, y_to) + 0.15
    if high - low < 0.75:
        middle = (low + high) / 2
        low, high = middle - 0.375, middle + 0.375
    drawing.box(layer, x - WIRE / 2, low, x + WIRE / 2, high)


def main():
    devices, instances = read_schematic(SCHEMATIC)
    specs = {spec["name"]: spec for spec in devices}
    expected = {name for pair in CORE for name in pair} | set(CAPACITORS) | {name for pair in STARVERS.values() for name in pair}
    if set(specs) != expected:
        raise ValueError(f"gyre_cell in {SCHEMATIC} has devices {sorted(set(specs) ^ expected)} that the layout does not place")
    drawing = Drawing()

    # devices of every cell
    cells = []
    for instance in instances:
        cell = {"instance": instance, "a": instance["nets"]["a"], "y": instance["nets"]["y"]}
        cell["core"] = [tuple(Device(drawing, kind, *size_of(specs[name], instance))
                              for kind, name in zip(("nmos", "pmos"), pair)) for pair in CORE]
        for kind, names in STARVERS.items():
            rows = []
            for name in names:
                width, length, fingers = size_of(specs[name], instance)
                rows.append([Device(drawing, kind, part, length, count) for part, count in pieces(width, fingers)])
            cell[kind] = rows
        cells.append(cell)

    # core columns
    columns = [index * COLUMN_PITCH for index in range(len(CORE))]
    core_right = columns[-1] + max(device.width for cell in cells for pair in cell["core"] for device in pair)

    def strip(cell, column, side, kind=0):
        device = cell["core"][column][kind]
        return columns[column] - device.left + device.strips[side]

    def gate(cell, column, kind=0):
        device = cell["core"][column][kind]
        return columns[column] - device.left + device.gates[0][0]

    # starver rows and offsets
    zones = {}
    for kind in ("nmos", "pmos"):
        heights = []
        for cell in cells:
            stacked = cell[kind][0] + cell[kind][1]
            for row, device in enumerate(stacked):
                if row == len(heights):
                    heights.append(0.0)
                heights[row] = max(heights[row], device.height)
        zones[kind] = Zone(heights)
    cursor = 0.0
    for cell in cells:
        widest = max([core_right] + [device.width for kind in ("nmos", "pmos") for row in cell[kind] for device in row])
        cell["x0"] = cursor
        cell["xs"] = cursor + CELL_MARGIN
        cell["offsets"] = {}

        # the second starver moves toward its riser by whole finger pitches, so that the gate
        # contacts of two rows on one gate line never sit closer than the poly spacing
        for kind in ("nmos", "pmos"):
            second = cell[kind][1]
            pitch = second[0].gates[1][0] - second[0].gates[0][0] if len(second[0].gates) > 1 else 1.38
            target = strip(cell, 4, 0) - (second[0].strips[1] - second[0].left)
            steps = max(0, min(round(target / pitch), math.floor((widest - max(device.width for device in second)) / pitch)))
            cell["offsets"][kind] = steps * pitch
        cell["width"] = max([widest] + [cell["offsets"][kind] + device.width for kind in ("nmos", "pmos") for device in cell[kind][1]])
        cursor = cell["xs"] + cell["width"]
    length = cursor
    start, end = -1.5, length + 0.5

    # vertical plan
    nmos_zone, pmos_zone = zones["nmos"], zones["pmos"]
    source_top = nmos_zone.end
    nmos_y = source_top + LINE_HALF + 0.45
    nmos_height = max(cell["core"][column][0].height for cell in cells for column in (0, 1, 4, 5))
    track_y = nmos_y + nmos_height + 0.55
    pmos_y = track_y + 0.7
    pmos_height = max(cell["core"][column][1].height for cell in cells for column in (0, 1, 4, 5))
    source_bottom = pmos_y + pmos_height + STRIP_GAP + LINE_HALF
    vdd_y = source_bottom + pmos_zone.end
    pmos_zone.rail, pmos_zone.sign = vdd_y, -1
    mim_top = track_y - MIM_RISE
    mim_low = mim_top - max(value(specs[name]["sizes"]["l"], cell["instance"]["sizes"]) for cell in cells for name in CAPACITORS)

    # rails, lines, ties and wells
    for y in (0.0, vdd_y):
        drawing.box("Metal1", start, y - RAIL_HALF, end, y + RAIL_HALF)
        drawing.box("Activ", start + 0.1, y - 0.2, end - 0.1, y + 0.2)
        # the last contact stays 0.22 um inside the end of the tie
        for index in range(int((end - start - 0.6) / 0.5) + 1):
            x = start + 0.3 + index * 0.5
            drawing.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    drawing.box("pSD", start, -0.45, end, 0.45)
    drawing.box("pSD", start, pmos_y - 0.3, end, vdd_y - RAIL_HALF)
    drawing.box("NWell", start - 0.4, pmos_y - 0.36, end + 0.4, vdd_y + 0.9)
    for zone in (nmos_zone, pmos_zone):
        for kind, depth in zone.lines:
            zone.box(drawing, "Metal1", start, depth - LINE_HALF, end, depth + LINE_HALF)
    drawing.box("Metal5", start, mim_low - 0.6, end, mim_top + 0.6)

    # bias line ends
    for zone, name in ((nmos_zone, "VCTRLN"), (pmos_zone, "VCTRLP")):
        gates = [depth for kind, depth in zone.lines if kind == "gate"]
        zone.box(drawing, "Metal2", -1.15, min(gates) - 0.15, -0.85, max(gates) + 0.15)
        for depth in gates:
            drawing.via("Via1", -1.0, zone.y(depth))
        drawing.label("Metal2", name, -1.0, zone.y(gates[0]))

    for number, cell in enumerate(cells):
        xs = cell["xs"]

        # supply straps of the starver rows
        bar = cell["x0"] + 0.45
        for zone in (nmos_zone, pmos_zone):
            sources = [0.0] + [depth for kind, depth in zone.lines if kind == "source"]
            zone.box(drawing, "Metal2", bar - 0.15, -0.15, bar + 0.15, max(sources) + 0.15)
            for depth in sources:
                drawing.via("Via1", bar, zone.y(depth))
        via_stack(drawing, bar, source_top, [("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4")])

        # starvers
        core_vias = {"nmos": nmos_y + 0.15, "pmos": pmos_y + 0.15}
        for kind, zone in zones.items():
            risers = (xs + strip(cell, 0, 0), xs + strip(cell, 4, 0))
            row = 0
            for starver, (parts, riser) in enumerate(zip(cell[kind], risers)):
                offset = cell["offsets"][kind] if starver else 0.0
                ends = [core_vias[kind]]
                for device in parts:
                    ends.append(draw_piece(drawing, zone, zone.rows[row], device, xs + offset, riser))
                    row += 1
                drawing.box("Metal3", riser - WIRE / 2, min(ends) - 0.15, riser + WIRE / 2, max(ends) + 0.15)
                drawing.via1_pad(riser, core_vias[kind])
                stub(drawing, "Metal2", riser, core_vias[kind], core_vias[kind])
                drawing.via("Via2", riser, core_vias[kind])

        # inner devices
        for column, (nmos, pmos) in enumerate(cell["core"]):
            drawing.place(nmos.cell, xs + columns[column] - nmos.left, nmos_y)
            drawing.place(pmos.cell, xs + columns[column] - pmos.left, pmos_y)
        for base in (nmos_y, pmos_y):
            kind = 0 if base == nmos_y else 1
            for column in (0, 1, 2, 4):
                drawing.box("Metal1", xs + strip(cell, column, 1, kind) - 0.08, base + 0.05,
                            xs + strip(cell, column + 1, 0, kind) + 0.08, base + 0.25)
        for column in (1, 3, 5):
            x = xs + strip(cell, column, 1)
            drawing.box("Metal1", x - 0.08, nmos_y + 0.15, x + 0.08, pmos_y + 0.15)
        for column in (0, 1, 4, 5):
            x = xs + gate(cell, column)
            half = cell["core"][column][0].gates[0][1] / 2
            drawing.box("GatPoly", x - half, nmos_y + cell["core"][column][0].height / 2, x + half, pmos_y + cell["core"][column][1].height / 2)
        for column in (2, 3):
            x = xs + gate(cell, column)
            half = cell["core"][column][0].gates[0][1] / 2
            for y_from, y_to in ((nmos_y + 0.1, source_top), (pmos_y + 0.2, source_bottom)):
                drawing.box("GatPoly", x - half, y_from, x + half, y_to)
                drawing.box("GatPoly", x - 0.15, y_to - 0.15, x + 0.15, y_to + 0.15)
                drawing.box("Cont", x - 0.08, y_to - 0.08, x + 0.08, y_to + 0.08)

        # inputs of both inverters on the track
        contacts = []
        for first, second in ((0, 1), (4, 5)):
            left, right = xs + gate(cell, first), xs + gate(cell, second)
            middle = (left + right) / 2
            drawing.box("GatPoly", left - 0.065, track_y - 0.15, right + 0.065, track_y + 0.15)
            drawing.box("Cont", middle - 0.08, track_y - 0.08, middle + 0.08, track_y + 0.08)
            drawing.box("Metal1", middle - LINE_HALF, track_y - LINE_HALF, middle + LINE_HALF, track_y + LINE_HALF)
            drawing.via("Via1", middle, track_y)
            contacts.append(middle)
        cell["input"] = contacts[0]
        x_node = xs + strip(cell, 1, 1)
        y_node = xs + strip(cell, 5, 1)
        for x in (x_node, y_node):
            drawing.via1_pad(x, track_y)
        drawing.box("Metal2", x_node - 0.15, track_y - WIRE / 2, contacts[1] + 0.15, track_y + WIRE / 2)
        cell["output"] = y_node
        if number == 0:
            drawing.box("Metal2", contacts[0] - 0.6, track_y - WIRE / 2, contacts[0] + 0.15, track_y + WIRE / 2)
            drawing.label("Metal2", "IN", contacts[0] - 0.3, track_y)
        else:
            previous = cells[number - 1]["output"]
            drawing.box("Metal2", previous - 0.15, track_y - WIRE / 2, contacts[0] + 0.15, track_y + WIRE / 2)

        # capacitors, top plates up from the track
        plates = (xs + 3.3, xs + 7.4)
        for name, centre in zip(CAPACITORS, plates):
            width = value(specs[name]["sizes"]["w"], cell["instance"]["sizes"])
            height = value(specs[name]["sizes"]["l"], cell["instance"]["sizes"])
            mim = drawing.pcell("cmim", {"w": microns(width), "l": microns(height)})
            drawing.place(mim, centre - width / 2, mim_top - height)
            drawing.box("TopMetal1", centre - 0.82, mim_top - height + 0.12, centre + 0.82, track_y + 0.63)
            drawing.box("Metal5", centre - 0.31, track_y - 0.31, centre + 0.31, track_y + 0.31)
            drawing.box("TopVia1", centre - 0.21, track_y - 0.21, centre + 0.21, track_y + 0.21)
            drawing.via("Via2", centre, track_y)
            via_stack(drawing, centre, track_y, [("Metal3", "Via3"), ("Metal4", "Via4")])
        if number == len(cells) - 1:
            # with 0.3u inner devices the load cell's output lands next to its plate, so the wire
            # runs at least 0.75 um to keep its metal2 area (M2.d)
            right = max(plates[1] + 0.4, y_node + 0.6)
            drawing.box("Metal2", y_node - 0.15, track_y - WIRE / 2, right, track_y + WIRE / 2)
        if re.fullmatch(r"N\d+", cell["y"]):
            drawing.label("Metal2", cell["y"], y_node, track_y)

    drawing.label("Metal1", "VSS", 0.5, 0)
    drawing.label("Metal1", "VDD", 0.5, vdd_y)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"chain: {len(cells)} cells, {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2 -> {OUTPUT}")


try:
    main()
except Exception as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
