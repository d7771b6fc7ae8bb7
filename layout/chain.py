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

# track plan, um
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.22
WIRE = 0.2
VIA = 0.19
DEVICE_GAP = 0.6
RISER_ZONE = 5.2
RISER_X = {"x": 0.6, "a": 2.6, "y": 4.6}
CAP_PITCH = 3.4
RAIL_HALF = 0.6
ISLAND_Y = 1.81
PAD_HALF = 0.225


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
    def __init__(self, drawing, spec, sizes, counts, nets):
        self.name = spec["name"]
        self.kind = "pmos" if "pmos" in spec["model"] else "nmos"
        drain, gate, source, bulk = (nets.get(net, net) for net in spec["nets"])
        width = value(spec["sizes"]["w"], sizes)
        length = value(spec["sizes"]["l"], sizes)
        fingers = int(spec["sizes"].get("ng", "1")) if spec["sizes"].get("ng", "1").isdigit() \
            else counts[spec["sizes"]["ng"]]
        params = {"w": microns(width), "l": microns(length), "ng": str(fingers)}
        self.cell = drawing.pcell(self.kind, params)
        self.activ = drawing.shapes_of(self.cell, "Activ")
        left = min(box[0] for box in self.activ)
        right = max(box[2] for box in self.activ)
        self.width = right - left
        self.height = max(box[3] for box in self.activ) - min(box[1] for box in self.activ)
        strips = [box for box in drawing.shapes_of(self.cell, "Metal1")]
        self.strips = [((box[0] + box[2]) / 2, box[1], box[3]) for box in strips]
        self.gates = [((box[0] + box[2]) / 2, box[2] - box[0], box[1], box[3])
                      for box in drawing.shapes_of(self.cell, "GatPoly")]
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise RuntimeError(f"{self.name}: the PCell drew {len(self.strips)} contacts and {len(self.gates)} gates")
        self.nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        self.gate_net = gate
        self.bulk = bulk


class Channel:
    def __init__(self, name, base, direction):
        self.name = name
        self.base = base
        self.direction = direction
        self.points = {}
        self.rows = {}

    def add(self, net, x):
        self.points.setdefault(net, []).append(x)

    def assign(self, fixed=()):
        spans = {net: (min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.55)) for net, xs in self.points.items()}
        taken = []
        for row, net in enumerate(fixed):
            self.rows[net] = row
            taken.append([spans[net]])
        for net in sorted((net for net in spans if net not in fixed), key=lambda item: spans[item][0]):
            start, end = spans[net]
            for row, used in enumerate(taken):
                if row >= len(fixed) and all(start > other_end + 0.35 or end < other_start - 0.35
                                             for other_start, other_end in used):
                    used.append((start, end))
                    self.rows[net] = row
                    break
            else:
                self.rows[net] = len(taken)
                taken.append([(start, end)])
        self.count = len(taken)
        self.spans = spans

    def y(self, net):
        return self.base + self.direction * self.rows[net] * TRACK_PITCH

    def extent(self):
        return self.base + self.direction * (self.count - 1) * TRACK_PITCH

    def draw(self, drawing):
        half = TRACK_WIDTH / 2
        for net, (start, end) in self.spans.items():
            drawing.box("Metal3", start, self.y(net) - half, end, self.y(net) + half)


def stub(drawing, layer, x, y_from, y_to):
    low, high = min(y_from, y_to) - 0.15, max(y_from, y_to) + 0.15
    if high - low < 0.75:
        if y_to > y_from:
            high = low + 0.75
        else:
            low = high - 0.75
    drawing.box(layer, x - WIRE / 2, low, x + WIRE / 2, high)


