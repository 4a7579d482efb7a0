"""Start-up bench figures on stand-in lines with known settling"""

import math
from pathlib import Path

import pytest
from spice_harness import printed_values, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches/startup.sp").read_text()
CONTROL = DECK[DECK.index(".control"):DECK.index(".endc") + len(".endc")]


FINALS = {"vbp": 2.4, "vbpc": 2.0, "vbn": 0.7, "vbnc": 1.1, "vcm": 1.65}
T_LATER = 20e-6


def line(name, final, step=0.0, tau=1e-6, ring=0.0):
    """A line at final that steps by step at T_LATER and decays with tau, optionally ringing at 1 MHz."""
    shape = f"exp(-(time-{T_LATER})/{tau})"
    if ring:
        shape += f"*cos(6.2832e6*(time-{T_LATER}))"
    return f"B{name} {name} 0 v={final}+{step}*((time > {T_LATER}) ? ({shape}) : 1)\nR{name} {name} 0 1k"


def harness(lines, vdd=3.3):
    text = ["startup harness", f"Vmark mark 0 {T_LATER}", f"Vdd vdd 0 {vdd}"]
    text += lines + [".tran 20n 60u", CONTROL, ".end", ""]
    return "\n".join(text)


def quiet(**changes):
    """Every line at its final value but those given as (step, tau) or (step, tau, ring)."""
    return [line(name, final, *changes.get(name, ())) for name, final in FINALS.items()]


def simulate(tmp_path, deck):
    return printed_values(run_deck(tmp_path, deck, "startup").stdout)


def test_known_decay(tmp_path):
    # 0.5 V decaying with 2 us enters 1 % of 2.4 V after 2 us ln(0.5 / 0.024)
    values = simulate(tmp_path, harness(quiet(vbp=(-0.5, 2e-6))))
    assert values["settle_us"] == pytest.approx(2 * math.log(0.5 / 0.024), abs=0.03)


def test_slowest_line_in_either_order(tmp_path):
    first = simulate(tmp_path, harness(quiet(vbn=(0.1, 1e-6), vcm=(-0.3, 4e-6))))
    second = simulate(tmp_path, harness(quiet(vbn=(0.1, 4e-6), vcm=(-0.3, 1e-6))))
    assert first["settle_us"] == pytest.approx(4 * math.log(0.3 / 0.0165), abs=0.05)
    assert second["settle_us"] == pytest.approx(4 * math.log(0.1 / 0.007), abs=0.05)


def test_ringing_counts_its_last_exit(tmp_path):
    # the 0.2 V envelope reaches 1 % of 1.1 V at 5.8 us, and the 1 MHz ring's last peak outside lies at 5.5 us
    values = simulate(tmp_path, harness(quiet(vbnc=(0.2, 2e-6, True))))
    assert 5.45 <= values["settle_us"] <= 5.75


def test_nothing_to_settle_after_the_later_event(tmp_path):
    values = simulate(tmp_path, harness(quiet()))
    assert values["settle_us"] == pytest.approx(0, abs=0.03)


def test_dead_cell_gives_no_figure(tmp_path):
    lines = [line(name, 0.0 if name == "vbn" else final) for name, final in FINALS.items()]
    assert simulate(tmp_path, harness(lines)).get("settle_us") is None


def test_vcm_far_from_half_supply_gives_no_figure(tmp_path):
    lines = [line(name, 1.2 if name == "vcm" else final) for name, final in FINALS.items()]
    assert simulate(tmp_path, harness(lines)).get("settle_us") is None


def test_missing_line_gives_no_figure(tmp_path):
    lines = [line(name, final) for name, final in FINALS.items() if name != "vcm"]
    assert simulate(tmp_path, harness(lines)).get("settle_us") is None
