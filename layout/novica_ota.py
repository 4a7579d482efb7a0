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
# A band marked clear starts RING_CLEAR above the ring below it.
# The p and n tracks of each band have like neighbours, so both sides couple alike. The two output bands
# hold outp and outn in opposite order, so each output lies once beside a device row and once beside a tap.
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
    ("tap", "ring", "tail"),
    ("tracks", ["tail", "inp", "inn", "tail"]),
    ("row", [("input", INPUT_ROW, INPUT)]),
    ("tracks", ["tail", "fp", "fn", "tail"]),
    ("tap", "ring", "tail"),
    ("tracks", ["vbpc", "vbp"], "clear"),
    ("row", [("pcasc", PCASC_ROW, PCASC), ("tops", TOP_ROW, TOPS)]),
    ("tracks", ["outn", "topn", "tail", "topp", "outp"]),
    ("tap", "ntap", "vdd"),
]
LEFT_RISERS = ["vss", "fp", "outp", "vbn", "tail"]
RIGHT_RISERS = ["vss", "fn", "outn", "vctl", "tail"]
PARTNERS = {"fp": "fn", "outp": "outn", "topp": "topn", "inp": "inn"}
TWIN = {**PARTNERS, **{n: p for p, n in PARTNERS.items()}}
EXITS = ["inp", "inn"]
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
TAP_GAP = 1300     # ptap active to ring active, for the ring's well (NW.e1, NW.f1)
RING_GAP = 1000    # input row active to the ring's sides
RING_CLEAR = 1700  # ring to the gate tracks above it, for the wells of different nets (NW.b1, NBL.d)
RING_WELL = 620    # NWell round the ring (NW.e1)

# NoMetFiller keeps the fill of every metal level off the input pair. The kit's Metal no-fill layers are
# left out because Magic reads them as obstructions and drops most of the capacitance of the wires under
# them, and the Activ and GatPoly ones because Magic reads them as obstructions, which split the gates.
# Activ and GatPoly fill keep 1 um and 1.1 um from any NWell (AFil.d, GFil.e), so none can land in the ring.
NO_FILL = [(160, 0)]

LABEL_PROPERTY = 1  # GDS property of each device instance with its letter, for the layout picture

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
        gap = {"tracks": 1000, "tap": TAP_GAP}.get(previous, 0)
        centre = y + gap + TAP_H // 2
        tap_strips.append((item[1], item[2], centre))
        tracks.setdefault(item[2], []).append(centre)
        y = centre + TAP_H // 2
    elif kind == "tracks":
        first = y + (RING_CLEAR if item[-1] == "clear" else {"tap": 1100, "row": 700}[previous])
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
                placed = top.insert(pya.CellInstArray(d["cell"].cell_index(), pya.Trans(d["x"], d["y"])))
                placed.set_property(LABEL_PROPERTY, d["letter"])
                x += d["active"].width() + GAP
                height = max(height, d["active"].height())
            x += GROUP_GAP - GAP
        placed_rows.append((base, height, [d for p in parts for d in p]))
        y = base + height
    previous = kind
net_at = {ty: net for net, heights in tracks.items() for ty in heights}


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


def twin_track(ty):
    # the track of the net's twin in the same band
    band = next((b for b in bands if ty in b), [])
    return next((t for t in band if net_at[t] == TWIN.get(net_at[ty])), None)


# gates, drains and sources
# A p or n net's Metal1 runs on to its twin's track, so both nets of a pair carry the same Metal1.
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
            end = min(ty, twin_track(ty) or ty)
            box("m1", gate_x - PAD // 2, end - PAD // 2, gate_x + PAD // 2, base - 200)
            via1(gate_x, ty)
        for s, net in zip(stripes, nets):
            ty = band_above(s.top, net)
            cx = s.center().x
            if ty in tap_centres:
                box("m1", s.left, s.top, s.right, ty)
                continue
            end = max(ty, twin_track(ty) or ty)
            box("m1", s.left, s.top, s.right, end)
            for level in {ty, end}:
                box("m1", cx - PAD // 2, level - PAD // 2, cx + PAD // 2, level + PAD // 2)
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

# tie ring round the input row
# The ring is an ntap on tail, because tail is the pair's well and body net. It holds the whole well at the
# source potential and collects the carriers that reach the well, which a ptap outside the well would not.
input_base, input_height, input_devices = row_of("input")
input_left = min(d["x"] + d["active"].left for d in input_devices)
input_right = max(d["x"] + d["active"].right for d in input_devices)
ring_left = input_left - RING_GAP - 1000
ring_right = input_right + RING_GAP + 1000
ring_low, ring_high = [c for kind, _, c in tap_strips if kind == "ring"]

# substrate and well ties
for kind, net, centre in tap_strips:
    if kind == "ptap":
        cell = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % (2 * span / 1000), "l": "1u"})
        x0, x1 = -span, span
    elif kind == "ring":
        x0, x1 = ring_left, ring_right
        cell = layout.create_cell("ntap1", "SG13_dev", {"w": "%gu" % ((x1 - x0) / 1000), "l": "1u"})
    else:
        devices = row_of("tops")[2]
        x0 = min(d["x"] + d["active"].left for d in devices)
        x1 = max(d["x"] + d["active"].right for d in devices)
        cell = layout.create_cell("ntap1", "SG13_dev", {"w": "%gu" % ((x1 - x0) / 1000), "l": "1u"})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x0, centre - TAP_H // 2)))
    for x in range(x0 + 600, x1 - 400, 2000):
        via1(x, centre)
