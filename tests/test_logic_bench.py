"""Trim logic benches on the RTL and on broken copies of it"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FILES = ["rtl/novica_trim.sv", "benches/novica_trim_tb.sv", "benches/novica_trim_reset_tb.sv",
         "benches/logic.sh"]


@pytest.fixture
def tree(tmp_path):
    for name in FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run(tree):
    environment = dict(os.environ, SIGNOFF_DIR=str(tree / "out"))
    result = subprocess.run(["benches/logic.sh"], cwd=tree, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = {name: int(value) for name, value in
               re.findall(r"^(\w+) = (\d+)$", result.stdout, flags=re.MULTILINE)}
    return result.returncode, figures


def test_rtl_passes(tree):
    assert run(tree) == (0, {"failures": 0, "unknown_outputs": 0})


def test_unreset_output_is_unknown(tree):
    edit(tree / "rtl/novica_trim.sv", "            done      <= 1'b0;\n", "")
    status, figures = run(tree)
    assert status == 0
    assert figures["unknown_outputs"] > 0


def test_missing_figure_fails(tree):
    edit(tree / "benches/novica_trim_reset_tb.sv", 'unknown_outputs = %0d', 'unknown outputs %0d')
    status, _ = run(tree)
    assert status != 0


def test_broken_rtl_fails(tree):
    edit(tree / "rtl/novica_trim.sv", "endmodule", "")
    status, figures = run(tree)
    assert status != 0
    assert "failures" not in figures
