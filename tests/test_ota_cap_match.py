"""OTA matched-net capacitance from extracted netlists of known capacitors"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "ota_cap_match.py"
CASES = ROOT / "tests" / "cases"


def run(*arguments, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=60, env=environment)
    print(done.stdout, done.stderr, sep="")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


# outp 10 + 1 + 0.5 fF, outn 9.5 + 1 fF, inp 4 + 1 fF, inn 4 + 1.2 fF
@pytest.mark.parametrize("case, outp, outn, inp, inn", [
    ("ota_caps_known.spice", 11.5, 10.5, 5.0, 5.2),
    ("ota_caps_swapped.spice", 10.5, 11.5, 5.2, 5.0),
])
def test_known_totals_in_both_orders(case, outp, outn, inp, inn):
    done, figures = run(netlist=CASES / case)
    assert done.returncode == 0
    assert figures["outp_ff"] == pytest.approx(outp, abs=1e-4)
    assert figures["outn_ff"] == pytest.approx(outn, abs=1e-4)
    assert figures["inp_ff"] == pytest.approx(inp, abs=1e-4)
    assert figures["inn_ff"] == pytest.approx(inn, abs=1e-4)
    assert figures["outputs_mismatch_pct"] == pytest.approx(100 / 11, abs=1e-3)
    assert figures["inputs_mismatch_pct"] == pytest.approx(100 * 0.2 / 5.1, abs=1e-3)


def test_path_argument_reads_the_same_netlist():
    done, figures = run(CASES / "ota_caps_known.spice")
    assert done.returncode == 0
    assert figures["outputs_mismatch_pct"] == pytest.approx(100 / 11, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("ota_caps_garbled.spice", "value 'nine'"),
    ("ota_caps_no_inn.spice", "inn has no extracted capacitance"),
    ("ota_caps_other_cell.spice", "no subcircuit novica_ota"),
    ("ota_caps_no_ends.spice", "no .ends"),
    ("absent.spice", "cannot be read"),
])
def test_bad_netlist_fails(case, message):
    done, figures = run(netlist=CASES / case)
    assert done.returncode != 0
    assert message in done.stderr
    assert "outputs_mismatch_pct" not in figures


def test_unset_netlist_fails():
    done, figures = run()
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in done.stderr
    assert not figures