def main():
    devices, instances = read_schematic(SCHEMATIC)
    drawing = Drawing()
    transistors = [spec for spec in devices if "mos" in spec["model"]]
    capacitors = [spec for spec in devices if "cap" in spec["model"]]

    # devices of every cell
    cells = []
    for instance in instances:
        nets = {"vdd": "VDD", "vss": "VSS", "vctrlp": "VCTRLP", "vctrln": "VCTRLN"}
        local = {}
        for spec in transistors:
            for net in spec["nets"]:
                if net not in nets and net not in local:
                    local[net] = f"{instance['name']}.{net}"
        for pin, net in instance["nets"].items():
            local[pin] = nets.get(pin, net)
        local.update({key: item for key, item in nets.items()})
        built = [Device(drawing, spec, instance["sizes"], instance["counts"], local) for spec in transistors]
        cells.append({"instance": instance, "nets": local, "devices": built})

    # vertical plan
    nmos_height = max(device.height for cell in cells for device in cell["devices"] if device.kind == "nmos")
    pmos_height = max(device.height for cell in cells for device in cell["devices"] if device.kind == "pmos")
    bottom = Channel("bottom", 1.0, 1)
    nmos_y = None
    middle = Channel("middle", 0, 1)
    top = Channel("top", 0, 1)

    # horizontal plan
    cursor = 0.0
    for cell in cells:
        cell["x"] = cursor
        nmos_x = pmos_x = cursor + RISER_ZONE
        for device in cell["devices"]:
            if device.kind == "nmos":
                device.x, nmos_x = nmos_x, nmos_x + device.width + DEVICE_GAP
            else:
                device.x, pmos_x = pmos_x, pmos_x + device.width + DEVICE_GAP
        cursor = max(nmos_x, pmos_x) + 0.2
    length = cursor

    # channel points
    for number, cell in enumerate(cells):
        x0, nets = cell["x"], cell["nets"]
        for device in cell["devices"]:
            rail = "VSS" if device.kind == "nmos" else "VDD"
            for (strip_x, _, _), net in zip(device.strips, device.nets):
                if net != rail:
                    middle.add(net, device.x + strip_x)
            if device.gate_net != rail:
                channel = bottom if device.kind == "nmos" else top
                for gate_x, _, _, _ in device.gates:
                    channel.add(device.gate_net, device.x + gate_x)
        for channel in (bottom, middle, top):
            channel.add(nets["a"], x0 + RISER_X["a"])
        bottom.add(nets["x"], x0 + RISER_X["x"])
        middle.add(nets["x"], x0 + RISER_X["x"])
        top.add(nets["x"], x0 + RISER_X["x"])
        middle.add(nets["y"], x0 + RISER_X["y"])
    for channel in (bottom, top):
        channel.points["VCTRLN" if channel is bottom else "VCTRLP"] = [0.0, length]
    bottom.assign(fixed=["VCTRLN"])
    top.assign(fixed=["VCTRLP"])
    middle.assign()

    nmos_y = bottom.extent() + 0.6 + 0.55
    middle.base = nmos_y + nmos_height + 0.6
    pmos_top = middle.extent() + 0.45 + 0.62 + pmos_height
    top.base = pmos_top + 0.4 + 0.75
    vdd_y = top.extent() + 0.5 + RAIL_HALF

    # rails, ties and wells
    drawing.box("Metal1", -0.4, -RAIL_HALF, length + 0.4, RAIL_HALF)
    drawing.box("Activ", -0.3, -0.3, length + 0.3, 0.3)
    drawing.box("pSD", -0.45, -0.45, length + 0.45, 0.45)
    drawing.box("Metal1", -0.4, vdd_y - RAIL_HALF, length + 0.4, vdd_y + RAIL_HALF)
    drawing.box("Activ", -0.3, vdd_y - 0.3, length + 0.3, vdd_y + 0.3)
    drawing.box("pSD", -0.5, pmos_top - pmos_height - 0.35, length + 0.5, pmos_top + 0.3)
    drawing.box("NWell", -0.9, pmos_top - pmos_height - 0.8, length + 0.9, vdd_y + 0.9)
    contacts = int((length + 0.2) / 0.5)
    for index in range(contacts + 1):
        x = -0.1 + index * 0.5
        for y in (0.0, vdd_y):
            drawing.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    # transistors
    for cell in cells:
        for device in cell["devices"]:
            nmos = device.kind == "nmos"
            rail_y = RAIL_HALF if nmos else vdd_y - RAIL_HALF
            rail = "VSS" if nmos else "VDD"
            origin_y = nmos_y if nmos else pmos_top - device.height
            drawing.place(device.cell, device.x, origin_y)
            strip_centres = []
            for (strip_x, low, high), net in zip(device.strips, device.nets):
                x = device.x + strip_x
                if net == rail:
                    edge = origin_y + (low if nmos else high)
                    drawing.box("Metal1", x - 0.08, edge, x + 0.08, rail_y)
                    continue
                y = origin_y + (low + high) / 2
                strip_centres.append(y)
                drawing.via1_pad(x, y)
                track = middle.y(net)
                if nmos:
                    stub(drawing, "Metal2", x, y, track)
                    drawing.via("Via2", x, track)
                else:
                    drawing.box("Metal2", x - WIRE / 2, y - 0.62, x + WIRE / 2, y + 0.145)
                    drawing.via("Via2", x, y)
                    drawing.box("Metal3", x - WIRE / 2, y - 0.62, x + WIRE / 2, y + 0.145)
                    drawing.via("Via3", x, y)
                    stub(drawing, "Metal4", x, y, track)
                    drawing.via("Via3", x, track)
            activ_low = origin_y
            activ_high = origin_y + device.height
            for gate_x, gate_width, gate_low, gate_high in device.gates:
                x = device.x + gate_x
                if nmos:
                    contact_y = min([activ_low] + [y - PAD_HALF for y in strip_centres]) - 0.40
                    gate_end = origin_y + gate_low
                else:
                    contact_y = max([activ_high] + [y + PAD_HALF for y in strip_centres]) + 0.40
                    gate_end = origin_y + gate_high
                half = max(gate_width, 0.3) / 2
                drawing.box("GatPoly", x - gate_width / 2, gate_end, x + gate_width / 2, contact_y)
                drawing.box("GatPoly", x - half, contact_y - 0.15, x + half, contact_y + 0.15)
                drawing.box("Cont", x - 0.08, contact_y - 0.08, x + 0.08, contact_y + 0.08)
                drawing.box("Metal1", x - 0.16, contact_y - 0.16, x + 0.16, contact_y + 0.16)
                if device.gate_net == rail:
                    drawing.box("Metal1", x - 0.08, contact_y, x + 0.08, rail_y)
                    continue
                drawing.via("Via1", x, contact_y)
                track = (bottom if nmos else top).y(device.gate_net)
                stub(drawing, "Metal2", x, contact_y, track)
                drawing.via("Via2", x, track)

    # risers and capacitors
    mim_low = -0.9
    for cell in cells:
        x0, nets = cell["x"], cell["nets"]
        riser_x = x0 + RISER_X["a"]
        low, high = bottom.y(nets["a"]), top.y(nets["a"])
        drawing.box("Metal4", riser_x - WIRE / 2, low - 0.15, riser_x + WIRE / 2, high + 0.15)
        for y in (low, middle.y(nets["a"]), high):
            drawing.via("Via3", riser_x, y)

        riser_x = x0 + RISER_X["x"]
        high = top.y(nets["x"])
        low = min(ISLAND_Y, bottom.y(nets["x"]))
        drawing.box("Metal4", riser_x - WIRE / 2, low - 0.15, riser_x + WIRE / 2, high + 0.15)
        for y in (bottom.y(nets["x"]), middle.y(nets["x"]), high):
            drawing.via("Via3", riser_x, y)

        riser_x = x0 + RISER_X["y"]
        high = middle.y(nets["y"])
        drawing.box("Metal4", riser_x - WIRE / 2, ISLAND_Y - 0.15, riser_x + WIRE / 2, high + 0.15)
        drawing.via("Via3", riser_x, high)

        for spec, centre in zip(capacitors, (x0 + RISER_X["x"], x0 + RISER_X["x"] + CAP_PITCH)):
            width = value(spec["sizes"]["w"], cell["instance"]["sizes"])
            height = value(spec["sizes"]["l"], cell["instance"]["sizes"])
            mim = drawing.pcell("cmim", {"w": microns(width), "l": microns(height)})
            drawing.place(mim, centre - width / 2, mim_low)
            plate = spec["nets"][0]
            drawing.box("TopMetal1", centre - 0.82, mim_low + 0.12, centre + 0.82, ISLAND_Y + 0.63)
            drawing.box("Metal5", centre - 0.31, ISLAND_Y - 0.31, centre + 0.31, ISLAND_Y + 0.31)
            drawing.box("TopVia1", centre - 0.21, ISLAND_Y - 0.21, centre + 0.21, ISLAND_Y + 0.21)
            target = x0 + RISER_X[plate]
            if abs(target - centre) > 0.01:
                drawing.box("Metal5", min(target - 0.2, centre), ISLAND_Y - 0.31, max(target + 0.2, centre), ISLAND_Y + 0.31)
            drawing.via("Via4", target, ISLAND_Y)

        # ground plate down to the rail
        x = x0 + (RISER_X["x"] + CAP_PITCH / 2) + 0.2
        drawing.via("Via1", x, 0)
        for metal, via in (("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4")):
            drawing.box(metal, x - 0.2, -0.2, x + 0.2, 0.2)
            drawing.via(via, x, 0)
    drawing.box("Metal5", -1.0, mim_low - 0.6, length + 1.0, mim_low + 2.1)

    for channel in (bottom, middle, top):
        channel.draw(drawing)

    # port labels
    drawing.label("Metal1", "VSS", 0.5, 0)
    drawing.label("Metal1", "VDD", 0.5, vdd_y)
    drawing.label("Metal3", "VCTRLN", 0.5, bottom.y("VCTRLN"))
    drawing.label("Metal3", "VCTRLP", 0.5, top.y("VCTRLP"))
    first = cells[0]
    drawing.label("Metal3", "IN", first["x"] + RISER_X["a"], bottom.y(first["nets"]["a"]))
    for cell in cells:
        net = cell["nets"]["y"]
        if re.fullmatch(r"N\d+", net):
            drawing.label("Metal3", net, cell["x"] + RISER_X["y"], middle.y(net))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"chain: {len(cells)} cells, {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2 -> {OUTPUT}")


try:
    main()
except Exception as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
