"""CMFB bench measures on stand-in lines with a known transfer"""

from pathlib import Path

import pytest
from spice_harness import printed_values, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches/cmfb_cm.sp").read_text().splitlines()
TIMING = [line for line in DECK if line.startswith(".param lines")]
MEASURES = [line for line in DECK if line.startswith(".meas")]


def harness(gain=0.9, dcm=0.05, refresh_kick=0.0, with_vctl=True):
    """Outputs at vcm+dcm+-0.5 V and vctl at vbn+gain*dcm, kicked by refresh_kick in every refresh phase."""
    lines = [
        "cmfb measure harness",
        *TIMING,
        "Vvcm vcm 0 1.65",
        "Vvbn vbn 0 0.8",
        f"Voutp outp vcm {dcm + 0.5}",
        f"Voutn outn vcm {dcm - 0.5}",
        f"Vkick kick 0 pulse(0 {refresh_kick} 20u 5n 5n 1.495u 5u)",
    ]
    if with_vctl:
        lines.append(f"Bvctl vctl 0 v=v(vbn)+{gain * dcm}+v(kick)")
    return "\n".join(lines + [".tran 50n {t_end}", *MEASURES, ".end", ""])


def simulate(tmp_path, deck):
    return printed_values(run_deck(tmp_path, deck, "cmfb").stdout)


def test_known_transfer(tmp_path):
    values = simulate(tmp_path, harness(gain=0.9))
    assert values["cm_gain"] == pytest.approx(0.9, rel=1e-3)
    assert values["out_cm_mv"] == pytest.approx(50, rel=1e-3)


def test_transfer_below_vcm_and_reversed(tmp_path):
    below = simulate(tmp_path, harness(gain=0.9, dcm=-0.05))
    reversed_sign = simulate(tmp_path, harness(gain=-0.9))
    assert below["cm_gain"] == pytest.approx(0.9, rel=1e-3)
    assert reversed_sign["cm_gain"] == pytest.approx(-0.9, rel=1e-3)


def test_refresh_phase_is_not_read(tmp_path):
    values = simulate(tmp_path, harness(gain=1.0, refresh_kick=0.3))
    assert values["cm_gain"] == pytest.approx(1.0, rel=1e-3)


def test_missing_vctl_gives_no_figure(tmp_path):
    values = simulate(tmp_path, harness(with_vctl=False))
    assert values.get("cm_gain") is None
