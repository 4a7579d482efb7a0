# Tests of the error model's equations and of its reading of block runs

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))
import novica_model as model  # noqa: E402

BOLTZMANN = 1.380649e-23


def nominal_channel(**changes):
    # A channel with round numbers and no spread unless a test adds it
    channel = model.Channel(
        cs=1e-12, cf=0.25e-12, cp=30e-15, ratio_p=4.0, ratio_n=4.0, cm_share=0.4, cm_rest=0.0, gm=40e-6, a0=25000.0,
        a0_swing=25000.0, beta=0.25 / 1.28, tau=0.2e-6, load=1.6e-12, slew_out=2.5e6, slew_in=2.5e6, offset=0.0,
        offset_sigma=0.0, steps=0.5e-3 * 2.0 ** np.arange(6), comparator_sigma=0.0, integrate_gain=30.0,
        line_offset=np.zeros(5), gm_per_vbp=0.0, dac_per_vbp=0.0, unit_sigma=0.0, units_s=4, units_f=1,
        resistance=20e3, ground=1.3e-12, crosstalk=0.0)
    return replace(channel, **changes)


def shared_bias(response):
    # Two bias devices whose current moves the lines as given, one row a line
    devices = [model.Transistor(f"x{index}", "sg13_hv_nmos", "a", "g", "0", 4.0, 4.0, 1.0) for index in range(2)]
    return {"devices": devices, "gm": np.array([10e-6, 10e-6]), "current": np.array([1e-6, 1e-6]),
            "response": np.asarray(response, dtype=float)}


MATCHING = model.Matching({"nmos": 0.007, "pmos": 0.0045}, {"nmos": 0.005, "pmos": 0.004}, 0.01)


# Settling

def test_single_pole_step():
    tau = 0.2e-6
    for multiple in (1, 3):
        output = model.step_output(multiple * tau, 0.0, 1.0, tau, 1e9)
        print(f"step after {multiple} tau: {output:.6f}")
        assert output == pytest.approx(1 - math.exp(-multiple), abs=1e-5)


def test_slew_limited_step_ramps_at_the_slew_rate():
    slew, tau = 1e6, 0.1e-6
    for sign in (1, -1):
        output = model.step_output(0.5e-6, 0.0, sign * 2.0, tau, slew)
        print(f"slewing output {output:.4f} V")
        assert output == pytest.approx(sign * slew * 0.5e-6, rel=0.01)


def test_slew_limited_step_settles_late():
    # sinh(x0) exp(-t / tau): 20 knees of error take about 20 - ln 2 time constants to come down to one knee
    slew, tau = 1e6, 0.1e-6
    error = 2.0 - model.step_output(3e-6, 0.0, 2.0, tau, slew)
    expected = 0.1 * math.asinh(math.sinh(20.0) * math.exp(-30.0))
    assert error == pytest.approx(expected, rel=1e-6)
    assert error > 10 * 2.0 * math.exp(-30.0)


def test_feedthrough_matches_the_charge_on_two_nodes():
    cs, cf, cp, own = 1e-12, 0.25e-12, 30e-15, 1.2e-12
    beta = model.feedback_factor(cs, cf, cp)
    load = own + cf * (1 - beta)

    # Solve the two node charges for a unit step on the plate
    matrix = np.array([[cs + cf + cp, -cf], [-cf, cf + own]])
    _, output = np.linalg.solve(matrix, [cs, 0.0])
    expected = output / (cs / cf)
    assert model.feedthrough(cs, cf, cp, load, beta) == pytest.approx(expected, rel=1e-9)


# Static gain

def test_finite_gain():
    output = model.settled_output(4.0, 1000.0, 1000.0, 0.2, 0.5)
    print(f"output with A0 beta of 200: {output:.6f}")
    assert output == pytest.approx(2.0 / (1 + 1 / 200), rel=1e-9)


def test_gain_over_the_swing():
    # Holding full scale takes FULL_SCALE_OUT / a0_swing at the input, so beta times that less output
    output = model.settled_output(4.0, 1e12, 5000.0, 0.2, 0.5)
    assert output == pytest.approx(2.0 - 2.0 / 5000.0 / 0.2, rel=1e-5)
    assert model.settled_output(4.0, 1e12, 5000.0, 0.2, 0.0) == 0.0


