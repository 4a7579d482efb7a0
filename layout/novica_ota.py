# NOVICA folded-cascode OTA layout
import os
import pya

# device rows, left to right; D is a dummy with every terminal on its supply
SINK_ROWS = ["D c a b a b d D", "D d b D a D c D"]
NCASC_ROW = "D P N N P D"
INPUT_ROW = "D A B B A D"
PCASC_ROW = "D P N N P D"
TOP_ROW = "D P N T T N P D"

# letter: kit cell, total width, length, fingers, source, drain, gate (a dummy names its supply)
SINKS = {
    "a": ("nmosHV", "4.4u", "4u", 1, "vss", "fp", "vbn"),
    "b": ("nmosHV", "4.4u", "4u", 1, "vss", "fn", "vbn"),
    "c": ("nmosHV", "4.4u", "4u", 1, "vss", "fp", "vctl"),
    "d": ("nmosHV", "4.4u", "4u", 1, "vss", "fn", "vctl"),
    "D": ("nmosHV", "4.4u", "4u", 1, "vss"),
}
NCASC = {
    "P": ("nmosHV", "9.5u", "2u", 2, "fp", "outp", "vbnc"),
    "N": ("nmosHV", "9.5u", "2u", 2, "fn", "outn", "vbnc"),
    "D": ("nmosHV", "4.75u", "2u", 1, "vss"),
}
# The input dummies sit in the tail well and are shorted to tail, because on vdd their P+ would forward-bias
# into a well that sits below vdd.
INPUT = {
    "A": ("pmosHV", "16u", "1u", 4, "tail", "fn", "inp"),
    "B": ("pmosHV", "16u", "1u", 4, "tail", "fp", "inn"),
    "D": ("pmosHV", "4u", "1u", 1, "tail"),
}
PCASC = {
    "P": ("pmosHV", "4.75u", "1u", 1, "topp", "outp", "vbpc"),
    "N": ("pmosHV", "4.75u", "1u", 1, "topn", "outn", "vbpc"),
    "D": ("pmosHV", "4.75u", "1u", 1, "vdd"),
}
TOPS = {
    "P": ("pmosHV", "4.83u", "2u", 1, "vdd", "topp", "vbp"),
    "N": ("pmosHV", "4.83u", "2u", 1, "vdd", "topn", "vbp"),
    "T": ("pmosHV", "6.03u", "2u", 1, "vdd", "tail", "vbp"),
    "D": ("pmosHV", "4.83u", "2u", 1, "vdd"),
}
MATCHED = {"sinks": ["ab", "cd"], "ncasc": ["PN"], "input": ["AB"], "pcasc": ["PN"], "tops": ["PN"]}

# bottom to top: tap strips, track bands (Metal2, gates of the row above last) and rows
# The p and n tracks of each band have like neighbours, so both sides couple alike.
STACK = [
    ("tap", "ptap", "vss"),
    ("tracks", ["vbn", "vctl"]),
    ("row", [("sinks", SINK_ROWS[0], SINKS)]),
    ("tracks", ["vss", "fp", "fn", "vss", "vbn", "vctl"]),
    ("row", [("sinks", SINK_ROWS[1], SINKS)]),
    ("tracks", ["vss", "fp", "fn", "vss", "vbnc"]),
    ("row", [("ncasc", NCASC_ROW, NCASC)]),
    ("tracks", ["outp", "fp", "fn", "outn"]),
    ("tap", "ptap", "vss"),
    ("tracks", ["inp", "inn"]),
    ("row", [("input", INPUT_ROW, INPUT)]),
    ("tracks", ["tail", "fp", "fn", "tail", "vbpc", "vbp"]),
    ("row", [("pcasc", PCASC_ROW, PCASC), ("tops", TOP_ROW, TOPS)]),
    ("tracks", ["outp", "topp", "tail", "topn", "outn"]),
    ("tap", "ntap", "vdd"),
]
LEFT_RISERS = ["vss", "fp", "outp", "vbn", "tail"]
RIGHT_RISERS = ["vss", "fn", "outn", "vctl"]
PARTNERS = {"fp": "fn", "outp": "outn", "topp": "topn", "inp": "inn"}
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "fp", "fn", "vctl", "vbp", "vbpc", "vbn", "vbnc"]

# dimensions in nm
GAP = 600          # active to active within a row
GROUP_GAP = 1800   # between the two groups of the top row
PITCH = 600        # Metal2 track and Metal3 riser pitch
WIRE = 300         # track and riser width, below the wide-metal limits
PAD = 290          # Metal1 around a via or contact
CUT = 190          # Via1 and Via2
CONT = 160
TAP_H = 1000
WELL_TAP = 1000    # ntap beside the input row

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("novica_ota")
L = {name: layout.layer(*spec) for name, spec in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0), "m2_text": (10, 25),
}.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def kit_cell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    shapes = lambda key: sorted((s.box for s in cell.shapes(L[key]).each() if s.is_box()), key=lambda b: b.left)
    active = max(shapes("activ"), key=lambda b: b.area())
    return cell, active, shapes("m1"), shapes("poly")


