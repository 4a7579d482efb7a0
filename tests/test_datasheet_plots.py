# Tests of the datasheet plots' readers and figures

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_plots as plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def test_print_table_joins_column_blocks():
    table = plots.read_print_table((CASES / "print_table.log").read_text())
    assert set(table) == {"time", "v(outp)", "v(outn)", "v(vinp)"}
    assert table["time"] == pytest.approx([0.0, 1e-6, 2e-6])
    assert table["v(outp)"] - table["v(outn)"] == pytest.approx([0.0, 1.0, 1.5])
    assert table["v(vinp)"] == pytest.approx([1.75, 1.25, 1.25])


@pytest.mark.parametrize("name", ["print_garbled.log", "print_short_block.log"])
def test_print_table_fails_on_bad_rows(name):
    with pytest.raises(plots.PlotInputError):
        plots.read_print_table((CASES / name).read_text())


def test_print_table_fails_without_table():
    with pytest.raises(plots.PlotInputError):
        plots.read_print_table("error_pct = 0.01\n")


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_error_of_single_pole(sign):
    # Check three time constants leave exp(-3) of the step, for either sign
    tau = 0.5
    time = np.linspace(0.0, 20.0, 20001)
    vout = sign * np.where(time < 1.0, 0.0, 2.0 * (1.0 - np.exp(-(time - 1.0) / tau)))
    error = plots.settling_error(time, vout, 1.0, 19.0)
    assert np.interp(1.0 + 3 * tau, time, error) == pytest.approx(100 * math.exp(-3), rel=1e-3)
    assert np.interp(1.0 + 6 * tau, time, error) == pytest.approx(100 * math.exp(-6), rel=1e-3)


def test_settling_error_fails_without_step():
    time = np.linspace(0.0, 10.0, 101)
    with pytest.raises(plots.PlotInputError):
        plots.settling_error(time, np.full_like(time, 0.3), 1.0, 9.0)


def test_cumulative_noise_of_white_density():
    # Check 10 nV/rtHz from 100 Hz to 1 MHz gives 10 nV times the root of the band
    frequency = np.logspace(0, 6, 121)
    density = np.full_like(frequency, 10e-9)
    points, rms = plots.cumulative_noise(frequency, density, 100.0)
    assert points[0] == pytest.approx(100.0)
    assert rms[-1] == pytest.approx(10e-9 * math.sqrt(1e6 - 100.0), rel=2e-3)
    assert np.all(np.diff(rms) >= 0)


def test_cumulative_noise_fails_above_the_band():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(plots.PlotInputError):
        plots.cumulative_noise(frequency, np.ones_like(frequency), 1e4)


def test_offsets_by_corner_and_trim():
    trimmed, bypassed = plots.read_offsets(CASES / "chain")
    assert sorted(trimmed["tt"]) == pytest.approx([-0.08, 0.05])
    assert trimmed["ss_hot"] == pytest.approx([0.01])
    assert sorted(bypassed["tt"]) == pytest.approx([-0.4, 0.7])
    assert "ss_hot" not in bypassed


def test_offsets_fail_on_garbled_or_missing_runs(tmp_path):
    with pytest.raises(plots.PlotInputError):
        plots.read_offsets(CASES / "chain_garbled")
    with pytest.raises(plots.PlotInputError):
        plots.read_offsets(tmp_path)


def test_frame_in_column_order():
    frame = plots.read_frame(CASES / "frame.csv")
    assert frame["column"] == pytest.approx([0, 1, 2, 8, 9])
    assert frame["error_+0.00fs_mv"] == pytest.approx([0.10, 0.20, 0.30, -0.10, -0.30])
    assert frame["error_+1.00fs_mv"] == pytest.approx([-0.20, 0.05, 0.10, 0.40, -0.35])
    assert frame["group"] == pytest.approx([0, 0, 0, 1, 1])
    assert frame["code"] == pytest.approx([33, 31, 30, 29, 34])


@pytest.mark.parametrize("name", ["frame_garbled.csv", "frame_no_group.csv", "frame_missing.csv"])
def test_frame_fails_on_bad_input(name):
    with pytest.raises(plots.PlotInputError):
        plots.read_frame(CASES / name)


def test_run_path_keeps_bench_and_corner():
    assert plots.run_path("/x/build/signoff/novica/spec/settle/tt/run.log") == "spec/settle/tt/run.log"
    assert plots.run_path("frame.csv") == "frame.csv"
