"""Crosstalk post script on hand-made measures"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import xtalk_post  # noqa: E402
from chain_post import FigureError  # noqa: E402


def log(quiet, down, up):
    return f"victim_quiet = {quiet}\nvictim_aggressor_down = {down}\nvictim_aggressor_up = {up}\n"


def figures(text):
    return xtalk_post.figures(xtalk_post.read_measures(text))


def test_shift_is_input_referred():
    assert figures(log(1.0, 1.0008, 1.0))["shift_mv"] == pytest.approx(0.2)


def test_sign_is_kept():
    assert figures(log(1.0, 0.9992, 1.0))["shift_mv"] == pytest.approx(-0.2)


def test_worse_step_in_either_order():
    assert figures(log(1.0, 1.0004, 0.9988))["shift_mv"] == pytest.approx(-0.3)
    assert figures(log(1.0, 0.9988, 1.0004))["shift_mv"] == pytest.approx(-0.3)


def test_missing_and_garbled_fail():
    with pytest.raises(FigureError):
        figures("victim_quiet = 1.0\nvictim_aggressor_down = 1.0\n")
    with pytest.raises(FigureError):
        figures(log(1.0, "failed", 1.0))
