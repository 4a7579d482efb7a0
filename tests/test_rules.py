"""Layout rule figures on small drawn layouts"""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
KIT_TABLE = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL5, TOPMETAL2 = (8, 0), (10, 0), (67, 0), (134, 0)


def draw(folder, name, boxes):
    """Write boxes {(layer, datatype): [(x1, y1, x2, y2) in um]} as the top cell of folder/name.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for spec, shapes in boxes.items():
        index = layout.layer(*spec)
        for shape in shapes:
            top.shapes(index).insert(db.DBox(*shape))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(*paths, pdk_root=None):
    environment = dict(os.environ)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True,
                          timeout=60, env=environment)
    print(done.stdout, done.stderr, sep="")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


# LU.b
def nplus_beside_tie(folder, name, reach):
    """A tie 1 um wide and an N+ area whose far edge is reach um from the tie's edge."""
    return draw(folder, name, {
        ACTIV: [(0, 0, 1, 10), (5, 2, 1 + reach, 8)],
        PSD: [(-0.1, -0.1, 1.1, 10.1)],
    })


@pytest.mark.parametrize("reach, violations", [(19, 0), (21, 1)])
def test_lu_b_limit(tmp_path, reach, violations):
    done, figures = run(nplus_beside_tie(tmp_path, f"reach{reach}", reach))
    assert done.returncode == 0
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(reach, abs=0.01)


def test_lu_b_ignores_nwell_and_tie_in_nwell(tmp_path):
    # N+ in an NWell is no latch-up risk, and P+ in an NWell is no substrate tie
    path = draw(tmp_path, "wells", {
        ACTIV: [(0, 0, 1, 10), (5, 2, 40, 8), (100, 0, 101, 10), (105, 2, 110, 8)],
        PSD: [(-0.1, -0.1, 1.1, 10.1), (99.9, -0.1, 101.1, 10.1)],
        NWELL: [(4, 0, 41, 10), (99, -1, 102, 11)],
    })
    done, figures = run(path)
    assert done.returncode == 0
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(110 - 1, abs=0.01)


# wide-line spacing
def wide_and_neighbour(folder, name, layer, width, run_length, space, neighbour_width=0.2):
    return draw(folder, name, {layer: [(0, 0, width, run_length),
                                       (width + space, 0, width + space + neighbour_width, run_length)]})


CASES = [
    # name, layer, line width, run, space, neighbour width, rule figure, count
    ("m1_close", METAL1, 0.5, 5, 0.21, 0.2, "wide_space_m1_e", 1),
    ("m1_clear", METAL1, 0.5, 5, 0.23, 0.2, "wide_space_m1_e", 0),
    ("m1_narrow", METAL1, 0.3, 5, 0.21, 0.2, "wide_space_m1_e", 0),
    ("m1_short", METAL1, 0.5, 0.9, 0.21, 0.2, "wide_space_m1_e", 0),
    ("m2_close", METAL2, 0.5, 5, 0.23, 0.2, "wide_space_m2_e", 1),
    ("m2_clear", METAL2, 0.5, 5, 0.25, 0.2, "wide_space_m2_e", 0),
    ("m5_both_wide", METAL5, 0.5, 5, 0.23, 0.5, "wide_space_m5_e", 1),
    ("m2_wide_close", METAL2, 11, 12, 0.59, 11, "wide_space_m2_f", 1),
    ("m2_wide_clear", METAL2, 11, 12, 0.61, 11, "wide_space_m2_f", 0),
    ("m2_wide_short", METAL2, 11, 9, 0.59, 11, "wide_space_m2_f", 0),
    ("m1_wide_close", METAL1, 11, 12, 0.59, 0.5, "wide_space_m1_f", 1),
    ("tm2_close", TOPMETAL2, 6, 60, 4.9, 3, "wide_space_tm2_br", 1),
    ("tm2_clear", TOPMETAL2, 6, 60, 5.1, 3, "wide_space_tm2_br", 0),
    ("tm2_short", TOPMETAL2, 6, 40, 4.9, 3, "wide_space_tm2_br", 0),
]


@pytest.mark.parametrize("name, layer, width, run_length, space, neighbour, figure, count", CASES,
                         ids=[case[0] for case in CASES])
def test_wide_space(tmp_path, name, layer, width, run_length, space, neighbour, figure, count):
    done, figures = run(wide_and_neighbour(tmp_path, name, layer, width, run_length, space, neighbour))
    assert done.returncode == 0
    assert figures[figure] == count
    assert figures["wide_space_violations"] == count
    assert figures["lu_b_violations"] == 0


