import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LUB_MAX_UM = 20.0
CIRCLE_POINTS = 360

# Wide lines that have no facing neighbour within this reach print the reach
# as a lower bound on their space.
METAL_REACH_UM = 20.0
TOPMETAL_REACH_UM = 100.0

# LAYERS
# Names as in the kit's layer table, sg13g2.lyp.
LAYER_NAMES = {
    "activ": "Activ.drawing",       # 1/0
    "cont": "Cont.drawing",         # 6/0
    "nsd_block": "nSD.block",       # 7/21
    "psd": "pSD.drawing",           # 14/0
    "nwell": "NWell.drawing",       # 31/0
    "pwell_block": "PWell.block",   # 46/21
    "ind": "IND.drawing",           # 27/0
    "metal1": "Metal1.drawing",     # 8/0
    "metal2": "Metal2.drawing",     # 10/0
    "metal3": "Metal3.drawing",     # 30/0
    "metal4": "Metal4.drawing",     # 50/0
    "metal5": "Metal5.drawing",     # 67/0
    "topmetal2": "TopMetal2.drawing",  # 134/0
}

# SPACING RULES
# figure, layer, width (line wider than), run (parallel run above), space, reach
SPACE_RULES = [("space_wide_metal1", "metal1", 0.3, 1.0, 0.22, METAL_REACH_UM),
               ("space_wide10_metal1", "metal1", 10.0, 10.0, 0.6, METAL_REACH_UM)]
for number in range(2, 6):
    SPACE_RULES.append((f"space_wide_metal{number}", f"metal{number}", 0.39, 1.0, 0.24, METAL_REACH_UM))
    SPACE_RULES.append((f"space_wide10_metal{number}", f"metal{number}", 10.0, 10.0, 0.6, METAL_REACH_UM))
SPACE_RULES.append(("space_wide_topmetal2", "topmetal2", 5.0, 50.0, 5.0, TOPMETAL_REACH_UM))


class MeasureError(Exception):
    pass


# INPUTS

def default_layer_table():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    return os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"layer table {path} does not exist")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"layer table {path} is not readable XML: {error}")

    sources = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip()

    layers = {}
    missing = []
    for key, name in LAYER_NAMES.items():
        source = sources.get(name)
        if source is None:
            missing.append(name)
            continue
        fields = source.split("@")[0].split("/")
        try:
            layers[key] = (int(fields[0]), int(fields[1]))
        except (IndexError, ValueError):
            raise MeasureError(f"layer table {path}: {name} has the source \"{source}\", expected LAYER/DATATYPE")
    if missing:
        raise MeasureError(f"layer table {path} lacks {', '.join(missing)}")
    return layers


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise MeasureError(f"GDS file {path} does not exist")
    with open(path, "rb") as stream:
        start = stream.read(4)
    # Every GDS file opens with a 6-byte HEADER record. Checking it keeps
    # KLayout from reading some other format it happens to recognise.
    if start != b"\x00\x06\x00\x02":
        raise MeasureError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path} cannot be read: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            raise MeasureError(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if not tops:
        raise MeasureError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise MeasureError(f"{path} has {len(tops)} top cells ({names}), name one")
    return layout, tops[0]


def region(layout, top, layers, key):
    layer, datatype = layers[key]
    index = layout.find_layer(db.LayerInfo(layer, datatype))
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# LU.B

def circle(radius):
    # Vertices on the circle, so the polygon lies inside it and a distance
    # found with it is never short of the true one.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def latchup(layout, top, layers, notes):
    activ = region(layout, top, layers, "activ")
    psd = region(layout, top, layers, "psd")
    outside_wells = region(layout, top, layers, "nwell") + region(layout, top, layers, "pwell_block")
    outside_wells.merge()

    # N+ is Activ without pSD or nSD:block, as the kit's deck derives it.
    # nSD itself is drawn only on a few devices.
    nplus = (activ - psd - region(layout, top, layers, "nsd_block")) - outside_wells
    ties = ((activ & psd) - outside_wells).interacting(region(layout, top, layers, "cont"))
    if nplus.is_empty():
        notes.append("no N+ Activ outside NWell, no LU.b figure")
        return []
    if ties.is_empty():
        raise MeasureError("N+ Activ lies outside NWell but no contacted substrate tie exists")

    # Bisect on the radius of the disc that, swept over the ties, covers
    # every part of N+.
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle
    distance = high * layout.dbu
    return [("lub_max_um", distance), ("lub_margin_um", LUB_MAX_UM - distance)]


# WIDE-LINE SPACING

def spacing(layout, top, layers, notes):
    figures = []
    dbu = layout.dbu
    for figure, key, width, run, space, reach in SPACE_RULES:
        metal = region(layout, top, layers, key)
        if key == "topmetal2":
            # The kit does not apply TM2.bR inside inductors.
            metal = metal - region(layout, top, layers, "ind")
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            notes.append(f"no {key} line wider than {width:g} um, no {figure} figure")
            continue

        # Shielding is off because, where both lines are wide, the wide part's
        # own edge would shield the facing metal edge and the space be lost.
        pairs = metal.separation_check(wide, round(reach / dbu), False, db.Region.Euclidian,
                                       None, round(run / dbu) + 1, None, False)
        distances = [pair.distance() for pair in pairs.each()]
        if distances:
            smallest = min(distances) * dbu
        else:
            smallest = reach
            notes.append(f"{key} lines wider than {width:g} um have no neighbour within {reach:g} um "
                         f"over a run above {run:g} um, {figure} is that reach")
        figures.append((f"{figure}_um", smallest))
        figures.append((f"{figure}_margin_um", smallest - space))
    return figures


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", default="")
    parser.add_argument("--layers", default="", help="layer table (default: the kit's sg13g2.lyp)")
    arguments = parser.parse_args()

    try:
        layers = read_layer_table(arguments.layers or default_layer_table())
        layout, top = read_layout(arguments.gds, arguments.top)
        notes = []
        figures = latchup(layout, top, layers, notes) + spacing(layout, top, layers, notes)
    except MeasureError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