def test_step_gain_weights_the_driven_side():
    assert model.step_gain(4.0, 4.0, 0.4, 0.0) == pytest.approx(4.0)
    assert model.step_gain(4.004, 4.0, 0.4, 0.0) == pytest.approx(4.0024)
    assert model.step_gain(4.0, 4.004, 0.4, 0.0) == pytest.approx(4.0016)
    assert model.step_gain(4.0, 4.0, 0.4, -0.00328) == pytest.approx(4.001312)


# Noise

def test_ktc_on_both_cs():
    kelvin = 358.15
    frequency, density = np.array([1.0, 1e9]), np.array([1e-15, 1e-15])
    thermal, _ = model.reset_noise(kelvin, frequency, density, 1e3, 1.3e-12, 1e-12, 10e3)
    print(f"kT/C on both Cs: {math.sqrt(thermal) * 1e6:.2f} uV")
    assert math.sqrt(thermal) == pytest.approx(math.sqrt(2 * BOLTZMANN * kelvin / 1e-12), rel=0.01)


def test_ota_noise_in_reset_has_one_pole():
    gm, ground, cs, white = 40e-6, 1.3e-12, 1e-12, 50e-9
    frequency, density = np.array([1.0, 1e9]), np.array([white, white])
    _, ota = model.reset_noise(300.0, frequency, density, gm, ground, cs, 1.0)
    pole = gm / (2 * math.pi * (ground + cs))
    expected = white**2 * pole * (math.pi / 2 - math.atan(model.NOISE_F0 / pole))
    assert ota == pytest.approx(expected, rel=0.01)


def test_amplify_noise_of_a_white_density():
    beta, corner, white = 0.2, 750e3, 50e-9
    frequency, density = np.array([1.0, 1e9]), np.array([white, white])
    value = model.amplify_noise(300.0, frequency, density, beta, corner, 1e-12, 0.25e-12, 1e-3)
    expected = white**2 / beta**2 * corner * (math.pi / 2 - math.atan(model.NOISE_F0 / corner)) / 16
    assert value == pytest.approx(expected, rel=0.01)


def test_low_band_of_a_flicker_density():
    frequency = np.logspace(0, 9, 181)
    density = 1e-6 / np.sqrt(frequency)
    expected = 1e-12 * math.log(model.NOISE_F0) / 16
    assert model.low_noise(frequency, density) == pytest.approx(expected, rel=0.01)


# Trim search

STEP = 0.5e-3
BINARY = STEP * 2.0 ** np.arange(6)


@pytest.mark.parametrize("offset, code, residual", [
    (0.0, 32, 0.0),
    (0.3 * STEP, 31, -0.7 * STEP),
    (-0.3 * STEP, 32, -0.3 * STEP),
    (-5.2 * STEP, 37, -0.2 * STEP),
    (40 * STEP, 0, 8 * STEP),
    (-40 * STEP, 63, -9 * STEP),
])
def test_residual_after_trim(offset, code, residual):
    found, left = model.trim_search(np.array([offset]), BINARY, 0.0)
    print(f"offset {offset * 1e3:+.2f} mV: code {found[0]}, residual {left[0] * 1e3:+.3f} mV")
    assert found[0] == code
    assert left[0] == pytest.approx(residual, abs=1e-12)


def test_comparator_error_moves_the_last_decision():
    found, left = model.trim_search(np.array([-0.3 * STEP]), BINARY, -0.8 * STEP)
    assert found[0] == 33
    assert left[0] == pytest.approx(0.7 * STEP)


def test_binary_steps_keep_the_range():
    assert model.binary_steps(63 * STEP, 6) == pytest.approx(BINARY)
    assert model.binary_steps(63 * STEP, 3).sum() == pytest.approx(63 * STEP)


# Frame

def test_group_offset_appears_in_every_column_of_its_group():
    # Only the group's lines carry an error, and only vbp moves the offset
    response = np.zeros((5, 2))
    response[0] = [1e4, -1e4]
    channel = nominal_channel(line_offset=np.array([0.01, 0.0, 0.0, 0.0, 0.0]))
    result = model.frame(channel, shared_bias(response), MATCHING, 7, trimmed=False)
    groups = result["untrimmed"].reshape(-1, model.GROUP_SIZE)
    print(f"group offsets from {groups[:, 0].min() * 1e3:.4f} to {groups[:, 0].max() * 1e3:.4f} mV at the OTA")
    assert np.all(groups == groups[:, :1])
    assert np.std(groups[:, 0]) > 1e-6


