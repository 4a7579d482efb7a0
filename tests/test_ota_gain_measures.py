"""OTA gain bench measures on a stand-in amplifier of known gain"""

import math
from pathlib import Path

import pytest
from spice_harness import printed_values, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = [line for line in (ROOT / "benches/ota_gain.sp").read_text().splitlines() if not line.startswith(".include")]


def harness(gain=1000.0, cm_offset=0.0):
    """A bias cell of ideal lines and an amplifier of the given gain, whose output common mode falls by vctl - vbn."""
    cells = [
        ".subckt novica_bias iref vdd vss vbp vbpc vbn vbnc vcm",
        "Riref iref vss 1meg",
        "Vvbp vbp vss 2.4",
        "Vvbpc vbpc vss 2.0",
        "Vvbn vbn vss 0.7",
        "Vvbnc vbnc vss 1.1",
        "Vvcm vcm vss 1.65",
        ".ends",
        ".subckt novica_ota vdd vss inp inn outp outn fp fn vctl vbp vbpc vbn vbnc",
        f"Bp xp vss v=1.65+{cm_offset}+{gain / 2}*(v(inp)-v(inn))-(v(vctl)-v(vbn))",
        f"Bn xn vss v=1.65+{cm_offset}-{gain / 2}*(v(inp)-v(inn))-(v(vctl)-v(vbn))",
        "Rp xp outp 10k",
        "Rn xn outn 10k",
        "Rfp fp vss 1meg",
        "Rfn fn vss 1meg",
        "Rctl vctl vss 1e12",
        ".ends",
    ]
    return "\n".join([DECK[0], *cells, *DECK[1:], ""])


def simulate(tmp_path, deck):
    return printed_values(run_deck(tmp_path, deck, "ota gain").stdout)


def test_known_gain(tmp_path):
    values = simulate(tmp_path, harness(gain=1000.0))
    assert values["dc_gain_db"] == pytest.approx(60.0, abs=0.05)


def test_tenfold_gain_reads_20_db_more(tmp_path):
    low = simulate(tmp_path, harness(gain=300.0))
    high = simulate(tmp_path, harness(gain=3000.0))
    assert high["dc_gain_db"] - low["dc_gain_db"] == pytest.approx(20.0, abs=0.05)
    assert low["dc_gain_db"] == pytest.approx(20 * math.log10(300), abs=0.05)


def test_common_mode_beyond_the_servo_gives_no_gain(tmp_path):
    values = simulate(tmp_path, harness(cm_offset=1.0))
    assert values.get("dc_gain_db") is None
