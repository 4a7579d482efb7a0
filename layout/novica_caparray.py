# NOVICA capacitor array layout
import pya

# placement: P and N are Cs units, p and n the Cf units, D dummies on vss
PLAN = """
D D D D D D D
D P P p P P D
D N N n N N D
D D D D D D D
"""

# top plate and bottom plate net of each unit
UNITS = {
    "P": ("sump", "cinp"),
    "p": ("sump", "outp"),
    "N": ("sumn", "cinn"),
    "n": ("sumn", "outn"),
    "D": ("vss", "vss"),
}

# strips under the dummy row beyond each active row: net, layer, offset of the strip's centre from the
# dummy row's inner edge, exit side
STRIPS = {
    "sump": [("cinp", "m3", 3.0, "left"), ("outp", "m4", 7.0, "right")],
    "sumn": [("cinn", "m3", 3.0, "left"), ("outn", "m4", 7.0, "right")],
}

# side of each active row that its bottom plate strips lie on, upward or downward
OUTWARD = {"sump": 1, "sumn": -1}

# Column floorplan: the array sits to the left of the OTA. sump and sumn leave on the right edge, which faces
# the OTA's inp and inn exits, beside outp and outn, and cinp and cinn leave on the left toward the input
# switches.

SIDE = 12.855
GAP = 2.0
PITCH = SIDE + GAP
PLATE = 0.6
GRID = 0.005
STRIP_WIDTH = 2.0
PAD = 2.0
PAD_GAP = 1.5
BAR_WIDTH = 2.0
BAR_OVERHANG = 1.0
CONNECTOR_X = 3.0
CONNECTOR_WIDTH = 1.0
CONNECTOR_VIAS = 3.5

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("novica_caparray")
L = {name: layout.layer(*spec) for name, spec in {
    "m1": (8, 0), "m1_text": (8, 25), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "m5_text": (67, 25), "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
    "tm2_text": (134, 25)}.items()}

# The Activ and GatPoly no-fill layers and NoMetFiller keep the fill of every level off the array. The kit's
# metal no-fill layers are left out because Magic reads them as obstructions and drops most of the extracted
# capacitance of the plates, bars and strips under them.
NO_FILL = [(1, 23), (5, 23), (160, 0)]

LABEL_PROPERTY = 1  # GDS property of each unit instance with its plan letter, for the layout picture


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    top.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, net, x, y):
    top.shapes(L[layer]).insert(pya.DText(net, snap(x), snap(y)))


def via_array(layer, x1, y1, x2, y2, size, pitch):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(x0 + column * pitch)
            y = snap(y0 + row * pitch)
            top.shapes(L[layer]).insert(pya.DBox(x, y, x + size, y + size))


# read the plan, row 0 at the top
rows = [line.split() for line in PLAN.strip().splitlines()]
height = len(rows)
width = len(rows[0])
ring_left, ring_bottom = -PLATE, -PLATE
ring_right = (width - 1) * PITCH + SIDE + PLATE
ring_top = (height - 1) * PITCH + SIDE + PLATE


def origin(column, row):
    return column * PITCH, (height - 1 - row) * PITCH


# place one cmim instance per unit
unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{SIDE}u", "l": f"{SIDE}u"})
plate = unit.dbbox_per_layer(L["tm1"])
for row, letters in enumerate(rows):
    for column, letter in enumerate(letters):
        placed = top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(*origin(column, row))))
        placed.set_property(LABEL_PROPERTY, letter)

# join the dummies into a ring on both plates, tied together in every gap
for row, letters in enumerate(rows):
    for column, letter in enumerate(letters):
        if letter != "D":
            continue
        x, y = origin(column, row)
        middle = SIDE / 2
        if column + 1 < width and letters[column + 1] == "D":
            box("m5", x + SIDE, y - PLATE, x + PITCH, y + SIDE + PLATE)
            box("tm1", x + plate.right, y + plate.bottom, x + PITCH + plate.left, y + plate.top)
            via_array("topvia1", x + SIDE + 0.6, y + middle - 2.0, x + PITCH - 0.6, y + middle + 2.0, 0.42, 0.9)
        if row + 1 < height and rows[row + 1][column] == "D":
            box("m5", x - PLATE, y - GAP, x + SIDE + PLATE, y)
            box("tm1", x + plate.left, y - PITCH + plate.top, x + plate.right, y + plate.bottom)
            via_array("topvia1", x + middle - 2.0, y - GAP + 0.6, x + middle + 2.0, y - 0.6, 0.42, 0.9)