ring_side = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "%gu" % ((ring_high - ring_low - TAP_H) / 1000)})
for x in (ring_left, ring_right - 1000):
    top.insert(pya.CellInstArray(ring_side.cell_index(), pya.Trans(x, ring_low + TAP_H // 2)))
    box("m1", x + 80, ring_low, x + 920, ring_high)

# wells, implant and thick oxide
ring_box = pya.Box(ring_left, ring_low - TAP_H // 2, ring_right, ring_high + TAP_H // 2).enlarged(RING_WELL, RING_WELL)
top.shapes(L["nwell"]).insert(ring_box)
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
edge = max(abs(x) for xs in riser_x.values() for x in xs) + 250
ends = {}
for net, heights in tracks.items():
    for ty in heights:
        xs = reach.get(ty, []) + riser_x.get(net, [])
        ends[ty] = (min(xs) - 250, max(xs) + 250)

# Column floorplan: the capacitor array sits to the left of the OTA, so inp and inn leave at the left edge,
# where they meet the array's sump and sumn pins.
for net in EXITS:
    for ty in tracks[net]:
        ends[ty] = (-edge, ends[ty][1])

# give each p and n track the same run, mirrored, or side by side for the inputs that leave at one edge, and
# centre every other track of such a band
for band in bands:
    for ty in band:
        twin = twin_track(ty)
        if twin is not None and net_at[ty] in EXITS:
            run = (min(ends[ty][0], ends[twin][0]), max(ends[ty][1], ends[twin][1]))
            ends[ty] = ends[twin] = run
        elif twin is not None:
            left = min(ends[ty][0], -ends[twin][1])
            right = max(ends[ty][1], -ends[twin][0])
            ends[ty], ends[twin] = (left, right), (-right, -left)
    if any(twin_track(ty) for ty in band):
        for ty in band:
            if twin_track(ty) is None:
                reach_out = max(-ends[ty][0], ends[ty][1])
                ends[ty] = (-reach_out, reach_out)

# stretch a shield track over the whole of its band
for band in bands:
    for ty in band:
        if ty not in reach:
            ends[ty] = (min(ends[t][0] for t in band), max(ends[t][1] for t in band))

# each riser of a pair spans both nets' tracks
spans = {}
for net, heights in tracks.items():
    both = heights + tracks.get(TWIN.get(net), [])
    spans[net] = (min(both) - 150, max(both) + 150)

for net, heights in tracks.items():
    for ty in heights:
        box("m2", ends[ty][0], ty - WIRE // 2, ends[ty][1], ty + WIRE // 2)
    for rx in riser_x.get(net, []):
        box("m3", rx - WIRE // 2, spans[net][0], rx + WIRE // 2, spans[net][1])
        for ty in heights:
            square("via2", rx, ty, CUT)
x_min = min(x for x, _ in ends.values()) - 400
x_max = max(x for _, x in ends.values()) + 400
box("tgo", x_min, -800, x_max, vdd_tap + TAP_H // 2 + 800)

# keep fill off the input pair and its ring
for spec in NO_FILL:
    top.shapes(layout.layer(*spec)).insert(ring_box)

# port labels on their Metal2 tracks
for net in PORTS:
    top.shapes(L["m2_text"]).insert(pya.Text(net, pya.Trans(ends[tracks[net][0]][0] + 200, tracks[net][0])))

bbox = top.dbbox()
print("novica_ota: %.2f um x %.2f um" % (bbox.width(), bbox.height()))
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/novica_ota.gds")
