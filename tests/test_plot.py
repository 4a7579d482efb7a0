"""Layout picture on a small drawn layout"""

import importlib.util
import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "plot.py"

spec = importlib.util.spec_from_file_location("plot", SCRIPT)
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def run(gds, png):
    done = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(png)], capture_output=True, text=True,
                          timeout=60)
    print(done.stdout, done.stderr, sep="")
    return done


def block(folder):
    """A 40 um x 10 um block of Metal1 and Metal5, a port text on Metal2 and one device instance named A."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 40, 10))
    top.shapes(layout.layer(67, 0)).insert(db.DBox(5, 2, 35, 8))
    top.shapes(layout.layer(10, 25)).insert(db.DText("inp", db.DTrans(1.0, 5.0)))
    device = layout.create_cell("device")
    device.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 4, 2))
    placed = top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(20.0, 4.0)))
    placed.set_property(plot.LABEL_KEY, "A")
    gds = folder / "block.gds"
    layout.write(str(gds))
    return gds


def test_picture_keeps_width_and_aspect(tmp_path):
    png = tmp_path / "block.png"
    done = run(block(tmp_path), png)
    assert done.returncode == 0
    assert "1 device and 1 port labels" in done.stdout
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", header[16:24])
    assert width == 800

    # 10 um of drawing at 19 px/um, the margins and the footer of scale bar and legend
    assert 250 <= height <= 330
    assert png.stat().st_size < 100 * 1024


def test_labels_come_from_instances_and_port_texts(tmp_path):
    layout = db.Layout()
    layout.read(str(block(tmp_path)))
    devices, ports = plot.labels(layout, layout.top_cells()[0])
    assert [(name, round(point.x, 3), round(point.y, 3)) for name, point in devices] == [("A", 22.0, 5.0)]
    assert [(name, point.x, point.y) for name, point in ports] == [("inp", 1.0, 5.0)]


def test_levels_in_the_legend_are_the_drawn_ones(tmp_path):
    layout = db.Layout()
    layout.read(str(block(tmp_path)))
    names = [level[0] for level in plot.present(layout, layout.top_cells()[0])]
    assert names == ["Activ", "M1", "M5"]


@pytest.mark.parametrize("width_um, bar_um", [(50.2, 10), (110.2, 20), (40.3, 5), (7, 1), (0.9, 0.1)])
def test_scale_bar_is_a_round_fifth_of_the_width(width_um, bar_um):
    assert plot.scale_bar_um(width_um) == pytest.approx(bar_um)


def test_crowded_labels_are_moved_apart(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    sheet = plot.Sheet(layout, top, 1.0)
    for name in ("inp", "inn", "tail"):
        sheet.place(name, db.DPoint(0, 0))
    frames = sheet.taken
    assert len(frames) == 3
    assert not any(first.overlaps(second) for i, first in enumerate(frames) for second in frames[i + 1:])
    assert frames[0].center().y == pytest.approx(0)


def test_missing_and_garbled_gds_fail(tmp_path):
    png = tmp_path / "out.png"
    done = run(tmp_path / "absent.gds", png)
    assert done.returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled" * 10)
    done = run(garbled, png)
    assert done.returncode != 0
    assert not png.exists()


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    done = run(gds, tmp_path / "out.png")
    assert done.returncode != 0
    assert "empty" in done.stderr
