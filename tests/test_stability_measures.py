"""Stability bench measures on a two-pole loop of known margin"""

import math
import re
from pathlib import Path

import numpy as np
import pytest
from spice_harness import printed_values, run_deck

ROOT = Path(__file__).resolve().parents[1]
CONTROL = re.search(r"(?ms)^\.control\b.*?^\.endc\b", (ROOT / "benches/stability.sp").read_text())[0]


GAIN = 1000.0
POLE1_HZ = 1e3
R1 = 1e6
R2 = 1e3


def margin(gain, pole1, pole2):
    """Phase margin of gain / ((1 + s/p1)(1 + s/p2)) in degrees."""
    frequency = np.logspace(2, 9, 200001)
    loop = gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    crossing = np.argmin(abs(abs(loop) - 1))
    return 180 + math.degrees(np.angle(loop[crossing]))


def side(name, node, pole2, reset_scale):
    """One half: two transconductors with one pole each, so the loop through Vbrk is negative."""
    # R3 keeps the injected current from returning whole, which would divide by zero.
    gm1, c1 = GAIN / R1, 1 / (2 * math.pi * POLE1_HZ * R1)
    c2 = 1 / (2 * math.pi * pole2 * R2)
    return [
        f"G1{name} n1{name} 0 {node} 0 {gm1}",
        f"R1{name} n1{name} 0 {R1}",
        f"C1{name} n1{name} 0 {c1}",
        f"B2{name} ota_{node} 0 i=-{1 / R2}*v(n1{name})*(1+{reset_scale}*v(rst))",
        f"R2{name} ota_{node} 0 {R2}",
        f"C2{name} ota_{node} 0 {c2}",
        f"R3{name} {node} 0 1e9",
    ]


def deck(pole2=2e6, reset_scale=0.0, vcm=0.0):
    lines = ["stability measure harness", "Vsup vdd 0 3.3", "Rsup vdd 0 1k", f"Vvcm vcm 0 {vcm}", "Rvcm vcm 0 1k",
             "Vrst rst 0 3.3", "Rrst rst 0 1k", "Vrefresh refresh 0 3.3", "Rrefresh refresh 0 1k",
             "Vshare share 0 0", "Rshare share 0 1k"]
    lines += side("p", "outp", pole2, reset_scale) + side("n", "outn", pole2, reset_scale)
    lines += ["Vbrk_p outp ota_outp dc 0 ac 1", "Vbrk_n outn ota_outn dc 0 ac 1 180",
              "Ibrk_p 0 outp dc 0 ac 0", "Ibrk_n 0 outn dc 0 ac 0", CONTROL, ".end", ""]
    return "\n".join(lines)


def simulate(tmp_path, text):
    return printed_values(run_deck(tmp_path, text, "stability").stdout)


def test_margin_of_a_known_loop(tmp_path):
    values = simulate(tmp_path, deck(pole2=2e6))
    expected = margin(GAIN, POLE1_HZ, 2e6)
    assert values["pm_diff_deg"] == pytest.approx(expected, abs=1.0)
    assert values["pm_cm_deg"] == pytest.approx(expected, abs=1.0)


def test_margin_follows_the_second_pole(tmp_path):
    values = simulate(tmp_path, deck(pole2=0.5e6))
    assert values["pm_diff_deg"] == pytest.approx(margin(GAIN, POLE1_HZ, 0.5e6), abs=1.0)


def test_lower_phase_in_either_order(tmp_path):
    # The loop gain scales by (1 + k vrst), and vrst is 3.3 V in reset and 0 V in amplify.
    reset_worse = simulate(tmp_path, deck(pole2=1e6, reset_scale=1.0))
    amplify_worse = simulate(tmp_path, deck(pole2=1e6, reset_scale=-0.2))
    assert reset_worse["pm_diff_deg"] == pytest.approx(margin(GAIN * 4.3, POLE1_HZ, 1e6), abs=1.0)
    assert amplify_worse["pm_diff_deg"] == pytest.approx(margin(GAIN, POLE1_HZ, 1e6), abs=1.0)
    assert reset_worse["pm_diff_deg"] < reset_worse["pm_amplify_deg"]
    assert amplify_worse["pm_diff_deg"] < amplify_worse["pm_reset_deg"]


def test_off_operating_point_gives_no_margin(tmp_path):
    values = simulate(tmp_path, deck(vcm=0.05))
    assert values["out_cm_error_mv"] == pytest.approx(-50, abs=0.5)
    assert values["pm_diff_deg"] == 0
    assert values["pm_cm_deg"] == 0
