# NOVICA CMFB layout
import os
import pya

# Name the net on each terminal (drain, gate, source)
MOS = {
    "IRP": ("pmosHV", "refreshb", "refresh", "vdd"),
    "IRN": ("nmosHV", "refreshb", "refresh", "vss"),
    "ISP": ("pmosHV", "shareb", "share", "vdd"),
    "ISN": ("nmosHV", "shareb", "share", "vss"),
    "IEP": ("pmosHV", "eqb", "eq", "vdd"),
    "IEN": ("nmosHV", "eqb", "eq", "vss"),
    "RVPN": ("nmosHV", "crbp", "refresh", "vcm"),
    "RVPP": ("pmosHV", "crbp", "refreshb", "vcm"),
    "RVNN": ("nmosHV", "crbn", "refresh", "vcm"),
    "RVNP": ("pmosHV", "crbn", "refreshb", "vcm"),
    "RBP": ("nmosHV", "crtp", "refresh", "vbn"),
    "RBN": ("nmosHV", "crtn", "refresh", "vbn"),
    "SOPN": ("nmosHV", "crbp", "share", "outp"),
    "SOPP": ("pmosHV", "crbp", "shareb", "outp"),
    "SONN": ("nmosHV", "crbn", "share", "outn"),
    "SONP": ("pmosHV", "crbn", "shareb", "outn"),
    "SCP": ("nmosHV", "crtp", "share", "vctl"),
    "SCN": ("nmosHV", "crtn", "share", "vctl"),
    "EQN": ("nmosHV", "vctl", "eq", "vbn"),
    "EQP": ("pmosHV", "vctl", "eqb", "vbn"),
}
SIZE = {"nmosHV": {"w": "0.5u", "l": "0.45u", "ng": "1"}, "pmosHV": {"w": "1u", "l": "0.45u", "ng": "1"}}

# List each capacitor: plate side in um, top plate net, bottom plate net
CAPS = {
    "CCP": (8.11, "vctl", "outp"),
    "CCN": (8.11, "vctl", "outn"),
    "CRP": (5.72, "crtp", "crbp"),
    "CRN": (5.72, "crtn", "crbn"),
}

# Order the rows and tracks. T is a substrate tie (with a well tie above it at both ends). A device marked '
# has its drain turned toward the centre, which keeps each crtp/crtn strap short and away from vctl.
ROW = "T SOPN SOPP RVPN RVPP SCP' RBP IRN IRP ISN ISP T IEP IEN EQP EQN RBN SCN' RVNP RVNN SONP SONN T"
CAP_ROW = "CCP CRP | CRN CCN"
TRACKS = "share refresh eq vss crtp|crtn crbp|crbn vbn vctl vcm outp|outn vdd refreshb shareb eqb"
PORTS = "vdd vss outp outn vctl vcm vbn refresh share eq"

