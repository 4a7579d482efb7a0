# NOVICA latch-up and wide-metal spacing figures
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

# kit layer table, relative to PDK_ROOT
LAYER_TABLE = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# layers by their names in the kit's table, a bare name being the drawing purpose
ACTIV = "Activ"
PSD = "pSD"
NSD_BLOCK = "nSD.block"
NWELL = "NWell"
PWELL_BLOCK = "PWell.block"
INDUCTOR = "IND"

# LU.b: every part of an N+ area in the PWell lies within this distance of a pSD-PWell tie
LU_B_UM = 20.0

# wide-line spacing: rule, layer, space, width exceeded, parallel run exceeded (um)
WIDE_SPACE = [
    ("m1_e", "Metal1", 0.22, 0.3, 1.0),
    ("m1_f", "Metal1", 0.6, 10.0, 10.0),
    ("m2_e", "Metal2", 0.24, 0.39, 1.0),
    ("m2_f", "Metal2", 0.6, 10.0, 10.0),
    ("m3_e", "Metal3", 0.24, 0.39, 1.0),
    ("m3_f", "Metal3", 0.6, 10.0, 10.0),
    ("m4_e", "Metal4", 0.24, 0.39, 1.0),
    ("m4_f", "Metal4", 0.6, 10.0, 10.0),
    ("m5_e", "Metal5", 0.24, 0.39, 1.0),
    ("m5_f", "Metal5", 0.6, 10.0, 10.0),
    ("tm2_br", "TopMetal2", 5.0, 5.0, 50.0),
]

# layers whose shapes give the figures, the others only qualify them
MEASURED = [ACTIV] + list(dict.fromkeys(layer for _, layer, *_ in WIDE_SPACE))
READ = [ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, INDUCTOR] + MEASURED[1:]

CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


def layer_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    path = Path(root) / LAYER_TABLE
    if not path.is_file():
        raise RuleError(f"{path}: no such file, so the layers cannot be named")
    try:
        root_element = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuleError(f"{path}: not a readable layer table ({error})")
    if root_element.tag != "layer-properties":
        raise RuleError(f"{path}: not a layer table (its root is {root_element.tag})")

    # Every name must map to exactly one layer and datatype, or a misread table would move a layer.
    table = {}
    for entry in root_element.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name:
            continue
        try:
            layer, datatype = (int(part) for part in (source or "").strip().split("/"))
        except ValueError:
            raise RuleError(f"{path}: layer {name} has the source {source!r}, not LAYER/DATATYPE")
        if table.get(name, (layer, datatype)) != (layer, datatype):
            raise RuleError(f"{path}: layer {name} maps to both {table[name]} and {(layer, datatype)}")
        table[name] = (layer, datatype)
    if not table:
        raise RuleError(f"{path}: no layers in the table")
    return path, table


def resolve(names, path, table):
    specs = {}
    for name in names:
        full = name if "." in name else f"{name}.drawing"
        if full not in table:
            raise RuleError(f"layer {name} ({full}) is not in the kit's layer table {path}")
        specs[name] = table[full]
    return specs


def load(path):
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == Path(path).stem]
        if len(named) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells and none named {Path(path).stem}")
        tops = named
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def holds_any(layout, top, specs):
    for spec in specs:
        index = layout.find_layer(*spec)
        if index is not None and not top.begin_shapes_rec(index).at_end():
            return True
    return False


def grown(ties, distance):
    # An inscribed polygon grows a little less than the distance, so a figure can only err high.
    radius = int(round(distance))
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    return ties.minkowski_sum(circle).merged()


def latchup(layout, top, layers):
    def drawn(name):
        return region(layout, top, layers[name])

    activ = drawn(ACTIV)
    outside = drawn(NWELL) + drawn(PWELL_BLOCK)
    nplus = (activ - drawn(PSD) - drawn(NSD_BLOCK) - outside).merged()
    ties = ((activ & drawn(PSD)) - outside).merged()
    if nplus.is_empty():
        return 0, 0.0, 0, ties.count()
    if ties.is_empty():
        return nplus.count(), math.inf, nplus.count(), 0

    # pieces with a part beyond the limit
    limit = LU_B_UM / layout.dbu
    beyond = nplus - grown(ties, limit)
    violations = nplus.interacting(beyond).count()

    # worst distance by bisection on the grown ties
    box = (nplus + ties).bbox()
    low, high = 0.0, float(math.hypot(box.width(), box.height())) + 1.0
    while high - low > 2.0:
        middle = (low + high) / 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return violations, high * layout.dbu, nplus.count(), ties.count()


def projection(part, other):
    # length of part's projection that overlaps other along other's direction
    dx, dy = other.dx(), other.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = [((point.x - other.p1.x) * dx + (point.y - other.p1.y) * dy) / length for point in (part.p1, part.p2)]
    return max(0.0, min(max(along), length) - max(min(along), 0.0))


def wide_space(layout, top, layers, layer, space, width, run):
    metal = region(layout, top, layers[layer])
    if layer == "TopMetal2":
        metal = (metal - region(layout, top, layers[INDUCTOR])).merged()
    if metal.is_empty():
        return 0
    half = int(round(width / 2 / layout.dbu))
    wide = (metal.sized(-half).sized(half) & metal).merged()
    if wide.is_empty():
        return 0
    wide_edges = wide.edges()
    run_dbu = run / layout.dbu
    pairs = metal.space_check(int(round(space / layout.dbu)), False, db.Metrics.Euclidian, None,
                              int(math.floor(run_dbu)) + 1, None)

    # keep the pairs where a wide part's edge runs beside the other edge for more than the run
    count = 0
    for pair in pairs.each():
        for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
            parts = db.Edges([own]) & wide_edges
            if any(projection(part, other) > run_dbu for part in parts.each()):
                count += 1
                break
    return count


def main(paths):
    if not paths:
        raise RuleError("usage: rules.py GDS [GDS ...]")

    # name every layer from the kit's table before reading a layout
    table_path, table = layer_table()
    layers = resolve(READ, table_path, table)
    print(f"layers from {table_path}: " + ", ".join(f"{name} {layer}/{datatype}"
                                                    for name, (layer, datatype) in layers.items()), flush=True)

    total_lu = 0
    worst = 0.0
    totals = {name: 0 for name, *_ in WIDE_SPACE}
    for path in paths:
        layout, top = load(path)
        print(f"checking {path} (top cell {top.name})", flush=True)
        if not holds_any(layout, top, [layers[name] for name in MEASURED]):
            raise RuleError(f"{path}: holds none of the measured layers ({', '.join(MEASURED)})")

        # LU.b
        violations, distance, pieces, ties = latchup(layout, top, layers)
        total_lu += violations
        worst = max(worst, distance)
        shown = "none" if math.isinf(distance) else f"{distance:.3f} um"
        print(f"  LU.b: {pieces} N+ pieces, {ties} substrate ties, {violations} beyond {LU_B_UM:g} um, worst {shown}")

        # wide-line spacing
        for name, layer, space, width, run in WIDE_SPACE:
            count = wide_space(layout, top, layers, layer, space, width, run)
            totals[name] += count
            if count:
                print(f"  {layer} {name}: {count} spaces under {space:g} um beside lines wider than {width:g} um")

    print(f"lu_b_violations = {total_lu}")
    if math.isinf(worst):
        print("no substrate tie beside N+, so the LU.b distance has no figure", file=sys.stderr)
    else:
        print(f"lu_b_worst_um = {worst:.3f}")
    for name, count in totals.items():
        print(f"wide_space_{name} = {count}")
    print(f"wide_space_violations = {sum(totals.values())}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        sys.exit(2)