def test_trimmed_frame_keeps_each_residual_within_one_step():
    channel = nominal_channel(offset_sigma=3e-3)
    result = model.frame(channel, shared_bias(np.zeros((5, 2))), MATCHING, 3)
    assert np.all(result["residual"] <= 0) and np.all(result["residual"] > -STEP)
    spread = model.fpn(result["errors"])
    assert spread[0.0] == pytest.approx(np.std(result["residual"]) / model.GAIN, rel=1e-6)


def test_gain_spread_follows_the_capacitor_units():
    channel = nominal_channel(unit_sigma=0.001)
    result = model.frame(channel, shared_bias(np.zeros((5, 2))), MATCHING, 5)
    sigma = np.std(result["ratio"] / 4.0)

    # The driven side weighs 0.6 and the other 0.4; each side is four units over one
    expected = 0.001 * math.sqrt(1 / 4 + 1) * math.sqrt(0.6**2 + 0.4**2)
    print(f"gain sigma {sigma * 100:.4f} %, expected {expected * 100:.4f} %")
    assert sigma == pytest.approx(expected, rel=0.1)


# Worst cases, in both orders

def test_agreement_takes_the_worse_step():
    assert model.agreement((-0.03, -0.03), (-0.02, -0.05)) == pytest.approx(0.02)
    assert model.agreement((-0.03, -0.03), (-0.05, -0.02)) == pytest.approx(0.02)
    assert model.agreement((0.01, -0.04), (0.0, 0.0)) == pytest.approx(0.04)


def test_worst_keeps_the_sign():
    assert model.worst([0.2, -0.3]) == -0.3
    assert model.worst([-0.3, 0.2]) == -0.3


def test_frame_figures_take_the_worst_level():
    spread = {-1.0: 2e-4, -0.5: 1e-4, 0.0: 3e-5, 0.5: 1e-4, 1.0: 3e-4}
    assert model.frame_figures(spread)["fpn_mv"] == pytest.approx(0.3)
    assert model.frame_figures({**spread, -1.0: 3e-4, 1.0: 2e-4})["fpn_mv"] == pytest.approx(0.3)
    assert model.frame_figures(spread)["fpn_dark_mv"] == pytest.approx(0.03)


# Block results

def test_transistor_step_from_its_measures():
    out, back = model.step_measured(model.read_printed((CASES / "model_step.log").read_text()))
    print(f"settled error 3 us after each step: {out:.4f} %, {back:.4f} %")
    assert out == pytest.approx(-0.05)
    assert back == pytest.approx(-0.045)


@pytest.mark.parametrize("case", ["model_step_missing.log", "model_step_nan.log"])
def test_missing_or_garbled_measure_fails(case):
    with pytest.raises(model.ModelError):
        model.step_measured(model.read_printed((CASES / case).read_text()))


@pytest.mark.parametrize("case", ["model_failed.log", "model_transient_op.log"])
def test_failed_run_fails(case):
    with pytest.raises(model.ModelError):
        model.check_log(case, (CASES / case).read_text())


def test_clean_log_passes():
    model.check_log("model_step", (CASES / "model_step.log").read_text())


def test_garbled_or_short_table_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_table(CASES / "model_loop_garbled.txt", 4)
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "absent.txt", 4)
    (tmp_path / "short.txt").write_text(" 1.0 2.0 1.0 3.0\n")
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "short.txt", 4)


def test_common_mode_check():
    model.check_common_mode({"out_cm_error_amp_mv": -4.0, "out_cm_error_reset_mv": 5.0})
    with pytest.raises(model.ModelError):
        model.check_common_mode({"out_cm_error_amp_mv": -4.0, "out_cm_error_reset_mv": -527.6})
    with pytest.raises(model.ModelError):
        model.check_common_mode({"out_cm_error_amp_mv": -4.0})


def test_crosstalk_is_input_referred():
    values = {"victim_quiet": 1.0, "victim_aggressor_down": 1.0008, "victim_aggressor_up": 0.9996,
              "aggressor_down": 2.0, "aggressor_up": -2.0}
    figures = model.xtalk_figures(values)
    assert figures["shifts"] == pytest.approx([0.2e-3, -0.1e-3])
    assert figures["steps"] == pytest.approx([0.5, -0.5])
    with pytest.raises(model.ModelError):
        model.xtalk_figures({**values, "victim_quiet": math.nan})


