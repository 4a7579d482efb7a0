#!/usr/bin/env python3
# NOVICA error model

import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

MODEL_DIR = Path(__file__).resolve().parent
ROOT = MODEL_DIR.parent
sys.path.insert(0, str(ROOT / "benches"))
import measures  # noqa: E402

# Channel
GAIN = 4.0
FULL_SCALE_IN = 0.5
FULL_SCALE_OUT = GAIN * FULL_SCALE_IN
COLUMNS = 512
GROUP_SIZE = 8
SAMPLE_TIME = 3e-6
STEP_EDGE = 50e-9
NOISE_DT = 3.1e-6
NOISE_F0 = 1 / (2 * math.pi * NOISE_DT)
NOISE_TOP = 1e11
BOLTZMANN = 1.380649e-23

# Trim search
TRIM_BITS = 6
INTEGRATE_TIME = 15 / 10e6

# Block runs
OVERDRIVE = 0.4
LINES = ("vbp", "vbpc", "vbn", "vbnc", "vcm")
CM_ERROR_LIMIT_MV = 20.0
LEVELS = (-1.0, -0.5, 0.0, 0.5, 1.0)
FRAME_SEED = 1
SWEEP_BITS = (0, 3, 4, 5, 6, 7, 8)
SWEEP_TEMPERATURES = (0, 27, 55, 85)
MAP_ROWS = 256
STEP_MEASURES = ("out_before1", "out_3us1", "out_final1", "in_before1", "in_final1", "out_3us2", "in_final2")

# Connections of the OTA and the DAC in model/ota.sp, in the order of their subcircuit ports
OTA_NODES = ("vdd", "0", "sumn", "sump", "outp", "outn", "fp", "fn", "vctl", "vbp_o", "vbpc_o", "vbn_o", "vbnc_o")
DAC_NODES = ("vdd", "0", "vbp_o", "vbpc_o", "fp", "fn", "d0", "d0b", "d1", "d1b", "d2", "d2b", "d3", "d3b",
             "d4", "d4b", "d5", "d5b")
