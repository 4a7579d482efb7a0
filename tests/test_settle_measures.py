"""Settle bench measures on known waveforms"""

import re
from pathlib import Path

import pytest
from spice_harness import printed_values, run_deck

ROOT = Path(__file__).resolve().parents[1]
MEASURES = [line for line in (ROOT / "benches/settle.sp").read_text().splitlines() if line.startswith(".meas")]



def waveforms(settled1=2.0, at3us1=2.001, at3us2=0.0004, p_dip=0.5e-6, n_dip=2e-6, with_n_replica=True):
    """Differential output 0 before the first step, settled1 after it, 0 after the second."""
    half = lambda value: value / 2
    lines = [
        "settle measure harness",
        f"Voutp outp 0 pwl(0 0 26.6u 0 29.6u {half(at3us1)} 33.55u {half(settled1)} 33.6u {half(settled1)}"
        f" 36.6u {half(at3us2)} 40.55u 0 40.6u 0)",
        f"Voutn outn 0 pwl(0 0 26.6u 0 29.6u {-half(at3us1)} 33.55u {-half(settled1)} 33.6u {-half(settled1)}"
        f" 36.6u {-half(at3us2)} 40.55u 0 40.6u 0)",
        "Vinp vinp 0 pwl(0 1.75 26.6u 1.75 26.65u 1.25 33.6u 1.25 33.65u 1.75 40.6u 1.75)",
        "Vinn vinn 0 1.75",
        "Vvcm vcm 0 1.65",
        "Rvcm vcm 0 1meg",
        f"Irp 0 rp pwl(0 3u 27u 3u 27.5u {p_dip} 28.5u {p_dip} 29u 3u 40.6u 3u)",
        "Vrp_i rp 0 0",
    ]
    if with_n_replica:
        lines += [f"Irn 0 rn pwl(0 3u 34u 3u 34.5u {n_dip} 35.5u {n_dip} 36u 3u 40.6u 3u)", "Vrn_i rn 0 0"]
    return "\n".join(lines + [".tran 20n 40.6u", *MEASURES, ".end", ""])


def simulate(tmp_path, deck):
    done = run_deck(tmp_path, deck, "settle")
    failed = re.findall(r"(?m)^\s*\.meas\S*\s+tran\s+(\w+).*failed", done.stdout + done.stderr)
    return printed_values(done.stdout), failed


def test_error_against_the_final_value(tmp_path):
    values, _ = simulate(tmp_path, waveforms())
    assert values["error_pct"] == pytest.approx(0.05, rel=1e-3)


def test_worse_step_in_either_order(tmp_path):
    first, _ = simulate(tmp_path, waveforms(at3us1=2.001, at3us2=0.0004))
    second, _ = simulate(tmp_path, waveforms(at3us1=2.0004, at3us2=0.001))
    assert first["error_pct"] == pytest.approx(0.05, rel=1e-3)
    assert second["error_pct"] == pytest.approx(0.05, rel=1e-3)


def test_error_scales_with_the_residue(tmp_path):
    small, _ = simulate(tmp_path, waveforms(at3us1=2.001))
    large, _ = simulate(tmp_path, waveforms(at3us1=2.002))
    assert large["error_pct"] == pytest.approx(2 * small["error_pct"], rel=1e-3)


def test_gain_error_sign(tmp_path):
    low, _ = simulate(tmp_path, waveforms(settled1=1.998, at3us1=1.998))
    high, _ = simulate(tmp_path, waveforms(settled1=2.002, at3us1=2.002))
    assert low["gain_error_pct"] == pytest.approx(-0.1, rel=1e-2)
    assert high["gain_error_pct"] == pytest.approx(0.1, rel=1e-2)


def test_lowest_cascode_current_in_either_side(tmp_path):
    p_low, _ = simulate(tmp_path, waveforms(p_dip=0.4e-6, n_dip=0.8e-6))
    n_low, _ = simulate(tmp_path, waveforms(p_dip=0.8e-6, n_dip=0.4e-6))
    assert p_low["casc_min_ua"] == pytest.approx(0.4, rel=1e-2)
    assert n_low["casc_min_ua"] == pytest.approx(0.4, rel=1e-2)


def test_missing_replica_fails_its_measure(tmp_path):
    values, failed = simulate(tmp_path, waveforms(with_n_replica=False))
    assert values.get("casc_min_ua") is None or "casc_n1" in failed