# Active top plates are joined by a TopMetal2 bar through one TopVia2 at each centre. TopMetal1 bridges
# would lie on the bottom plate margins beside them and add about 0.7 fF each, more than its share to Cf,
# which drew the ratio 0.14 % low. The bar runs on over the left end gap so that every unit has it on both
# sides, and on to the summing node's pin beyond the ring on the right.
for row, letters in enumerate(rows):
    active = [column for column, letter in enumerate(letters) if letter != "D"]
    if not active:
        continue
    net = UNITS[letters[active[0]]][0]
    _, y = origin(0, row)
    centre_y = y + SIDE / 2
    bar_x1 = origin(active[0], row)[0] - GAP - BAR_OVERHANG
    pin_x1, pin_x2 = ring_right + PAD_GAP, ring_right + PAD_GAP + PAD
    box("tm2", bar_x1, centre_y - BAR_WIDTH / 2, pin_x2, centre_y + BAR_WIDTH / 2)
    label("tm2_text", net, (pin_x1 + pin_x2) / 2, centre_y)
    for column in active:
        centre_x = snap(origin(column, row)[0] + SIDE / 2)
        box("topvia2", centre_x - 0.45, snap(centre_y) - 0.45, centre_x + 0.45, snap(centre_y) + 0.45)

# every active unit carries the same TopMetal2 stub over its outer gap
for row, letters in enumerate(rows):
    for column, letter in enumerate(letters):
        if letter == "D":
            continue
        net = UNITS[letter][0]
        x, y = origin(column, row)
        centre_x, centre_y = x + SIDE / 2, y + SIDE / 2
        end_y = centre_y + OUTWARD[net] * (SIDE / 2 + GAP + BAR_OVERHANG)
        box("tm2", centre_x - BAR_WIDTH / 2, centre_y, centre_x + BAR_WIDTH / 2, end_y)


def pad(net, layer, x1, y1, x2, y2):
    box("m5", x1, y1, x2, y2)
    box("m4", x1, y1, x2, y2)
    via_array("via4", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2, 0.19, 0.5)
    if layer == "m3":
        box("m3", x1, y1, x2, y2)
        via_array("via3", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2, 0.19, 0.5)
    label("m5_text", net, (x1 + x2) / 2, (y1 + y2) / 2)


# Bottom plates drop to strips under the dummy row through one Metal4 connector each, at the same place
# in every unit, so that the only wiring seen by a top plate's edge scales with the unit count.
for row, letters in enumerate(rows):
    active = [column for column, letter in enumerate(letters) if letter != "D"]
    if not active:
        continue
    side = UNITS[letters[active[0]]][0]
    outward = OUTWARD[side]
    _, y = origin(0, row)
    inner_edge = y + SIDE + GAP if outward > 0 else y - GAP
    first_x = origin(active[0], row)[0] + CONNECTOR_X - CONNECTOR_WIDTH / 2
    last_x = origin(active[-1], row)[0] + CONNECTOR_X + CONNECTOR_WIDTH / 2
    for net, layer, offset, exit_side in STRIPS[side]:
        centre = inner_edge + outward * offset
        low, high = centre - STRIP_WIDTH / 2, centre + STRIP_WIDTH / 2
        if exit_side == "left":
            pad_x1, pad_x2 = ring_left - PAD_GAP - PAD, ring_left - PAD_GAP
            box(layer, pad_x1, low, last_x, high)
        else:
            pad_x1, pad_x2 = ring_right + PAD_GAP, ring_right + PAD_GAP + PAD
            box(layer, first_x, low, pad_x2, high)
        pad(net, layer, pad_x1, low, pad_x2, high)
        for column in active:
            if UNITS[letters[column]][1] != net:
                continue
            x, _ = origin(column, row)
            x1, x2 = x + CONNECTOR_X - CONNECTOR_WIDTH / 2, x + CONNECTOR_X + CONNECTOR_WIDTH / 2
            plate_edge = y + SIDE if outward > 0 else y
            box("m4", x1, plate_edge - outward * CONNECTOR_VIAS, x2, centre + outward * STRIP_WIDTH / 2)
            via_array("via4", x1, plate_edge - outward * CONNECTOR_VIAS, x2, plate_edge - outward * 0.5, 0.19, 0.5)
            if layer == "m3":
                via_array("via3", x1, low + 0.2, x2, high - 0.2, 0.19, 0.5)

# substrate tie below the ring's lower left corner, stacked up to the ring
tie_x, tie_y = 4.0, ring_bottom - 4.0
tie = layout.create_cell("ptap1", "SG13_dev", {"w": "2u", "l": "1u"})
top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(tie_x - 1.0, tie_y - 0.5)))
stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal1", "t_layer": "Metal5",
                                                     "vn_columns": 2, "vn_rows": 2})
top.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(tie_x, tie_y + 1.5)))
box("m1", tie_x - 0.35, tie_y, tie_x + 0.35, tie_y + 1.8)
box("m5", tie_x - 0.35, tie_y + 1.2, tie_x + 0.35, ring_bottom)
label("m5_text", "vss", tie_x, ring_bottom + PLATE)
label("m1_text", "vss", tie_x, tie_y)

# keep fill off the array
for spec in NO_FILL:
    top.shapes(layout.layer(*spec)).insert(pya.DBox(ring_left, ring_bottom, ring_right, ring_top))

layout.write("build/gds/novica_caparray.gds")
