"""Chain post script on hand-made logs"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import chain_post  # noqa: E402

CASE = (ROOT / "tests/cases/chain_run.log").read_text()


def with_values(**changes):
    lines = []
    for line in CASE.splitlines():
        name = line.split("=")[0].strip()
        lines.append(f"{name} = {changes[name]!r}" if name in changes else line)
    return "\n".join(lines)


def figures(text):
    return chain_post.figures(chain_post.read_measures(text))


def test_known_answers():
    result = figures(CASE)
    assert result["offset_mv"] == pytest.approx(-1.0)
    assert result["error_pct"] == pytest.approx(0.5)
    assert result["trim_done_us"] == pytest.approx(29.5)
    # 3.3 V x (10 uA + 8 uA / 8) + 1.2 V x 0.1 uA
    assert result["power_uw"] == pytest.approx(36.42)
    assert result["trim_code"] == 37
    assert result["code_at_rail"] == 0
    assert result["cm_strobe_worst_mv"] == pytest.approx(-5.0)
    assert result["vbp_dev_mv"] == pytest.approx(-1.0)


def test_offset_sign_follows_the_output():
    result = figures(with_values(vdiff_frame1=-0.002, vdiff_frame4=-0.001))
    assert result["offset_mv"] == pytest.approx(-0.5)
    result = figures(with_values(vdiff_frame1=0.002, vdiff_frame4=0.001))
    assert result["offset_mv"] == pytest.approx(0.5)


def test_worse_zero_frame_in_either_order():
    first = figures(with_values(vdiff_frame1=0.004, vdiff_frame4=-0.002))
    second = figures(with_values(vdiff_frame1=-0.002, vdiff_frame4=0.004))
    assert first["offset_mv"] == pytest.approx(1.0)
    assert second["offset_mv"] == pytest.approx(1.0)


def test_worst_frame_error_in_either_order():
    first = figures(with_values(vdiff_frame2=2.02, vdiff_frame3=-2.001))
    second = figures(with_values(vdiff_frame2=2.001, vdiff_frame3=-2.02))
    assert first["error_pct"] == pytest.approx(1.0)
    assert second["error_pct"] == pytest.approx(1.0)


def test_error_scales_with_the_deviation():
    small = figures(with_values(vdiff_frame3=-2.01))["error_pct"]
    large = figures(with_values(vdiff_frame3=-2.02))["error_pct"]
    assert large == pytest.approx(2 * small)


def test_reset_level_enters_the_ideal_output():
    result = figures(with_values(vrst_frame2=0.1, vdiff_frame2=2.404))
    assert result["error_frame2_pct"] == pytest.approx(0.2)


def test_rail_code_is_flagged():
    bits = {f"code_bit{bit}": 1.2 for bit in range(6)}
    assert figures(with_values(**bits))["code_at_rail"] == 1


def test_missing_measure_fails():
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith("vdiff_frame3"))
    with pytest.raises(chain_post.FigureError):
        figures(text)


def test_garbled_measure_fails():
    with pytest.raises(chain_post.FigureError):
        figures(CASE.replace("i_col               =  1.000000e-05", "i_col = failed"))


def without_strobes(text):
    return "\n".join(line for line in text.splitlines() if "strobe" not in line)


def test_bypassed_search_needs_no_strobes():
    result = figures(without_strobes(with_values(trim_bypassed=1.0)))
    assert result["offset_mv"] == pytest.approx(-1.0)
    assert result["trim_code"] == 37
    assert "cm_strobe_worst_mv" not in result


def test_search_without_strobes_fails():
    with pytest.raises(chain_post.FigureError):
        figures(without_strobes(CASE))


def test_bypass_flag_must_be_read():
    with pytest.raises(chain_post.FigureError):
        figures("\n".join(line for line in CASE.splitlines() if not line.startswith("trim_bypassed")))
    with pytest.raises(chain_post.FigureError):
        figures(with_values(trim_bypassed=0.5))


def test_script_exits_nonzero_without_a_log(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/chain_post.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0


def test_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(CASE)
    done = subprocess.run([sys.executable, str(ROOT / "benches/chain_post.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode == 0
    assert "offset_mv = -1" in done.stdout
    assert "error_pct = 0.5" in done.stdout


def test_log_reader_takes_device_parameters_and_real_parts():
    from measures import read_measures

    found = read_measures("@n.xm1.nsg13_hv_pmos[gm] = 3.9e-05\nloop_gain = 2.5e+03,-1.0e+01\nbad = x\n")
    assert found["@n.xm1.nsg13_hv_pmos[gm]"] == 3.9e-05
    assert found["loop_gain"] == 2.5e3
    assert found["bad"] != found["bad"]