def test_files_add_up(tmp_path):
    close = wide_and_neighbour(tmp_path, "close", METAL1, 0.5, 5, 0.21)
    far = nplus_beside_tie(tmp_path, "far", 21)
    done, figures = run(close, far)
    assert done.returncode == 0
    assert figures["wide_space_violations"] == 1
    assert figures["lu_b_violations"] == 1


# inputs that must fail
def test_missing_gds_fails(tmp_path):
    done, figures = run(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert figures == {}
    assert "no such file" in done.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    good = wide_and_neighbour(tmp_path, "good", METAL1, 0.5, 5, 0.23).read_bytes()
    path.write_bytes(good[:200] + b"\x00garbled\xff" * 20)
    done, figures = run(path)
    assert done.returncode != 0
    assert figures == {}


def test_empty_gds_fails(tmp_path):
    layout = db.Layout()
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    done, figures = run(path)
    assert done.returncode != 0
    assert figures == {}


def test_no_file_fails():
    done, figures = run()
    assert done.returncode != 0
    assert figures == {}


def test_one_bad_file_among_good_fails(tmp_path):
    good = wide_and_neighbour(tmp_path, "good", METAL1, 0.5, 5, 0.23)
    done, figures = run(good, tmp_path / "absent.gds")
    assert done.returncode != 0
    assert figures == {}


def test_gds_without_measured_layers_fails(tmp_path):
    # an NWell and a text layer only, so nothing to measure
    path = draw(tmp_path, "unmeasured", {NWELL: [(0, 0, 10, 10)], (8, 25): [(0, 0, 1, 1)]})
    done, figures = run(path)
    assert done.returncode != 0
    assert figures == {}
    assert "holds none of the measured layers" in done.stderr


def test_one_measured_layer_is_enough(tmp_path):
    path = draw(tmp_path, "metal3", {(30, 0): [(0, 0, 1, 1)]})
    done, figures = run(path)
    assert done.returncode == 0
    assert figures["wide_space_violations"] == 0


# layer names from the kit's table
def kit_copy(folder, old=None, new=None):
    """A kit root whose layer table is the kit's own, with one text replaced."""
    text = (Path(os.environ["PDK_ROOT"]) / KIT_TABLE).read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = folder / "kit" / KIT_TABLE
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return folder / "kit"


def test_layers_resolve_to_the_kit_numbers():
    path, table = rules.layer_table()
    layers = rules.resolve(rules.READ, path, table)
    assert layers["Activ"] == ACTIV
    assert layers["pSD"] == PSD
    assert layers["NWell"] == NWELL
    assert layers["nSD.block"] == (7, 21)
    assert layers["PWell.block"] == (46, 21)
    assert layers["Metal1"] == METAL1
    assert layers["Metal2"] == METAL2
    assert layers["Metal5"] == METAL5
    assert layers["TopMetal2"] == TOPMETAL2


def test_unknown_layer_name_is_an_error():
    path, table = rules.layer_table()
    with pytest.raises(rules.RuleError, match="layer nolayer .* not in the kit's layer table"):
        rules.resolve(["Activ", "nolayer"], path, table)


def test_layer_missing_from_the_table_fails(tmp_path):
    kit = kit_copy(tmp_path, "<name>pSD.drawing</name>", "<name>nolayer.drawing</name>")
    done, figures = run(nplus_beside_tie(tmp_path, "reach19", 19), pdk_root=kit)
    assert done.returncode != 0
    assert figures == {}
    assert "layer pSD (pSD.drawing) is not in the kit's layer table" in done.stderr


def test_copied_table_gives_the_same_figures(tmp_path):
    done, figures = run(nplus_beside_tie(tmp_path, "reach21", 21), pdk_root=kit_copy(tmp_path))
    assert done.returncode == 0
    assert figures["lu_b_violations"] == 1


def test_missing_kit_fails(tmp_path):
    done, figures = run(nplus_beside_tie(tmp_path, "reach19", 19), pdk_root=tmp_path / "nokit")
    assert done.returncode != 0
    assert figures == {}
    assert "nokit" in done.stderr and "no such file" in done.stderr


def test_unset_kit_root_fails(tmp_path):
    path = nplus_beside_tie(tmp_path, "reach19", 19)
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True,
                          timeout=60, env=environment)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr


@pytest.mark.parametrize("old, new, message", [
    ("<source>8/0</source>", "<source>8/x</source>", "not LAYER/DATATYPE"),
    ("</layer-properties>", "", "not a readable layer table"),
])
def test_garbled_layer_table_fails(tmp_path, old, new, message):
    done, figures = run(nplus_beside_tie(tmp_path, "reach19", 19), pdk_root=kit_copy(tmp_path, old, new))
    assert done.returncode != 0
    assert figures == {}
    assert message in done.stderr