def test_single_pole_loop():
    frequency = np.logspace(2, 9, 141)
    loop = 4000.0 / (1 + 1j * frequency / 200.0)
    assert model.dc_loop_gain(frequency, loop) == pytest.approx(4000.0, rel=1e-6)
    crossing, margin = model.crossover(frequency, loop)
    assert crossing == pytest.approx(800e3, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)
    with pytest.raises(model.ModelError):
        model.crossover(frequency, np.full(frequency.shape, 2.0 + 0j))


# Netlists and the kit

def test_spice_numbers():
    assert model.spice_number("4.4u") == pytest.approx(4.4e-6)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("0.54882m") == pytest.approx(5.4882e-4)
    assert model.spice_number("12.855u") == pytest.approx(12.855e-6)
    with pytest.raises(model.ModelError):
        model.spice_number("{columns*4u}")


def test_netlist_devices():
    text = (CASES / "model_netlist.spice").read_text()
    devices = model.transistors(text, "novica_ota")
    assert [device.name for device in devices] == ["x0", "x1", "x2", "x3"]
    assert devices[1].width_um == pytest.approx(4.0) and devices[1].source == "fn"
    assert devices[2].area_um2 == pytest.approx(17.6)
    assert model.capacitor_units(text) == (2, 1, pytest.approx(12.855**2))
    assert [device.name for device in model.comparator_pair(text)] == ["xm1", "xm2"]
    with pytest.raises(model.ModelError):
        model.transistors(text, "novica_bias")


def test_injections_share_a_pair_with_its_sign():
    devices = model.transistors((CASES / "model_netlist.spice").read_text(), "novica_ota")
    node = model.node_names(["vdd", "vss", "inp", "inn", "outp", "outn", "fp", "fn", "vctl", "vbp", "vbpc", "vbn",
                             "vbnc"], model.OTA_NODES, "xota")
    sources, placed = model.injections(devices, node, "o")
    assert len(sources) == 2
    assert placed["x0"][0] == placed["x1"][0] and placed["x0"][1] == -placed["x1"][1]
    assert placed["x3"] is None
    values = {"zo0": 0.5, "zo1": -0.25}
    response = model.sensitivities(values, devices, placed, "zo")
    assert response[0] == -response[1] and response[3] == 0.0


def test_dac_bits_from_their_switches():
    dac, currents = [], []
    for bit in range(6):
        dac += [model.Transistor(f"xmfp{bit}", "sg13_hv_pmos", "fp", f"d{bit}b", f"c{bit}", 1.0, 0.4, 1.0),
                model.Transistor(f"xmfn{bit}", "sg13_hv_pmos", "fn", f"d{bit}", f"c{bit}", 1.0, 0.4, 1.0)]
        currents += [0.0, 6.6e-9 * 2**bit] if bit < 5 else [6.6e-9 * 32, 1e-48]
    steps = model.dac_steps({"dac": dac, "folds": (0.99, -0.99)}, np.array(currents))
    assert steps == pytest.approx(6.6e-9 * 1.98 * 2.0 ** np.arange(6))
    with pytest.raises(model.ModelError):
        model.dac_steps({"dac": dac[:-2], "folds": (0.99, -0.99)}, np.array(currents[:-2]))


def test_kit_matching_figures():
    header = f".lib {CASES / 'model_kit'}/cornerMOShv.lib mos_tt\n"
    matching = model.kit_matching(header)
    assert matching.threshold == {"nmos": 0.007, "pmos": 0.0045}
    assert matching.gain == {"nmos": 0.005, "pmos": 0.004}
    assert matching.capacitor == pytest.approx(0.01)
    threshold, _ = model.mismatch_sigmas([model.Transistor("x", "sg13_hv_pmos", "d", "g", "s", 16.0, 1.0, 2.0)],
                                         matching)
    assert threshold[0] == pytest.approx(0.0045 / math.sqrt(32))
    with pytest.raises(model.ModelError):
        model.kit_matching(f".lib {CASES}/cornerMOShv.lib mos_tt\n")
