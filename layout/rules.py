import argparse
import math
import os
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_GDS = ROOT / "build" / "gds" / "chain.gds"
LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LATCHUP_REACH = 20.0

# (rule, layers, wider than, parallel run above, space), um
SPACING = [
    ("IHP SG13G2 Layout Rules, M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("IHP SG13G2 Layout Rules, M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("IHP SG13G2 Layout Rules, Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("IHP SG13G2 Layout Rules, Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("IHP SG13G2 Layout Rules, TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]
LATCHUP_RULE = "IHP SG13G2 Layout Rules, LU.b"


class RuleError(Exception):
    pass


def kit_layers():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuleError("PDK_ROOT is not set, so the kit's layer numbers cannot be read")
    path = pathlib.Path(pdk, LAYER_FILE)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read the kit's layer table {path}: {error}") from None
    layers = {}
    for name, layer, datatype in re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)</source>", text):
        layers[name] = (int(layer), int(datatype))
    needed = {"Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"}
    if missing := needed - layers.keys():
        raise RuleError(f"the kit's layer table {path} lacks {', '.join(sorted(missing))}")
    return layers


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius_dbu, points=72):
    # vertices on the circle, so the reach is never overstated
    return db.Polygon([db.Point(round(radius_dbu * math.cos(2 * math.pi * k / points)),
                                round(radius_dbu * math.sin(2 * math.pi * k / points))) for k in range(points)])


def latchup(layout, top, layers):
    activ = region(layout, top, layers["Activ"])
    psd = region(layout, top, layers["pSD"])
    nwell = region(layout, top, layers["NWell"])
    contacts = region(layout, top, layers["Cont"])
    outside = activ - nwell
    nplus = outside - psd
    ties = (outside & psd).interacting(contacts)
    reach = db.Region()
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(circle(LATCHUP_REACH / layout.dbu), True))
    far = nplus - reach.merged()
    return [(LATCHUP_RULE, f"N+ Activ beyond {LATCHUP_REACH:g} um of a substrate tie", polygon.bbox())
            for polygon in far.each()]


def spacing(layout, top, layers):
    found = []
    for rule, names, width, run, space in SPACING:
        half = round(width / 2 / layout.dbu)
        for name in names:
            metal = region(layout, top, layers[name])
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            pairs = metal.separation_check(wide, round(space / layout.dbu), min_projection=round(run / layout.dbu) + 1)
            for pair in pairs.each():
                found.append((rule, f"{name} closer than {space:g} um to a line wider than {width:g} um "
                                    f"over more than {run:g} um", pair.bbox()))
    return found


def check(path):
    layers = kit_layers()
    layout, top = load(path)
    found = latchup(layout, top, layers) + spacing(layout, top, layers)
    return layout, top, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds", nargs="?", default=str(DEFAULT_GDS))
    args = parser.parse_args(argv)
    try:
        layout, top, found = check(args.gds)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu
    for rule, what, box in found:
        print(f"{rule}: {what} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
              f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) in {top.name}")
    if found:
        print(f"{len(found)} violations in {args.gds}")
        return 1
    print(f"{top.name}: LU.b and wide-metal spacing clean in {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
