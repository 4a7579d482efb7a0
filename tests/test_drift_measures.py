"""Drift bench search and figures on a stand-in whose offset is a known line in code and temperature"""

from pathlib import Path

import pytest
from spice_harness import printed_values, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches/drift.sp").read_text()
CONTROL = DECK[DECK.index(".control"):DECK.index(".endc") + len(".endc")]


STEP = 0.32e-3  # differential output per code, as the column shows at tt


def harness(zero_cold=24.3, zero_hot=26.2, slope=STEP, bow=0.0, with_outn=True):
    """Output offset slope * (code - zero(T)) + bow * (code - 16) * (code - 48), with zero(T) a line from 0 C
    to 85 C and the code of each frame as the bench sets it."""
    drift = (zero_hot - zero_cold) / 85
    code = "(time < 27.1u ? {code1} : (time < 32.1u ? {code2} : {code3}))"
    offset = f"{slope / 2}*({code}-{zero_cold}-{drift}*temper) + {bow / 2}*({code}-16)*({code}-48)"
    lines = [
        "drift search harness",
        ".param code1=32 code2=32 code3=32",
        f"Bp outp 0 v={offset}",
        "Rp outp 0 1k",
    ]
    if with_outn:
        lines += [f"Bn outn 0 v=-({offset})", "Rn outn 0 1k"]
    return "\n".join(lines + [CONTROL, ".end", ""])


def simulate(tmp_path, deck):
    return printed_values(run_deck(tmp_path, deck, "drift").stdout)


def test_known_codes_and_offsets(tmp_path):
    values = simulate(tmp_path, harness())
    assert values["code_cold"] == 24
    assert values["code_hot"] == 26
    assert values["offset_cold_mv"] == pytest.approx(-0.024, abs=1e-4)
    assert values["offset_warmed_mv"] == pytest.approx(-0.176, abs=1e-4)
    assert values["offset_cooled_mv"] == pytest.approx(0.136, abs=1e-4)
    assert values["offset_moved_mv"] == pytest.approx(-0.176, abs=1e-4)


def test_worse_end_in_either_order(tmp_path):
    values = simulate(tmp_path, harness(zero_hot=25.6))
    assert values["offset_warmed_mv"] == pytest.approx(-0.128, abs=1e-4)
    assert values["offset_cooled_mv"] == pytest.approx(0.136, abs=1e-4)
    assert values["offset_moved_mv"] == pytest.approx(0.136, abs=1e-4)


def test_search_with_the_code_slope_reversed(tmp_path):
    values = simulate(tmp_path, harness(slope=-STEP))
    assert values["code_cold"] == 24
    assert values["code_hot"] == 26
    assert values["offset_moved_mv"] == pytest.approx(0.176, abs=1e-4)


def test_moved_offset_scales_with_the_drift(tmp_path):
    small = simulate(tmp_path, harness(zero_cold=24.0, zero_hot=25.2))
    large = simulate(tmp_path, harness(zero_cold=24.0, zero_hot=26.4))
    assert small["offset_moved_mv"] == pytest.approx(-0.096, abs=1e-4)
    assert large["offset_moved_mv"] == pytest.approx(-0.192, abs=1e-4)


def test_search_steps_past_a_bowed_estimate(tmp_path):
    # The line through codes 16 and 48 points at 24.3 while the offset crosses zero between 28 and 29 at 0 C
    values = simulate(tmp_path, harness(zero_cold=24.3, zero_hot=26.2, bow=0.016 * STEP))
    assert values["code_cold"] == 28
    assert values["offset_cold_mv"] == pytest.approx(-0.0112, abs=1e-4)


def test_missing_output_gives_no_figure(tmp_path):
    values = simulate(tmp_path, harness(with_outn=False))
    assert values.get("offset_moved_mv") is None
