"""Capacitor array bench measures on stand-in arrays of known capacitance"""

from pathlib import Path

import pytest
from spice_harness import printed_values, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = [line for line in (ROOT / "benches/caparray_ratio.sp").read_text().splitlines() if not line.startswith(".include")]


def harness(cs_p=1e-12, cf_p=0.25e-12, cs_n=1e-12, cf_n=0.25e-12, with_cf_n=True):
    array = [
        ".subckt novica_caparray cinp cinn sump sumn outp outn vss",
        f"Csp sump cinp {cs_p}",
        f"Cfp sump outp {cf_p}",
        f"Csn sumn cinn {cs_n}",
        f"Cfn sumn outn {cf_n}" if with_cf_n else "Rfn sumn outn 1e15",
        "Cpar sump vss 20f",
        ".ends",
    ]
    return "\n".join([DECK[0], *array, *DECK[1:], ""])


def simulate(tmp_path, deck):
    return printed_values(run_deck(tmp_path, deck, "caparray").stdout)


def test_known_ratio(tmp_path):
    values = simulate(tmp_path, harness())
    assert values["ratio"] == pytest.approx(4.0, rel=1e-4)
    assert values["cs_p_ff"] == pytest.approx(1000, rel=1e-3)
    assert values["cf_p_ff"] == pytest.approx(250, rel=1e-3)


def test_farther_side_in_either_order(tmp_path):
    low_p = simulate(tmp_path, harness(cs_p=0.98e-12, cs_n=1.01e-12))
    low_n = simulate(tmp_path, harness(cs_p=1.01e-12, cs_n=0.98e-12))
    assert low_p["ratio"] == pytest.approx(3.92, rel=1e-4)
    assert low_n["ratio"] == pytest.approx(3.92, rel=1e-4)


def test_ratio_of_two_is_not_four(tmp_path):
    values = simulate(tmp_path, harness(cf_p=0.5e-12))
    assert values["ratio"] == pytest.approx(2.0, rel=1e-4)


def test_open_feedback_capacitor_gives_no_finite_ratio(tmp_path):
    values = simulate(tmp_path, harness(with_cf_n=False))
    assert values.get("ratio") is None or values["ratio"] > 1e3
