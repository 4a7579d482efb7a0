"""Layout picture on a small drawn layout"""

import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "plot.py"


def run(gds, png):
    done = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(png)], capture_output=True, text=True,
                          timeout=60)
    print(done.stdout, done.stderr, sep="")
    return done


def test_picture_keeps_width_and_aspect(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 40, 10))
    top.shapes(layout.layer(67, 0)).insert(db.DBox(5, 2, 35, 8))
    gds = tmp_path / "block.gds"
    layout.write(str(gds))

    png = tmp_path / "block.png"
    done = run(gds, png)
    assert done.returncode == 0
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", header[16:24])
    assert width == 800
    assert 200 <= height <= 300
    assert png.stat().st_size < 300 * 1024


def test_missing_and_garbled_gds_fail(tmp_path):
    png = tmp_path / "out.png"
    done = run(tmp_path / "absent.gds", png)
    assert done.returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled" * 10)
    done = run(garbled, png)
    assert done.returncode != 0
    assert not png.exists()