# place rows
def build_row(group, order, table):
    devices = []
    for letter in order.split():
        kind, w, l, fingers, *nets = table[letter]
        cell, active, stripes, gates = kit_cell(kind, {"w": w, "l": l, "ng": str(fingers)})
        devices.append(dict(group=group, letter=letter, cell=cell, active=active, stripes=stripes, gates=gates, nets=nets))
    return devices


def row_width(devices):
    return sum(d["active"].width() for d in devices) + GAP * (len(devices) - 1)


groups = {}
widths = []
for item in STACK:
    if item[0] == "row":
        parts = [build_row(*part) for part in item[1]]
        groups[id(item)] = parts
        widths.append(sum(row_width(p) for p in parts) + GROUP_GAP * (len(parts) - 1))
span = (max(widths) // 20 + 1) * 10

# vertical stack
tracks = {}        # net -> list of track heights
bands = []         # heights of each band's tracks
tap_strips = []
placed_rows = []
y = 0
previous = None
for item in STACK:
    kind = item[0]
    if kind == "tap":
        centre = y + (1000 if previous == "tracks" else 0) + TAP_H // 2
        tap_strips.append((item[1], item[2], centre))
        tracks.setdefault(item[2], []).append(centre)
        y = centre + TAP_H // 2
    elif kind == "tracks":
        first = y + {"tap": 1100, "row": 700}[previous]
        for i, net in enumerate(item[1]):
            tracks.setdefault(net, []).append(first + i * PITCH)
        bands.append([first + i * PITCH for i in range(len(item[1]))])
        y = first + (len(item[1]) - 1) * PITCH
    else:
        base = y + 1000
        parts = groups[id(item)]
        x = -(sum(row_width(p) for p in parts) + GROUP_GAP * (len(parts) - 1)) // 2 // 10 * 10
        height = 0
        for part in parts:
            for d in part:
                d["x"], d["y"] = x - d["active"].left, base - d["active"].bottom
                top.insert(pya.CellInstArray(d["cell"].cell_index(), pya.Trans(d["x"], d["y"])))
                x += d["active"].width() + GAP
                height = max(height, d["active"].height())
            x += GROUP_GAP - GAP
        placed_rows.append((base, height, [d for p in parts for d in p]))
        y = base + height
    previous = kind


reach = {}         # track height -> x of every via on it


def via1(x, track):
    square("via1", x, track, CUT)
    reach.setdefault(track, []).append(x)


def row_of(group):
    return next(r for r in placed_rows if any(d["group"] == group for d in r[2]))


def band_above(row_top, net):
    above = [t for t in tracks[net] if t > row_top]
    return min(above)


def band_below(row_base, net):
    below = [t for t in tracks[net] if t < row_base]
    return max(below)


# gates, drains and sources
tap_centres = {c for _, _, c in tap_strips}
for base, height, devices in placed_rows:
    for d in devices:
        dx, dy = d["x"], d["y"]
        gates = [g.moved(dx, dy) for g in d["gates"]]
        stripes = [s.moved(dx, dy) for s in d["stripes"]]
        dummy = len(d["nets"]) == 1
        gate_x = gates[0].center().x
        box("poly", gates[0].left, base - 480, gates[-1].right, gates[0].bottom)
        square("cont", gate_x, base - 330, CONT)
        box("m1", gate_x - PAD // 2, base - 460, gate_x + PAD // 2, base - 200)
        if dummy:
            supply = d["nets"][0]
            box("m1", stripes[0].left, base - 460, stripes[-1].right, base - 200)
            for s in stripes:
                box("m1", s.left, base - 460, s.right, s.bottom)
            nets = [supply] * len(stripes)
        else:
            source, drain, gate = d["nets"]
            nets = [source if i % 2 == 0 else drain for i in range(len(stripes))]
            ty = band_below(base, gate)
            box("m1", gate_x - PAD // 2, ty - PAD // 2, gate_x + PAD // 2, base - 200)
            via1(gate_x, ty)
        for s, net in zip(stripes, nets):
            ty = band_above(s.top, net)
            cx = s.center().x
            box("m1", s.left, s.top, s.right, ty)
            if ty not in tap_centres:
                box("m1", cx - PAD // 2, ty - PAD // 2, cx + PAD // 2, ty + PAD // 2)
                via1(cx, ty)

# matched pairs share their centroid
for name, pairs in MATCHED.items():
    devices = [d for _, _, ds in placed_rows for d in ds if d["group"] == name]
    for pair in pairs:
        centroids = []
        for letter in pair:
            centres = [d["active"].moved(d["x"], d["y"]).center() for d in devices if d["letter"] == letter]
            centroids.append((sum(c.x for c in centres) / len(centres), sum(c.y for c in centres) / len(centres)))
        assert abs(centroids[0][0] - centroids[1][0]) < 1 and abs(centroids[0][1] - centroids[1][1]) < 1, (name, pair)

# substrate and well ties
for kind, net, centre in tap_strips:
    if kind == "ptap":
        cell = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % (2 * span / 1000), "l": "1u"})
        x0, x1 = -span, span
    else:
        devices = row_of("tops")[2]
        x0 = min(d["x"] + d["active"].left for d in devices)
        x1 = max(d["x"] + d["active"].right for d in devices)
        cell = layout.create_cell("ntap1", "SG13_dev", {"w": "%gu" % ((x1 - x0) / 1000), "l": "1u"})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x0, centre - TAP_H // 2)))
    for x in range(x0 + 600, x1 - 400, 2000):
        via1(x, centre)

input_base, input_height, input_devices = row_of("input")
input_left = min(d["x"] + d["active"].left for d in input_devices)
input_right = max(d["x"] + d["active"].right for d in input_devices)
tail_track = band_above(input_base + input_height, "tail")
well_tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "%gu" % (input_height / 1000)})
for x in (input_left - WELL_TAP - 1000, input_right + WELL_TAP):
    top.insert(pya.CellInstArray(well_tap.cell_index(), pya.Trans(x, input_base)))
    box("m1", x + 500 - PAD // 2, input_base + input_height - 1000, x + 500 + PAD // 2, tail_track + PAD // 2)
    via1(x + 500, tail_track)

# wells, implant and thick oxide
box("nwell", input_left - WELL_TAP - 1000 - 620, input_base - 620, input_right + WELL_TAP + 1620, input_base + input_height + 620)
box("psd", input_left - 180, input_base - 400, input_right + 180, input_base + input_height + 400)
top_base, top_height, top_devices = row_of("tops")
top_left = min(d["x"] + d["active"].left for d in top_devices)
top_right = max(d["x"] + d["active"].right for d in top_devices)
vdd_tap = tap_strips[-1][2]
box("nwell", top_left - 620, top_base - 620, top_right + 620, vdd_tap + TAP_H // 2 + 620)
box("psd", top_left - 180, top_base - 400, top_right + 180, top_base + top_height + 400)

# Metal2 tracks from via to via, joined by Metal3 risers at the sides
riser_x = {}
for side, nets in ((-1, LEFT_RISERS), (1, RIGHT_RISERS)):
    for i, net in enumerate(nets):
        riser_x.setdefault(net, []).append(side * (span + 1200 + i * PITCH))
ends = {}
for net, heights in tracks.items():
    for ty in heights:
        xs = reach.get(ty, []) + riser_x.get(net, [])
        ends[ty] = (min(xs) - 250, max(xs) + 250)

# give each p and n track the same run, mirrored
net_at = {ty: net for net, heights in tracks.items() for ty in heights}
for band in bands:
    for ty in band:
        twin = next((t for t in band if net_at[t] == PARTNERS.get(net_at[ty])), None)
        if twin is not None:
            left = min(ends[ty][0], -ends[twin][1])
            right = max(ends[ty][1], -ends[twin][0])
            ends[ty], ends[twin] = (left, right), (-right, -left)

# stretch a shield track over the whole of its band
for band in bands:
    for ty in band:
        if ty not in reach:
            ends[ty] = (min(ends[t][0] for t in band), max(ends[t][1] for t in band))

for net, heights in tracks.items():
    for ty in heights:
        box("m2", ends[ty][0], ty - WIRE // 2, ends[ty][1], ty + WIRE // 2)
    for rx in riser_x.get(net, []):
        box("m3", rx - WIRE // 2, min(heights) - 150, rx + WIRE // 2, max(heights) + 150)
        for ty in heights:
            square("via2", rx, ty, CUT)
x_min = min(x for x, _ in ends.values()) - 400
x_max = max(x for _, x in ends.values()) + 400
box("tgo", x_min, -800, x_max, vdd_tap + TAP_H // 2 + 800)

# port labels on their Metal2 tracks
for net in PORTS:
    top.shapes(L["m2_text"]).insert(pya.Text(net, pya.Trans(ends[tracks[net][0]][0] + 200, tracks[net][0])))

bbox = top.dbbox()
print("novica_ota: %.2f um x %.2f um" % (bbox.width(), bbox.height()))
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/novica_ota.gds")
