# Tests of the noise estimate

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_post.py"
CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23

# The white case is flat from 1 Hz to 10 MHz at these densities, and the double case is twice it.
WHITE = {"reset": 10e-9, "amp": 40e-9, "low": 200e-9}
WHITE_BAND = (1.0, 1e7)


def run(case, dt_us=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / case), SIGNOFF_TEMP="85")
    environment.pop("NOISE_DT_US", None)
    if dt_us is not None:
        environment["NOISE_DT_US"] = str(dt_us)
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr, sep="")
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, values


@pytest.mark.parametrize("dt_us", [None, 2.0])
def test_white_density_gives_its_band_variance(dt_us):
    done, values = run("noise_white", dt_us)
    assert done.returncode == 0
    f0 = 1 / (2 * math.pi * (dt_us or 4.0) * 1e-6)

    # Compare each part with its density squared times its band
    expected = {
        "reset": WHITE["reset"] ** 2 * (WHITE_BAND[1] - f0),
        "amp": WHITE["amp"] ** 2 * (WHITE_BAND[1] - f0) / 16,
        "low": WHITE["low"] ** 2 * (f0 - WHITE_BAND[0]) / 16,
    }
    for part, variance in expected.items():
        measured = (values[f"noise_{part}_uv"] * 1e-6) ** 2
        assert measured == pytest.approx(variance, rel=2e-3), part
    assert (values["noise_uv"] * 1e-6) ** 2 == pytest.approx(sum(expected.values()), rel=2e-3)


def test_ktc_of_1pf_at_85c():
    done, values = run("noise_ktc")
    assert done.returncode == 0
    expected_uv = math.sqrt(BOLTZMANN * (85 + 273.15) / 1e-12) * 1e6
    assert expected_uv == pytest.approx(70.3, abs=0.1)
    assert values["noise_reset_uv"] == pytest.approx(expected_uv, rel=5e-3)
    assert values["noise_uv"] == pytest.approx(expected_uv, rel=5e-3)


def test_doubled_density_doubles_the_noise():
    _, single = run("noise_white")
    _, double = run("noise_double")
    for name in ("noise_uv", "noise_reset_uv", "noise_amp_uv", "noise_low_uv"):
        assert double[name] == pytest.approx(2 * single[name], rel=1e-4), name


@pytest.mark.parametrize("case", ["noise_missing", "noise_garbled", "noise_empty", "noise_unsorted"])
def test_broken_spectrum_fails(case):
    done, values = run(case)
    assert done.returncode != 0
    assert "noise_uv" not in values
    assert "noise_" in done.stderr


def test_bad_dt_fails():
    done, values = run("noise_white", "four")
    assert done.returncode != 0
    assert "noise_uv" not in values


@pytest.mark.parametrize("case", ["noise_railed", "noise_railed_amp", "noise_silent_rhigh", "noise_no_log"])
def test_untrusted_bench_gives_no_figure(case):
    done, values = run(case)
    assert done.returncode != 0
    assert "noise_uv" not in values


def test_rhigh_ratio_is_reported():
    done, values = run("noise_white")
    assert done.returncode == 0
    assert values["rhigh_noise_ratio"] == pytest.approx(1.0, rel=1e-3)


def test_dt_comes_from_the_log():
    _, from_log = run("noise_white")
    _, given = run("noise_white", 4.0)
    assert from_log["noise_uv"] == pytest.approx(given["noise_uv"])