BIAS_NODES = ("iref", "vdd", "0", "vbp", "vbpc", "vbn", "vbnc", "vcm")
FAILURES = re.compile(r"^\s*error\b|simulation interrupted|timestep too small|transient op",
                      re.IGNORECASE | re.MULTILINE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


class ModelError(Exception):
    pass


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# Netlists

@dataclass
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    width_um: float
    length_um: float
    multiplier: float

    @property
    def area_um2(self):
        return self.width_um * self.length_um * self.multiplier


@dataclass
class Capacitor:
    name: str
    plus: str
    minus: str
    area_um2: float


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def subcircuit(text, name):
    # Join continuation lines and drop comments
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    # Find the body
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            body = []
            for inner in lines[start + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise ModelError(f"subcircuit {name} has no .ends")
    raise ModelError(f"the netlist has no subcircuit {name}")


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def transistors(text, name):
    _, body = subcircuit(text, name)
    found = []
    for line in body:
        words = line.split()
        if words[0][0].lower() != "x" or len(words) < 6 or not words[5].lower().startswith("sg13_"):
            continue
        values = parameters(words[6:])
        try:
            width, length = spice_number(values["w"]), spice_number(values["l"])
        except KeyError:
            raise ModelError(f"{name}: {words[0]} has no w or l") from None
        found.append(Transistor(words[0].lower(), words[5].lower(), *(word.lower() for word in words[1:4]),
                                width * 1e6, length * 1e6, spice_number(values.get("m", "1"))))
    if not found:
        raise ModelError(f"subcircuit {name} holds no transistor")
    return found


def capacitors(text, name):
    _, body = subcircuit(text, name)
    found = []
    for line in body:
        words = line.split()
        if words[0][0].lower() == "x" and len(words) > 3 and words[3].lower() == "cap_cmim":
            values = parameters(words[4:])
            area = spice_number(values["w"]) * spice_number(values["l"]) * 1e12
            found.append(Capacitor(words[0].lower(), words[1].lower(), words[2].lower(), area))
    return found


# Matching figures of the kit

@dataclass
class Matching:
    threshold: dict
    gain: dict
    capacitor: float


def kit_matching(header_text):
    # Find the model folder from the header's MOS library
    match = re.search(r"^\.lib\s+(\S+)/cornerMOShv\.lib", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ModelError("the header names no cornerMOShv.lib")
    folder = Path(match[1])

    # Read the Pelgrom figures (V um and um) and the MIM area figure (um)
    try:
        text = (folder / "sg13g2_moshv_mismatch.lib").read_text()
        caps = (folder / "capacitors_mod_mismatch.lib").read_text()
    except OSError as error:
        raise ModelError(f"the kit's mismatch library cannot be read: {error}") from None
    figures = {key.lower(): float(value) for key, value in
               re.findall(r"\.param\s+(sg13g2_hv_\w+_mm)\s*=\s*([-+.\deE]+)", text)}
    capacitor = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([-+.\deE]+)", caps)
    try:
        threshold = {kind: figures[f"sg13g2_hv_{kind}_delvto_mm"] for kind in ("nmos", "pmos")}
        gain = {kind: figures[f"sg13g2_hv_{kind}_factuo_mm"] for kind in ("nmos", "pmos")}
    except KeyError as error:
        raise ModelError(f"the kit's mismatch library lacks {error}") from None
    if not capacitor:
        raise ModelError("the kit's capacitor mismatch figure is missing")
    return Matching(threshold, gain, float(capacitor[1]))


def kind(device):
    return "pmos" if device.model.endswith("pmos") else "nmos"


def mismatch_sigmas(devices, matching):
    # Scale the kit's figures by each device's area, as its mismatch library does
    threshold = np.array([matching.threshold[kind(device)] / math.sqrt(device.area_um2) for device in devices])
    gain = np.array([matching.gain[kind(device)] / math.sqrt(device.area_um2) for device in devices])
    return threshold, gain


# Simulation

def read_printed(text):
    return measures.read_measures(text)


def need(values, name):
    try:
        return measures.need(values, name)
    except measures.FigureError as error:
        raise ModelError(f"the block runs: {error}") from None


def fill(template, fields):
    text = (MODEL_DIR / template).read_text()
    for key in set(re.findall(r"@([A-Z]+)@", text)):
        if key not in fields:
            raise ModelError(f"{template} needs {key}")
        text = text.replace(f"@{key}@", fields[key])
    return text


def nodesets(folder, name, text):
    # Each ac analysis recomputes the operating point, which takes seconds of gmin stepping from scratch, so
    # every analysis of the full deck starts from the node voltages of an operating point run alone.
    control = text.lower().find("\n.control")
    if control < 0:
        raise ModelError(f"{name} has no control block")
    values = run_deck(folder, f"{name}_op", text[:control] + "\n.control\noption pivtol=1e-13\nop\nprint all\n"
                      "quit\n.endc\n.end\n")
    lines = [f".nodeset v({node})={value:.10g}" for node, value in values.items()
             if "#" not in node and not node.startswith(("v(", "i(", "@"))]
    return text[:control] + "\n* operating point of the first run\n" + "\n".join(lines) + text[control:]


def check_log(name, log, code=0):
    failure = FAILURES.search(log)
    if code != 0 or failure:
        said = failure[0].strip() if failure else f"exit code {code}"
        raise ModelError(f"{name} failed ({said}), see {name}.log")


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    progress(f"running {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    check_log(name, done.stdout + done.stderr, done.returncode)
    return read_printed(done.stdout)


def read_table(path, columns):
    if not path.is_file():
        raise ModelError(f"{path.name} is missing")
    rows = []
    for line in path.read_text().splitlines():
        if line.strip():
            try:
                rows.append([float(word) for word in line.split()])
            except ValueError:
                raise ModelError(f"{path.name} holds a line that is not numeric") from None
    table = np.array(rows)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != columns or not np.isfinite(table).all():
        raise ModelError(f"{path.name} is not a table of {columns} numeric columns")
    return table


# Block runs

@dataclass
class Injection:
    name: str
    plus: str
    minus: str


def node_names(ports, connections, instance):
    if len(ports) != len(connections):
        raise ModelError(f"{instance} has {len(ports)} ports, and the model deck wires {len(connections)}")
    mapping = dict(zip(ports, connections))
    return lambda node: mapping.get(node, f"{instance}.{node}")


def injections(devices, node, prefix):
    # Place one source across each drain and source pair
    sources, placed = [], {}
    for device in devices:
        drain, source = node(device.drain), node(device.source)
        if drain == source:
            placed[device.name] = None
            continue
        key = tuple(sorted((drain, source)))
        if key not in {(item.plus, item.minus) for item in sources}:
            sources.append(Injection(f"i{prefix}{len(sources)}", *key))
        index = [(item.plus, item.minus) for item in sources].index(key)
        placed[device.name] = (index, 1.0 if (drain, source) == key else -1.0)
    return sources, placed


def probe(instance, device, value):
    return f"@n.{instance}.{device.name}.n{device.model}[{value}]"


def device_prints(instance, devices):
    return [f"print {probe(instance, device, 'gm')} {probe(instance, device, 'ids')}" for device in devices]


def operating_point(values, instance, devices):
    gm = np.array([need(values, probe(instance, device, "gm")) for device in devices])
    current = np.array([need(values, probe(instance, device, "ids")) for device in devices])
    return gm, current


def sensitivities(values, devices, placed, label, suffix=""):
    # Read each device's response from the source across its pair
    result = np.zeros(len(devices))
    for number, device in enumerate(devices):
        if placed[device.name] is not None:
            index, sign = placed[device.name]
            result[number] = sign * need(values, f"{label}{index}{suffix}")
    return result


def bias_run(folder, fields, netlist_text):
    devices = transistors(netlist_text, "novica_bias")
    ports, _ = subcircuit(netlist_text, "novica_bias")
    node = node_names(ports, BIAS_NODES, "xbias")
    sources, placed = injections(devices, node, "b")

    # Drive each device's pair and read the lines
    runs = ["op", *device_prints("xbias", devices)]
    for index, item in enumerate(sources):
        runs += [f"alter {item.name} acmag=1", "ac lin 1 1 1"]
        runs += [f"let zb{index}_{line} = real(v({line}))" for line in LINES]
        runs += [f"print {' '.join(f'zb{index}_{line}' for line in LINES)}", f"alter {item.name} acmag=0"]
    text = fill("bias.sp", {**fields, "INJECTORS": "\n".join(f"{item.name} {item.plus} {item.minus} dc 0 ac 0"
                                                               for item in sources),
                            "RUNS": "\n".join(runs)})
    values = run_deck(folder, "model_bias", nodesets(folder, "model_bias", text))
    gm, current = operating_point(values, "xbias", devices)
    response = np.array([sensitivities(values, devices, placed, "zb", f"_{line}") for line in LINES])
    return {"devices": devices, "gm": gm, "current": current, "response": response}


def ota_run(folder, fields, netlist_text):
    ota = transistors(netlist_text, "novica_ota")
    dac = transistors(netlist_text, "novica_trimdac")
    ota_node = node_names(subcircuit(netlist_text, "novica_ota")[0], OTA_NODES, "xota")
    dac_node = node_names(subcircuit(netlist_text, "novica_trimdac")[0], DAC_NODES, "xdac")
    ota_sources, ota_placed = injections(ota, ota_node, "o")
    dac_sources, dac_placed = injections(dac, dac_node, "d")
    folds = [Injection("ifold_p", "0", "fp"), Injection("ifold_n", "0", "fn")]
    differential = "real(i(voutp)-i(voutn))"
    omega = 2 * math.pi * 100e3
    half = FULL_SCALE_OUT / 2

    # Read the operating point at the reset code
    runs = ["op", "let y0 = i(voutp)-i(voutn)", "print y0",
            *device_prints("xota", ota), *device_prints("xdac", dac)]

    # Measure gm and the output conductance at 1 Hz
    runs += ["alter vsumn acmag=0.5", "alter vsump acmag=0.5", "alter vsump acphase=180", "ac lin 1 1 1",
             f"let gm_diff = {differential}", "print gm_diff", "alter vsumn acmag=0", "alter vsump acmag=0",
             "alter voutp acmag=0.5", "alter voutn acmag=0.5", "alter voutn acphase=180", "ac lin 1 1 1",
             f"let go_diff = -{differential}", "print go_diff", "alter voutp acmag=0", "alter voutn acmag=0"]

    # Measure the summing-node capacitances at 100 kHz
    runs += ["alter vsump acmag=1", "alter vsumn acmag=1", "alter vsumn acphase=180", "ac lin 1 100k 100k",
             f"let c_sum_p = -imag(i(vsump)/v(sump))/{omega}", f"let c_sum_n = -imag(i(vsumn)/v(sumn))/{omega}",
             "print c_sum_p c_sum_n", "alter vsumn acphase=0", "ac lin 1 100k 100k",
             f"let c_cm_p = -imag(i(vsump)/v(sump))/{omega}", f"let c_cm_n = -imag(i(vsumn)/v(sumn))/{omega}",
             "print c_cm_p c_cm_n", "alter vsump acmag=0", "alter vsumn acmag=0"]
    for side in ("p", "n"):
        runs += [f"alter vin{side} acmag=1", "ac lin 1 100k 100k",
                 f"let c_s_{side} = imag(i(vsum{side})/v(cin{side}))/{omega}",
                 f"let r_in_{side} = real((1 - v(cin{side}))/i(vsum{side}))", f"print c_s_{side} r_in_{side}",
                 f"alter vin{side} acmag=0", f"alter vout{side} acmag=1", "ac lin 1 100k 100k",
                 f"let c_f_{side} = imag(i(vsum{side})/v(out{side}))/{omega}", f"print c_f_{side}",
                 f"alter vout{side} acmag=0"]

    # Drive the lines, the devices and the folding nodes
    for line in LINES:
        runs += [f"alter vline_{line} acmag=1", "ac lin 1 1 1", f"let s_{line} = {differential}", f"print s_{line}",
                 f"alter vline_{line} acmag=0"]
    for prefix, group in (("zo", ota_sources), ("zd", dac_sources), ("zf", folds)):
        for index, item in enumerate(group):
            runs += [f"alter {item.name} acmag=1", "ac lin 1 1 1", f"let {prefix}{index} = {differential}",
                     f"print {prefix}{index}", f"alter {item.name} acmag=0"]

    # Hold the outputs a full scale apart
    runs += [f"alter voutp dc={half}", f"alter voutn dc={-half}", "op", "let y_swing = i(voutp)-i(voutn)",
             "print y_swing", "alter vsumn acmag=0.5", "alter vsump acmag=0.5", "alter vsump acphase=180",
             "ac lin 1 1 1", f"let gm_swing = {differential}", "print gm_swing", "alter vsumn acmag=0",
             "alter vsump acmag=0"]

    # Overdrive outward from vcm and back from full scale
    runs += ["alter voutp dc=0", "alter voutn dc=0", f"alter vsumn dc={OVERDRIVE / 2}",
             f"alter vsump dc={-OVERDRIVE / 2}", "op", "let y_out = i(voutp)-i(voutn)", "print y_out",
             f"alter voutp dc={half}", f"alter voutn dc={-half}", f"alter vsumn dc={-OVERDRIVE / 2}",
             f"alter vsump dc={OVERDRIVE / 2}", "op", "let y_in = i(voutp)-i(voutn)", "print y_in",
             "alter voutp dc=0", "alter voutn dc=0", "alter vsumn dc=0", "alter vsump dc=0"]

    # Raise vbp by 1 mV
    runs += ["alter vline_vbp dc=1m", "op",
             *(f"let dac_vbp{index} = {probe('xdac', device, 'ids')}" for index, device in enumerate(dac)),
             *(f"print dac_vbp{index}" for index in range(len(dac))), "alter vsumn acmag=0.5",
             "alter vsump acmag=0.5", "alter vsump acphase=180", "ac lin 1 1 1", f"let gm_vbp = {differential}",
             "print gm_vbp"]

    # Write the deck with its injectors and run it
    injectors = [f"{item.name} {item.plus} {item.minus} dc 0 ac 0" for item in (*ota_sources, *dac_sources, *folds)]
    text = fill("ota.sp", {**fields, "INJECTORS": "\n".join(injectors), "RUNS": "\n".join(runs)})
    values = run_deck(folder, "model_ota", nodesets(folder, "model_ota", text))
    result = {name: need(values, name) for name in
              ("y0", "gm_diff", "go_diff", "c_sum_p", "c_sum_n", "c_cm_p", "c_cm_n", "c_s_p", "c_s_n", "c_f_p",
               "c_f_n", "r_in_p", "r_in_n", "y_swing", "gm_swing", "y_out", "y_in", "gm_vbp")}
    result["lines"] = np.array([need(values, f"s_{line}") for line in LINES])
    result["ota"] = ota
    result["ota_gm"], result["ota_current"] = operating_point(values, "xota", ota)
    result["ota_response"] = sensitivities(values, ota, ota_placed, "zo")
    result["dac"] = dac
    result["dac_gm"], result["dac_current"] = operating_point(values, "xdac", dac)
    result["dac_current_vbp"] = np.array([need(values, f"dac_vbp{index}") for index in range(len(dac))])
    result["dac_response"] = sensitivities(values, dac, dac_placed, "zd")
    result["folds"] = (need(values, "zf0"), need(values, "zf1"))
    return result


def check_common_mode(values):
    # Refuse loop figures read on a railed operating point
    for name in ("out_cm_error_amp_mv", "out_cm_error_reset_mv"):
        error = need(values, name)
        if abs(error) > CM_ERROR_LIMIT_MV:
            raise ModelError(f"{name} is {error:.3g} mV, over {CM_ERROR_LIMIT_MV:g} mV, so the loop is not trusted")


def loop_run(folder, fields, tag=""):
    text = fill("loop.sp", {**fields, "DIR": str(folder), "TAG": tag})
    check_common_mode(run_deck(folder, f"model_loop{tag}", nodesets(folder, f"model_loop{tag}", text)))
    amplify = read_table(folder / f"loop_amplify{tag}.txt", 4)
    reset = read_table(folder / f"loop_reset{tag}.txt", 4)
    noise = read_table(folder / f"noise_ota{tag}.txt", 2)
    return {"amplify": (amplify[:, 0], amplify[:, 1] + 1j * amplify[:, 3]),
            "reset": (reset[:, 0], reset[:, 1] + 1j * reset[:, 3]),
            "noise": (noise[:, 0], noise[:, 1])}


def xtalk_figures(values):
    # Refer the victim's shifts and the aggressor's steps to the input
    quiet = need(values, "victim_quiet")
    shifts = [(need(values, f"victim_aggressor_{way}") - quiet) / GAIN for way in ("down", "up")]
    steps = [need(values, f"aggressor_{way}") / GAIN for way in ("down", "up")]
    return {"shifts": shifts, "steps": steps}


def xtalk_run(folder, fields):
    return xtalk_figures(run_deck(folder, "model_xtalk", fill("xtalk.sp", fields)))


def step_deck(fields, vdd, vddd):
    # Take the settling bench as it is, with this run's models and cells
    text = (ROOT / "benches" / "settle.sp").read_text()
    lines = text.splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.include\s+\.\./circuits/", line, re.IGNORECASE)]
    try:
        end = next(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    except StopIteration:
        raise ModelError("benches/settle.sp has no .end") from None
    extra = [".meas tran in_final2 find par('v(vinp)-v(vinn)') at=40.55u", f".param vdd={vdd}",
             f".param vddd={vddd}"]
    return "\n".join([lines[0], f".include {fields['HEADER']}", f".include {fields['NETLIST']}", *body[:end], *extra,
                      *body[end:]]) + "\n"


def step_run(folder, fields, vdd, vddd):
    return run_deck(folder, "model_step", step_deck(fields, vdd, vddd))


# Parameters from the block runs

def dc_loop_gain(frequency, loop, near=1e3):
    # Below the higher poles of a single-pole loop, the real part of 1/T is 1/T0
    index = int(np.argmin(np.abs(np.log(frequency / near))))
    return 1.0 / float(np.real(1.0 / loop[index]))


def crossover(frequency, loop):
    magnitude = np.abs(loop)
    below = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if not below.size:
        raise ModelError("the loop gain never falls through 1")
    index = below[0]
    share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    frequency_c = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    margin = 180.0 + float(np.interp(math.log(frequency_c), np.log(frequency), phase))
    return frequency_c, margin


@dataclass
class Channel:
    cs: float
    cf: float
    cp: float
    ratio_p: float
    ratio_n: float
    cm_share: float
    cm_rest: float
    gm: float
    a0: float
    a0_swing: float
    beta: float
    tau: float
    load: float
    slew_out: float
    slew_in: float
    offset: float
    offset_sigma: float
    steps: np.ndarray
    comparator_sigma: float
    integrate_gain: float
    line_offset: np.ndarray
    gm_per_vbp: float
    dac_per_vbp: float
    unit_sigma: float
    units_s: int
    units_f: int
    resistance: float
    ground: float
    crosstalk: float

    @property
    def gain(self):
        return step_gain(self.ratio_p, self.ratio_n, self.cm_share, self.cm_rest)


def channel_parameters(ota, loop, matching, netlist_text):
    # Average the capacitors of both sides
    cs = (ota["c_s_p"] + ota["c_s_n"]) / 2
    cf = (ota["c_f_p"] + ota["c_f_n"]) / 2
    cp = (ota["c_sum_p"] + ota["c_sum_n"]) / 2 - cs - cf
    beta = feedback_factor(cs, cf, cp)

    # Keep each side's ratio and common-mode capacitance
    ratio_p, ratio_n = ota["c_s_p"] / ota["c_f_p"], ota["c_s_n"] / ota["c_f_n"]
    cm_share = cs / (ota["c_cm_p"] + ota["c_cm_n"])
    cm_rest = (ota["c_cm_p"] - ota["c_s_p"]) / ota["c_f_p"] - (ota["c_cm_n"] - ota["c_s_n"]) / ota["c_f_n"]

    # Read gm and the gain at vcm and over the swing
    gm = ota["gm_diff"]
    a0 = gm / ota["go_diff"]
    held = (ota["y0"] - ota["y_swing"]) / ota["gm_swing"]
    if gm <= 0 or a0 <= 0 or held <= 0:
        raise ModelError(f"the OTA gives gm {gm:.3g} S, A0 {a0:.3g} and {held:.3g} V to hold full scale")
    a0_swing = FULL_SCALE_OUT / held

    # Derive the loads from the loop crossovers
    frequency_c, _ = crossover(*loop["amplify"])
    tau = 1.0 / (2 * math.pi * frequency_c)
    load = beta * gm * tau
    ground = gm / (2 * math.pi * crossover(*loop["reset"])[0]) - cs

    # Divide the slew currents by the load
    slew_out = (ota["y_out"] - ota["y0"]) / load
    slew_in = (ota["y0"] - ota["y_in"]) / load
    if slew_out <= 0 or slew_in <= 0:
        raise ModelError("an overdriven OTA gives no slew current in the expected direction")

    # Add up the offset spread of every OTA and DAC device
    # Mismatch comes from the kit's Pelgrom figures and each device's size in the netlist, weighted by the
    # device's gm and current and by the simulated effect of its current on the output. No mismatch sample is run.
    threshold, factor = mismatch_sigmas(ota["ota"], matching)
    spread = ota["ota_response"] * np.hypot(ota["ota_gm"] * threshold, np.abs(ota["ota_current"]) * factor)
    threshold, factor = mismatch_sigmas(ota["dac"], matching)
    spread_dac = ota["dac_response"] * np.hypot(ota["dac_gm"] * threshold, np.abs(ota["dac_current"]) * factor)
    offset_sigma = math.sqrt(float(np.sum(spread**2) + np.sum(spread_dac**2))) / gm

    # Refer each DAC bit to the OTA input
    steps = dac_steps(ota, ota["dac_current"]) / gm
    dac_per_vbp = (dac_steps(ota, ota["dac_current_vbp"]).sum() / (steps.sum() * gm) - 1) / 1e-3

    # Refer the comparator's pair through the trim's integration gain
    pair = comparator_pair(netlist_text)
    comparator_sigma = math.sqrt(sum((matching.threshold[kind(device)]**2 / device.area_um2) for device in pair))
    integrate_gain = gm * INTEGRATE_TIME / (load + beta * cf)

    # Count the capacitor units and take their spread
    units_s, units_f, unit_area = capacitor_units(netlist_text)
    return Channel(
        cs=cs, cf=cf, cp=cp, ratio_p=ratio_p, ratio_n=ratio_n, cm_share=cm_share, cm_rest=cm_rest, gm=gm, a0=a0,
        a0_swing=a0_swing, beta=beta, tau=tau, load=load, slew_out=slew_out, slew_in=slew_in, offset=ota["y0"] / gm,
        offset_sigma=offset_sigma, steps=steps, comparator_sigma=comparator_sigma, integrate_gain=integrate_gain,
        line_offset=ota["lines"] / gm, gm_per_vbp=(ota["gm_vbp"] / gm - 1) / 1e-3, dac_per_vbp=dac_per_vbp,
        unit_sigma=matching.capacitor / math.sqrt(unit_area), units_s=units_s, units_f=units_f,
        resistance=(ota["r_in_p"] + ota["r_in_n"]) / 2, ground=ground, crosstalk=0.0)


def feedback_factor(cs, cf, cp):
    return cf / (cs + cf + cp)


def dac_steps(ota, currents):
    # Pair each bit's switches by their common node and keep the larger current
    bits = {}
    for device, current in zip(ota["dac"], currents):
        for port in ("fp", "fn"):
            if port in (device.drain, device.source):
                common = device.source if device.drain == port else device.drain
                bits.setdefault(common, {})[port] = abs(current)
    if len(bits) != TRIM_BITS or any(len(pair) != 2 for pair in bits.values()):
        raise ModelError(f"the trim DAC shows {len(bits)} switched bits, {TRIM_BITS} were expected")
    currents = sorted(max(pair.values()) for pair in bits.values())
    return np.array(currents) * (ota["folds"][0] - ota["folds"][1])


def comparator_pair(netlist_text):
    ports, _ = subcircuit(netlist_text, "novica_comparator")
    inputs = ports[3:5]
    pair = [device for device in transistors(netlist_text, "novica_comparator") if device.gate in inputs]
    if len(pair) < 2:
        raise ModelError("the comparator shows no input pair")
    return pair


def capacitor_units(netlist_text):
    ports, _ = subcircuit(netlist_text, "novica_caparray")
    units = capacitors(netlist_text, "novica_caparray")
    sampling = [unit for unit in units if {unit.plus, unit.minus} == {ports[2], ports[0]}]
    feedback = [unit for unit in units if {unit.plus, unit.minus} == {ports[2], ports[4]}]
    if not sampling or not feedback:
        raise ModelError("the capacitor array shows no Cs or Cf units on the sump side")
    return len(sampling), len(feedback), sampling[0].area_um2


# Model equations

def step_gain(ratio_p, ratio_n, cm_share, cm_rest):
    # A step on vinp alone moves the summing nodes' common mode through Cs, and a difference between the
    # sides' capacitance ratios turns that move into a differential output.
    return ratio_p - cm_share * ((ratio_p - ratio_n) + cm_rest)


def held_input(output, a0, a0_swing):
    # Hold an output with 1/A0 near vcm and with the secant gain A0_swing at full scale
    share = np.asarray(output) / FULL_SCALE_OUT
    return output / a0 + share**2 * output * (1 / a0_swing - 1 / a0)


def settled_output(gain, a0, a0_swing, beta, step):
    # Close the loop on the held input by repeated substitution
    output = gain * np.asarray(step, dtype=float)
    for _ in range(4):
        output = gain * step - held_input(output, a0, a0_swing) / beta
    return output


def feedthrough(cs, cf, cp, load, beta):
    # Find the share of the target that the step first puts on the output, with the opposite sign
    own = load - cf * (1 - beta)
    divider = cs + cp + cf - cf**2 / (cf + own)
    return cf**2 / ((cf + own) * divider)


def step_output(time, start, target, tau, slew):
    # The OTA current saturates as tanh, so d(error)/dt = -slew tanh(error / knee) with knee = slew tau, and
    # sinh(error / knee) falls as exp(-t / tau).
    start, target = np.broadcast_arrays(np.asarray(start, dtype=float), np.asarray(target, dtype=float))
    distance = target - start
    knee = slew * tau
    scaled = np.minimum(np.abs(distance) / knee, 700.0)
    return target - np.sign(distance) * knee * np.arcsinh(np.sinh(scaled) * np.exp(-time / tau))


def settled_error_pct(output, ideal):
    # Express the error along the step, in percent of the output full scale
    return 100 * (output - ideal) * np.sign(ideal) / FULL_SCALE_OUT


def dac_level(code, steps):
    bits = (np.asarray(code)[..., None] >> np.arange(np.shape(steps)[-1])) & 1
    return np.sum(bits * steps, axis=-1)


def trim_search(offset, steps, decision_error):
    # Search from the MSB, clearing a bit when outp ends above outn
    offset = np.asarray(offset, dtype=float)
    bits = steps.shape[-1]
    reset = 1 << (bits - 1)
    code = np.zeros(offset.shape, dtype=int)
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        level = offset + dac_level(trial, steps) - dac_level(reset, steps)
        code = np.where(level + decision_error > 0, code, trial)
    return code, offset + dac_level(code, steps) - dac_level(reset, steps)


def binary_steps(total, bits):
    # Spread the same range over ideal binary bits
    return total / (2**bits - 1) * 2.0 ** np.arange(bits)


def log_grid(low, high, per_decade=40):
    count = max(int(math.log10(high / low) * per_decade), 2)
    return np.logspace(math.log10(low), math.log10(high), count)


def power_on(grid, frequency, density):
    # Interpolate the density squared as a power law, flat beyond its ends
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density**2)))


def integrate(grid, power):
    return float(trapezoid(power * grid, np.log(grid)))


def reset_noise(kelvin, frequency, density, gm, ground, cs, resistance):
    # Integrate the voltage across both Cs above f0 at the end of reset. The OTA in unity feedback drives the
    # summing node, loaded by ground and Cs, while the input resistance charges Cs from the plate side.
    grid = log_grid(NOISE_F0, NOISE_TOP)
    s = 2j * math.pi * grid
    charge = 1 + s * cs * resistance
    denominator = charge * (s * ground + gm) + s * cs
    thermal = np.abs((s * ground + gm) / denominator) ** 2 * 8 * BOLTZMANN * kelvin * resistance
    ota = np.abs(gm / denominator) ** 2 * power_on(grid, frequency, density)
    return integrate(grid, thermal), integrate(grid, ota)


def amplify_noise(kelvin, frequency, density, beta, corner, cs, cf, resistance):
    # Integrate the amplify-phase noise above f0 through the closed loop
    grid = log_grid(NOISE_F0, NOISE_TOP)
    loop = 1 / (1 + (grid / corner) ** 2)
    ota = power_on(grid, frequency, density) / beta**2
    thermal = 8 * BOLTZMANN * kelvin * resistance * (cs / cf) ** 2 / (1 + (2 * math.pi * grid * cs * resistance) ** 2)
    return integrate(grid, (ota + thermal) * loop) / GAIN**2


def low_noise(frequency, density):
    # Integrate the OTA noise below f0, which is frozen like its offset and counted once
    grid = log_grid(frequency[0], NOISE_F0)
    return integrate(grid, power_on(grid, frequency, density)) / GAIN**2


def temporal_noise(temperature_c, channel, frequency, density, corner_amplify, corner_reset):
    # Add up the input-referred variances of a frame
    kelvin = temperature_c + 273.15
    gm = 2 * math.pi * corner_reset * (channel.ground + channel.cs)
    ktc, reset = reset_noise(kelvin, frequency, density, gm, channel.ground, channel.cs, channel.resistance)
    return {"ktc": ktc, "reset": reset,
            "amplify": amplify_noise(kelvin, frequency, density, channel.beta, corner_amplify, channel.cs,
                                     channel.cf, channel.resistance),
            "low": low_noise(frequency, density)}


# Frame

def group_lines(bias, matching, groups, rng):
    # Draw each group's line errors device by device
    threshold, factor = mismatch_sigmas(bias["devices"], matching)
    currents = (rng.standard_normal((groups, len(threshold))) * bias["gm"] * threshold
                + rng.standard_normal((groups, len(threshold))) * np.abs(bias["current"]) * factor)
    return currents @ bias["response"].T


def frame(channel, bias, matching, seed, bits=TRIM_BITS, trimmed=True):
    rng = np.random.default_rng(seed)
    groups = COLUMNS // GROUP_SIZE
    group = np.arange(COLUMNS) // GROUP_SIZE

    # Draw each group's shared bias errors
    lines = group_lines(bias, matching, groups, rng)
    vbp = lines[:, LINES.index("vbp")]
    gm_scale = (1 + channel.gm_per_vbp * vbp)[group]
    step_scale = (1 + channel.dac_per_vbp * vbp)[group]

    # Draw the offsets before trim
    shared = (lines @ channel.line_offset)[group]
    untrimmed = channel.offset + channel.offset_sigma * rng.standard_normal(COLUMNS) + shared

    # Run the search with each comparator's offset
    steps = channel.steps if bits == TRIM_BITS else binary_steps(channel.steps.sum(), bits)
    decision = channel.comparator_sigma * rng.standard_normal(COLUMNS) / (channel.integrate_gain * gm_scale)
    if trimmed:
        code, residual = trim_search(untrimmed, steps[None, :] * (step_scale / gm_scale)[:, None], decision)
    else:
        code, residual = np.full(COLUMNS, 1 << (bits - 1)), untrimmed

    # Draw each column's capacitor units
    sides = []
    for nominal in (channel.ratio_p, channel.ratio_n):
        sampling = 1 + channel.unit_sigma * rng.standard_normal((COLUMNS, channel.units_s)).mean(axis=1)
        feedback = 1 + channel.unit_sigma * rng.standard_normal((COLUMNS, channel.units_f)).mean(axis=1)
        sides.append(nominal * sampling / feedback)
    ratio = step_gain(*sides, channel.cm_share, channel.cm_rest)

    # Refer each level's error at 3 us to the input
    errors = {}
    for level in LEVELS:
        step = level * FULL_SCALE_IN
        target = settled_output(ratio, channel.a0, channel.a0_swing, channel.beta, step)
        start = -channel_feedthrough(channel) * target
        output = step_output(SAMPLE_TIME - STEP_EDGE / 2, start, target, channel.tau / gm_scale,
                             channel.slew_out * gm_scale)
        errors[level] = residual / GAIN + output / GAIN - step + channel.crosstalk * (GROUP_SIZE - 1) * step
    return {"group": group, "untrimmed": untrimmed, "code": code, "residual": residual, "ratio": ratio,
            "errors": errors, "shared": shared}


def channel_feedthrough(channel):
    return feedthrough(channel.cs, channel.cf, channel.cp, channel.load, channel.beta)


def fpn(errors):
    # Take the spread across the columns at each level
    return {level: float(np.std(values)) for level, values in errors.items()}


def step_prediction(channel):
    # Predict the settling bench's two steps for the nominal column
    target = float(settled_output(channel.gain, channel.a0, channel.a0_swing, channel.beta, FULL_SCALE_IN))
    time = SAMPLE_TIME - STEP_EDGE / 2
    start = -channel_feedthrough(channel) * target
    out = float(step_output(time, start, target, channel.tau, channel.slew_out))
    back = float(step_output(time, target * (1 + channel_feedthrough(channel)), 0.0, channel.tau, channel.slew_in))
    return (settled_error_pct(out, FULL_SCALE_OUT), settled_error_pct(back - target, -FULL_SCALE_OUT))


def step_measured(values):
    # Compare each output change at 3 us with 4 times the input change (vinn - vinp)
    step = {name: need(values, name) for name in STEP_MEASURES}
    rise = step["in_before1"] - step["in_final1"]
    fall = step["in_final1"] - step["in_final2"]
    out = step["out_3us1"] - step["out_before1"]
    back = step["out_3us2"] - step["out_final1"]
    return settled_error_pct(out, GAIN * rise), settled_error_pct(back, GAIN * fall)


def agreement(model, measured):
    # Keep the worse step
    return max(abs(predicted - simulated) for predicted, simulated in zip(model, measured))


def worst(values):
    # Keep the largest magnitude with its sign
    return max(values, key=abs)


def frame_figures(spread):
    # Report the worst level, the dark frame and full scale in mV
    return {"fpn_mv": 1e3 * max(spread.values()), "fpn_dark_mv": 1e3 * spread[0.0],
            "fpn_full_mv": 1e3 * max(spread[-1.0], spread[1.0])}


# Run

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDD",
             "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set")
    settings = {name: os.environ[name] for name in names}
    settings["SIGNOFF_PROCESS"] = os.environ.get("SIGNOFF_PROCESS", "")
    settings["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return settings


def report(name, value):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def write_csv(path, header, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    progress(f"wrote {path}")


def main():
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        header_text = Path(settings["SIGNOFF_HEADER"]).read_text()
        netlist_text = Path(settings["SIGNOFF_NETLIST"]).read_text()
        temperature = float(settings["SIGNOFF_TEMP"])
        seed = FRAME_SEED + (int(settings["SIGNOFF_SEED"]) if settings["SIGNOFF_SEED"] else 0)
        progress(f"corner {settings['SIGNOFF_CORNER']}, {settings['SIGNOFF_PROCESS']} at {settings['SIGNOFF_VDD']} V "
                 f"and {temperature:g} C")
        fields = {"HEADER": settings["SIGNOFF_HEADER"], "NETLIST": settings["SIGNOFF_NETLIST"]}

        # Run the blocks one after another
        matching = kit_matching(header_text)
        bias = bias_run(folder, fields, netlist_text)
        ota = ota_run(folder, fields, netlist_text)
        loop = loop_run(folder, fields)
        xtalk = xtalk_run(folder, fields)
        step = step_run(folder, fields, settings["SIGNOFF_VDD"], settings["SIGNOFF_VDDD"])

        # Extract the parameters
        channel = channel_parameters(ota, loop, matching, netlist_text)
        channel.crosstalk = worst([shift / size for shift, size in zip(xtalk["shifts"], xtalk["steps"])])

        # Compare the settled error at 3 us
        model = step_prediction(channel)
        measured = step_measured(step)
        figures = {"agree_pct": agreement(model, measured)}

        # Draw the frame
        result = frame(channel, bias, matching, seed)
        figures.update(frame_figures(fpn(result["errors"])))

        # Estimate the temporal noise
        frequency_r, _ = crossover(*loop["reset"])
        frequency_c, margin = crossover(*loop["amplify"])
        parts = temporal_noise(temperature, channel, *loop["noise"], frequency_c, frequency_r)
        figures["noise_uv"] = 1e6 * math.sqrt(sum(parts.values()))
        figures.update({f"noise_{part}_uv": 1e6 * math.sqrt(value) for part, value in parts.items()})

        # Add the parameters for the record
        untrimmed = frame(channel, bias, matching, seed, trimmed=False)
        figures.update({
            "settle_model_out_pct": model[0], "settle_model_back_pct": model[1],
            "settle_transistor_out_pct": measured[0], "settle_transistor_back_pct": measured[1],
            "gm_us": channel.gm * 1e6, "a0_db": 20 * math.log10(channel.a0),
            "a0_swing_db": 20 * math.log10(channel.a0_swing),
            "loop_t0_db": 20 * math.log10(abs(dc_loop_gain(*loop["amplify"]))),
            "a0_beta_db": 20 * math.log10(channel.a0 * channel.beta), "beta": channel.beta,
            "tau_us": channel.tau * 1e6, "pm_deg": margin, "load_pf": channel.load * 1e12,
            "reset_load_pf": channel.ground * 1e12, "input_resistance_kohm": channel.resistance * 1e-3,
            "slew_out_v_per_us": channel.slew_out * 1e-6, "slew_back_v_per_us": channel.slew_in * 1e-6,
            "cs_ff": channel.cs * 1e15, "cf_ff": channel.cf * 1e15, "cp_ff": channel.cp * 1e15,
            "ratio_p": channel.ratio_p, "ratio_n": channel.ratio_n, "step_gain": channel.gain,
            "static_gain_error_pct": 100 * (float(settled_output(
                channel.gain, channel.a0, channel.a0_swing, channel.beta, FULL_SCALE_IN)) / FULL_SCALE_OUT - 1),
            "trim_step_mv": channel.steps[0] * 1e3, "trim_range_mv": channel.steps.sum() * 1e3,
            "offset_nominal_mv": channel.offset / GAIN * 1e3,
            "offset_sigma_mv": channel.offset_sigma / GAIN * 1e3,
            "offset_untrimmed_rms_mv": 1e3 * float(np.std(untrimmed["residual"] / GAIN)),
            "offset_trimmed_min_mv": 1e3 * float(np.min(result["residual"] / GAIN)),
            "offset_trimmed_max_mv": 1e3 * float(np.max(result["residual"] / GAIN)),
            "comparator_mv": channel.comparator_sigma * 1e3, "integrate_gain": channel.integrate_gain,
            "group_offset_mv": 1e3 * float(np.std(result["shared"] / GAIN)),
            "gain_sigma_pct": 100 * float(np.std(result["ratio"] / channel.gain)),
            "xtalk_mv": 1e3 * worst(xtalk["shifts"]),
            "codes_at_rail": float(np.sum((result["code"] == 0) | (result["code"] == 2**TRIM_BITS - 1))),
        })
        for name, value in figures.items():
            report(name, value)

        # Write the frame for the datasheet
        write_csv(folder / "frame.csv", ["column", "group", "offset_untrimmed_mv", "code", "offset_mv",
                                         *(f"error_{level:+.2f}fs_mv" for level in LEVELS)],
                  [[column, int(result["group"][column]), 1e3 * result["untrimmed"][column] / GAIN,
                    int(result["code"][column]), 1e3 * result["residual"][column] / GAIN,
                    *(1e3 * result["errors"][level][column] for level in LEVELS)] for column in range(COLUMNS)])

        # Run the long sweeps when asked
        sweeps = os.environ.get("NOVICA_MODEL_SWEEPS")
        if sweeps:
            run_sweeps(Path(sweeps), folder, fields, channel, bias, matching, seed, result, parts, temperature)
    except (ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


def run_sweeps(target, folder, fields, channel, bias, matching, seed, result, parts, temperature):
    target.mkdir(parents=True, exist_ok=True)

    # Write the half-scale frame with temporal noise, and its column profile
    rng = np.random.default_rng(seed + 1000)
    noise = math.sqrt(sum(parts.values()))
    columns = result["errors"][0.5]
    rows = columns[None, :] + noise * rng.standard_normal((MAP_ROWS, COLUMNS))
    write_csv(target / "fpn_map.csv", [f"column_{column}" for column in range(COLUMNS)],
              [[f"{1e3 * value:.5f}" for value in row] for row in rows])
    write_csv(target / "column_profile.csv", ["column", "group", "row_mean_mv", "offset_mv",
                                              *(f"error_{level:+.2f}fs_mv" for level in LEVELS)],
              [[column, int(result["group"][column]), 1e3 * rows[:, column].mean(),
                1e3 * result["residual"][column] / GAIN, *(1e3 * result["errors"][level][column] for level in LEVELS)]
               for column in range(COLUMNS)])

    # Sweep the trim resolution over the same range
    lines = []
    for bits in SWEEP_BITS:
        swept = frame(channel, bias, matching, seed, bits=max(bits, 1), trimmed=bits > 0)
        spread = fpn(swept["errors"])
        step = 0.0 if bits == 0 else binary_steps(channel.steps.sum(), bits)[0] / GAIN
        lines.append([bits, f"{1e3 * step:.4f}", f"{1e3 * spread[0.0]:.5f}",
                      f"{1e3 * max(spread.values()):.5f}"])
    write_csv(target / "fpn_bits.csv", ["bits", "step_at_input_mv", "fpn_dark_mv", "fpn_worst_mv"], lines)

    # Rerun the loop at each temperature
    lines = []
    for degrees in SWEEP_TEMPERATURES:
        if degrees == temperature:
            parts_t = parts
        else:
            header = folder / f"header_{degrees}.spice"
            header.write_text(Path(fields["HEADER"]).read_text() + f".temp {degrees}\n")
            loop = loop_run(folder, {**fields, "HEADER": str(header)}, tag=f"_{degrees}")
            parts_t = temporal_noise(degrees, channel, *loop["noise"], crossover(*loop["amplify"])[0],
                                     crossover(*loop["reset"])[0])
        lines.append([degrees, f"{1e6 * math.sqrt(sum(parts_t.values())):.3f}",
                      *(f"{1e6 * math.sqrt(value):.3f}" for value in parts_t.values())])
    write_csv(target / "noise_temperature.csv", ["temperature_c", "noise_uv", *(f"{part}_uv" for part in parts)],
              lines)


if __name__ == "__main__":
    sys.exit(main())