PITCH = 1.6
TRACK_Y0 = 1.5
TRACK_PITCH = 0.5
NMOS_Y = 0.0
PMOS_Y = 9.0
CAP_GAP = 2.2
CENTER_GAP = 1.0

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("novica_cmfb")
L = {name: layout.layer(*spec) for name, spec in {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "m2_text": (10, 25), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "psd": (14, 0),
    "tgo": (44, 0)}.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def place(cell, x, y, mirror=False):
    trans = pya.DTrans(pya.DTrans.M90, x, y) if mirror else pya.DTrans(x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


# Assign a track to each net (a split row holds a left and a right net)
track_y = {}
for index, entry in enumerate(TRACKS.split()):
    for net in entry.split("|"):
        track_y[net] = TRACK_Y0 + index * TRACK_PITCH
taps = {}


# Strap a terminal to its net's track on Metal1, with Via1
def stub(x, y_from, net, width=0.16):
    y = track_y[net]
    box("m1", x - width / 2, y_from, x + width / 2, y)
    box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    square("via1", x, y, 0.095)
    taps.setdefault(net, []).append(x)


# Stack Via2 to Via4 from a net's track up to Metal5
def stack(x, net):
    y = track_y[net]
    for via, metal in (("via2", "m3"), ("via3", "m4"), ("via4", None)):
        square(via, x, y, 0.095)
        if metal:
            square(metal, x, y, 0.2)
    taps.setdefault(net, []).append(x)


# Place the transistor rows and strap every terminal
slots = ROW.split()
center = (len(slots) - 1) / 2
cells = {kind: layout.create_cell(kind, "SG13_dev", size) for kind, size in SIZE.items()}
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
for index, name in enumerate(slots):
    x = (index - center) * PITCH
    if name == "T":
        place(ptap, x - 0.5, NMOS_Y - 0.25)
        stub(x, NMOS_Y + 0.7, "vss")
        if index in (0, len(slots) - 1):
            place(ntap, x - 0.5, PMOS_Y)
            stub(x, PMOS_Y + 0.05, "vdd")
        continue
    kind, drain, gate, source = MOS[name.rstrip("'")]
    mirror = (x > 0) != name.endswith("'")
    place(cells[kind], x + 0.565 if mirror else x - 0.565, PMOS_Y if kind == "pmosHV" else NMOS_Y, mirror)
    side = 1 if mirror else -1
    if kind == "nmosHV":
        box("poly", x - 0.225, NMOS_Y + 0.68, x + 0.225, NMOS_Y + 1.0)
        square("cont", x, NMOS_Y + 0.78, 0.08)
        stub(x, NMOS_Y + 0.65, gate)
        stub(x + side * 0.415, NMOS_Y + 0.5, drain)
        stub(x - side * 0.415, NMOS_Y + 0.5, source)
    else:
        box("poly", x - 0.225, PMOS_Y - 0.52, x + 0.225, PMOS_Y - 0.18)
        square("cont", x, PMOS_Y - 0.28, 0.08)
        stub(x, PMOS_Y - 0.15, gate)
        stub(x + side * 0.415, PMOS_Y, drain)
        stub(x - side * 0.415, PMOS_Y, source)

# Cover the rows with one oxide, well and implant each
edge = center * PITCH
box("tgo", -edge - 1.2, NMOS_Y - 0.6, edge + 1.2, PMOS_Y + 1.7)
box("nwell", -edge - 1.2, PMOS_Y - 0.62, edge + 1.2, PMOS_Y + 1.62)
box("psd", -edge + 2 * PITCH, PMOS_Y - 0.4, edge - 2 * PITCH, PMOS_Y + 1.4)

# Place the capacitors over the tracks, bottom plate tied on the inner side, top plate on the outer side.
# The top plate reaches Metal5 through a TopMetal1 tab and TopVia1 beside its own bottom plate.
left, right = (part.split() for part in CAP_ROW.split("|"))
channel_mid = TRACK_Y0 + (len(TRACKS.split()) - 1) * TRACK_PITCH / 2
for names, side in ((left[::-1], -1), (right, 1)):
    inner = CENTER_GAP / 2
    for name in names:
        side_um, top_net, bottom_net = CAPS[name]
        plate = side_um + 1.2
        outer = inner + plate
        x_mim = min(side * (inner + 0.6), side * (outer - 0.6))
        place(layout.create_cell("cmim", "SG13_dev", {"w": f"{side_um}u", "l": f"{side_um}u"}),
              x_mim, channel_mid - side_um / 2)
        stack(side * (inner + 0.3), bottom_net)
        island = side * (outer + 0.61)
        y = track_y[top_net]
        square("m5", island, y, 0.31)
        square("topvia1", island, y, 0.21)
        box("tm1", side * (inner + plate / 2), y - 0.82, island + side * 0.63, y + 0.82)
        stack(island, top_net)
        inner = outer + CAP_GAP

# Draw the tracks on Metal2 and label the ports
for net, xs in taps.items():
    y = track_y[net]
    box("m2", min(xs) - 0.2, y - 0.13, max(xs) + 0.2, y + 0.13)
for net in PORTS.split():
    top.shapes(L["m2_text"]).insert(pya.DText(net, min(taps[net]), track_y[net]))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/novica_cmfb.gds")
size = top.dbbox()
print(f"novica_cmfb: {size.width():.2f} um x {size.height():.2f} um")
