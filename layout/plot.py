# NOVICA layout picture
import math
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
MAX_HEIGHT = 1200
MARGIN = 0.03        # of the layout's width, round the drawing
TEXT_PX = 13         # height of a label
LABEL_KEY = 1        # GDS property that names a device on its instance
TEXT_DATATYPE = 25   # port labels of every metal
FONT = 2             # the view's sans font
CHAR_WIDTH = 0.8     # of the label height

# drawn levels, lowest first: legend name, layer, colour, dither pattern (0 solid, 1 hollow, 5 hatched)
LEVELS = [
    ("NWell", (31, 0), 0x9090c0, 1),
    ("Activ", (1, 0), 0x9bd89b, 0),
    ("Poly", (5, 0), 0xd03030, 5),
    ("M1", (8, 0), 0x3a6fd8, 0),
    ("M2", (10, 0), 0xc040c0, 0),
    ("M3", (30, 0), 0xf09020, 0),
    ("M4", (50, 0), 0x20a0a0, 0),
    ("M5", (67, 0), 0x8a7a40, 1),
    ("MIM", (36, 0), 0x707070, 1),
    ("TM1", (126, 0), 0xd8b800, 9),
    ("TM2", (134, 0), 0xe05000, 0),
]

# picture layers of the labels, scale bar and legend
HALO, INK = (1000, 0), (1001, 0)
NICE_STEPS = (1, 2, 5)


class PlotError(Exception):
    pass


def read_layout(gds):
    if not Path(gds).is_file():
        raise PlotError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PlotError(f"{gds}: not a readable layout ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{gds}: {len(tops) or 'no'} top cells")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"{gds}: the layout is empty")
    return layout, tops[0]


def scale_bar_um(width_um):
    # round length near a fifth of the width
    target = width_um / 5
    decade = 10 ** math.floor(math.log10(target))
    return max((step * decade for step in NICE_STEPS if step * decade <= target), default=decade)


def labels(layout, top):
    # device names from instance properties, port names from the text layers
    devices, ports = [], []
    for instance in top.each_inst():
        name = instance.property(LABEL_KEY)
        if name is not None:
            devices.append((str(name), instance.dbbox().center()))
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != TEXT_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                ports.append((text.string, text.x, text.y))
    return devices, [(name, db.DPoint(x, y)) for name, x, y in sorted(set(ports), key=lambda port: (port[2], port[1]))]


class Sheet:
    """Labels, scale bar and legend drawn into two picture layers of the layout."""

    def __init__(self, layout, top, height):
        self.layout, self.top, self.height = layout, top, height
        self.halo = layout.layer(*HALO)
        self.ink = layout.layer(*INK)
        self.taken = []

    def write(self, text, x, y, align="left"):
        # The frame is an estimate of the text's extent in the view's sans font.
        width = CHAR_WIDTH * self.height * len(text)
        left = {"left": x, "centre": x - width / 2}[align]
        frame = db.DBox(left, y - 0.6 * self.height, left + width, y + 0.6 * self.height).enlarged(
            0.2 * self.height, 0.1 * self.height)
        label = db.DText(text, db.DTrans(left, y))
        label.size = self.height
        label.font = FONT
        label.valign = db.VAlign.VAlignCenter
        return label, frame

    def place(self, text, point, align="left", nudge=True):
        # Move a label up or down, a half line at a time, until it clears every label placed so far.
        step = 0.5 * self.height
        for offset in [0] + [sign * step * k for k in range(1, 12) for sign in (1, -1)] if nudge else [0]:
            label, frame = self.write(text, point.x, point.y + offset, align)
            if not any(frame.overlaps(other) for other in self.taken):
                break
        self.taken.append(frame)
        self.top.shapes(self.halo).insert(frame)
        self.top.shapes(self.ink).insert(label)
        if offset:
            edge = frame.bottom if offset > 0 else frame.top
            width = 0.06 * self.height
            self.top.shapes(self.ink).insert(db.DBox(point.x - width, min(point.y, edge), point.x + width,
                                                     max(point.y, edge)))

    def scale_bar(self, length, x, y):
        thickness = 0.35 * self.height
        self.top.shapes(self.ink).insert(db.DBox(x, y - thickness / 2, x + length, y + thickness / 2))
        label, frame = self.write(f"{length:g} um", x + length + 0.5 * self.height, y)
        self.top.shapes(self.ink).insert(label)
        return frame.right

    def legend(self, levels, left, right, y):
        # a swatch and the name of each level, on as many lines as the width needs
        swatch = self.height
        x = left
        for name, spec, _, _ in levels:
            label, frame = self.write(name, x + 1.4 * swatch, y)
            if frame.right > right and x > left:
                x, y = left, y - 1.8 * swatch
                label, frame = self.write(name, x + 1.4 * swatch, y)
            self.top.shapes(self.layout.layer(*spec)).insert(db.DBox(x, y - swatch / 2, x + swatch, y + swatch / 2))
            self.top.shapes(self.ink).insert(label)
            x = frame.right + swatch


def present(layout, top):
    found = []
    for level in LEVELS:
        index = layout.find_layer(*level[1])
        if index is not None and not top.dbbox_per_layer(index).empty():
            found.append(level)
    return found


def view_of(layout, levels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-font", str(FONT))
    view.show_layout(layout, False)
    view.clear_layers()
    for _, spec, colour, pattern in levels + [("halo", HALO, 0xffffff, 0), ("ink", INK, 0x000000, 0)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{spec[0]}/{spec[1]}@1"
        node.fill_color = colour
        node.frame_color = colour if spec != HALO else 0x808080
        node.dither_pattern = pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    return view


def plot(gds, png):
    layout, top = read_layout(gds)
    levels = present(layout, top)
    if not levels:
        raise PlotError(f"{gds}: no drawn level to show")
    drawing = top.dbbox()
    devices, ports = labels(layout, top)
    print(f"{top.name}: {drawing.width():.1f} um x {drawing.height():.1f} um, {len(levels)} levels, "
          f"{len(devices)} device and {len(ports)} port labels", flush=True)

    # label height in um from the width in pixels, with room below for the scale bar and the legend
    margin = MARGIN * drawing.width()
    height = TEXT_PX * (drawing.width() + 2 * margin) / WIDTH
    sheet = Sheet(layout, top, height)
    for name, centre in devices:
        sheet.place(name, centre, align="centre", nudge=False)
    for name, point in ports:
        sheet.place(name, point)
    footer_y = drawing.bottom - margin - 1.5 * height
    bar_end = sheet.scale_bar(scale_bar_um(drawing.width()), drawing.left, footer_y)
    sheet.legend(levels, bar_end + 2 * height, drawing.right, footer_y)

    # picture of the drawing, its labels and the footer at a fixed width
    box = top.dbbox().enlarged(margin, margin)
    pixels = min(MAX_HEIGHT, max(100, round(WIDTH * box.height() / box.width())))
    view = view_of(layout, levels)
    view.save_image_with_options(str(png), WIDTH, pixels, 0, 1, 0, box, False)
    print(f"wrote {png} ({WIDTH} x {pixels} px, {Path(png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot.py GDS PNG", file=sys.stderr)
        sys.exit(2)
    try:
        plot(sys.argv[1], sys.argv[2])
    except PlotError as error:
        print(f"plot.py: {error}", file=sys.stderr)
        sys.exit(2)
