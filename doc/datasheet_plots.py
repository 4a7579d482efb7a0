#!/usr/bin/env python3
# NOVICA datasheet plots

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measures import FigureError, need, read_measures  # noqa: E402
from noise_post import SpectrumError, read_density  # noqa: E402

GAIN = 4.0
FULL_SCALE = 2.0
SETTLE_LIMIT_PCT = 0.1
SETTLE_WINDOW_US = (26.4, 33.6)
STEP_US = 26.6
SAMPLE_US = 3.0
NOISE_DT = 3.1e-6
DENSITY_FROM_HZ = 1e3


class PlotInputError(Exception):
    pass


def read_print_table(text):
    """Columns of an ngspice .print table in a log by their header names, pages and column blocks joined."""
    names = None
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "Index":
            names = [word.lower() for word in words[1:]]
            continue
        if names is None or not words[0].isdigit():
            continue
        if len(words) != len(names) + 1:
            raise PlotInputError(f"line {number}: {len(words) - 1} values under {len(names)} columns")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise PlotInputError(f"line {number}: not numeric: {line.strip()[:60]}") from None
        row = rows.setdefault(int(words[0]), {})
        for name, value in zip(names, values):
            if name in row and row[name] != value:
                raise PlotInputError(f"line {number}: point {words[0]} has two values of {name}")
            row[name] = value
    if len(rows) < 2:
        raise PlotInputError("the log holds no .print table")

    # Join the blocks, which must cover the same points
    columns = sorted({name for row in rows.values() for name in row})
    indices = sorted(rows)
    for index in indices:
        if len(rows[index]) != len(columns):
            raise PlotInputError(f"point {index} lacks a column of the table")
    data = np.array([[rows[index][name] for name in columns] for index in indices])
    if not np.isfinite(data).all():
        raise PlotInputError("the table holds a value that is not finite")
    order = np.argsort(data[:, columns.index("time")], kind="stable") if "time" in columns else slice(None)
    return {name: data[order, column] for column, name in enumerate(columns)}


def settling_error(time, vout, step_time, final_time):
    """Error against the value at final_time, in % of the step from the value just before step_time."""
    before = float(np.interp(step_time, time, vout))
    final = float(np.interp(final_time, time, vout))
    if abs(final - before) < 1e-6:
        raise PlotInputError("the output does not step")
    return 100.0 * np.abs(vout - final) / abs(final - before)


def cumulative_noise(frequency, density, low):
    """rms noise from low up to each frequency, trapezoid of the power density on the log grid."""
    inside = frequency >= low
    if inside.sum() < 2:
        raise PlotInputError(f"the spectrum has fewer than two points above {low:g} Hz")
    points = frequency[inside]
    power = density[inside] ** 2
    steps = 0.5 * (power[1:] * points[1:] + power[:-1] * points[:-1]) * np.diff(np.log(points))
    return points, np.sqrt(np.concatenate(([0.0], np.cumsum(steps))))


def read_offsets(folder):
    """Offsets of the chain runs in a run folder, trimmed and with the search bypassed, by corner."""
    trimmed, bypassed = {}, {}
    runs = sorted(path for path in Path(folder).glob("*sample_*") if path.is_dir())
    if not runs:
        raise PlotInputError(f"{folder} holds no mismatch runs of the chain bench")
    for run in runs:
        log = run / "post.log"
        if not log.is_file():
            raise PlotInputError(f"{log} is missing")
        try:
            offset = need(read_measures(log.read_text(errors="replace")), "offset_mv")
        except FigureError as error:
            raise PlotInputError(f"{log}: {error}") from None
        corner = run.name.split("_trim_bypass_")[0].split("_sample_")[0]
        target = bypassed if "_trim_bypass_1_" in run.name else trimmed
        target.setdefault(corner, []).append(offset)
    if not trimmed or not bypassed:
        raise PlotInputError(f"{folder} needs runs both trimmed and with the search bypassed")
    return trimmed, bypassed


FRAME_COLUMNS = ("column", "group", "error_+0.00fs_mv", "error_+1.00fs_mv")


def read_frame(path):
    """Columns of the model's frame CSV in column order, by their header names."""
    path = Path(path)
    if not path.is_file():
        raise PlotInputError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise PlotInputError(f"{path} holds no columns")
    header = [word.strip().lower() for word in lines[0].split(",")]
    for name in FRAME_COLUMNS:
        if name not in header:
            raise PlotInputError(f"{path} has no column named {name}")
    values = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        if len(words) != len(header):
            raise PlotInputError(f"{path}:{number} has {len(words)} fields under {len(header)} names")
        try:
            values.append([float(word) for word in words])
        except ValueError:
            raise PlotInputError(f"{path}:{number} is not numeric") from None
    data = np.array(values)
    if not np.isfinite(data).all():
        raise PlotInputError(f"{path} holds a value that is not finite")
    order = np.argsort(data[:, header.index("column")], kind="stable")
    return {name: data[order, index] for index, name in enumerate(header)}


def figure(width=6.0, height=3.4):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8})
    return plt.subplots(1, 2, figsize=(width, height), dpi=110)


def finish(fig, label, path):
    fig.text(0.01, 0.01, label, fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path)
    print(f"datasheet_plots: wrote {path}")


def plot_settling(run_log, label, path):
    table = read_print_table(Path(run_log).read_text(errors="replace"))
    for name in ("time", "v(outp)", "v(outn)", "v(vinp)", "v(vinn)"):
        if name not in table:
            raise PlotInputError(f"{run_log}: the table has no column {name}")
    time_us = table["time"] * 1e6
    vout = table["v(outp)"] - table["v(outn)"]
    vin = table["v(vinp)"] - table["v(vinn)"]
    error = settling_error(time_us, vout, STEP_US - 0.05, SETTLE_WINDOW_US[1] - 0.05)

    fig, (left, right) = figure()
    window = (time_us >= SETTLE_WINDOW_US[0]) & (time_us <= SETTLE_WINDOW_US[1])
    left.plot(time_us[window], vout[window], label="outp - outn")
    left.plot(time_us[window], -GAIN * (vin[window] - vin[window][0]), "--", label="-4 (vin - vin before)")
    left.set_xlabel("time (us)")
    left.set_ylabel("differential voltage (V)")
    left.legend(loc="lower right")
    after = (time_us > STEP_US) & (time_us <= STEP_US + 5.0)
    right.semilogy(time_us[after] - STEP_US, np.maximum(error[after], 1e-5))
    right.axhline(SETTLE_LIMIT_PCT, color="C3", linewidth=0.8, label="0.1 % limit")
    right.axvline(SAMPLE_US, color="0.5", linewidth=0.8, label="ADC sample, 3 us")
    right.set_xlabel("time after the step (us)")
    right.set_ylabel("error against the final value (%)")
    right.legend(loc="upper right")
    finish(fig, label, path)


def plot_offsets(chain_folder, label, path):
    trimmed, bypassed = read_offsets(chain_folder)
    fig, (left, right) = figure()
    for index, (corner, values) in enumerate(sorted(bypassed.items())):
        left.plot(np.full(len(values), index), values, "o", markersize=3, label=corner)
    left.set_xticks(range(len(bypassed)), sorted(bypassed))
    left.set_ylabel("input offset before trim (mV)")
    for index, (corner, values) in enumerate(sorted(trimmed.items())):
        right.plot(np.full(len(values), index), values, "o", markersize=3)
    right.set_xticks(range(len(trimmed)), sorted(trimmed))
    right.axhline(1.0, color="C3", linewidth=0.8)
    right.axhline(-1.0, color="C3", linewidth=0.8)
    right.set_ylim(-1.2, 1.2)
    right.set_ylabel("input offset after trim (mV), limit +-1")
    finish(fig, label, path)


def plot_noise(noise_folder, label, path):
    folder = Path(noise_folder)
    try:
        frequency, amp = read_density(folder / "noise_amp.txt")
        frequency_reset, reset = read_density(folder / "noise_reset.txt")
    except SpectrumError as error:
        raise PlotInputError(str(error)) from None
    f0 = 1.0 / (2.0 * math.pi * NOISE_DT)
    fig, (left, right) = figure()
    shown = frequency >= DENSITY_FROM_HZ
    shown_reset = frequency_reset >= DENSITY_FROM_HZ
    left.loglog(frequency[shown], amp[shown] / GAIN * 1e9, label="amplify, output / 4")
    left.loglog(frequency_reset[shown_reset], reset[shown_reset] * 1e9, label="reset, across the two Cs")
    left.axvline(f0, color="0.5", linewidth=0.8, label="f0")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("input-referred density (nV/rtHz)")
    left.legend(loc="lower left")
    points, rms = cumulative_noise(frequency, amp / GAIN, f0)
    points_reset, rms_reset = cumulative_noise(frequency_reset, reset, f0)
    right.semilogx(points, rms * 1e6, label="amplify, output / 4")
    right.semilogx(points_reset, rms_reset * 1e6, label="reset, across the two Cs")
    total = np.sqrt(np.interp(points, points_reset, rms_reset) ** 2 + rms**2)
    right.semilogx(points, total * 1e6, "--", label="both")
    right.set_xlabel("upper frequency (Hz)")
    right.set_ylabel("rms noise from f0 (uV)")
    right.legend(loc="upper left")
    finish(fig, label, path)


def plot_frame(frame_csv, label, path):
    frame = read_frame(frame_csv)
    groups = np.unique(frame["group"])
    fig, (left, right) = figure()
    for name, title, colour in (("error_+0.00fs_mv", "dark", "C0"), ("error_+1.00fs_mv", "full scale", "C1")):
        values = frame[name]
        means = np.array([values[frame["group"] == group].mean() for group in groups])
        rms = float(np.std(values))
        left.plot(frame["column"], values, ".", markersize=2, color=colour, label=f"{title}, {rms:.3f} mV rms")
        left.step(groups * 8 + 4, means, where="mid", color=colour, linewidth=0.6)
        right.hist(values - values.mean(), bins=40, histtype="step", color=colour, label=title)
    left.set_xlabel("column (lines: group means)")
    left.set_ylabel("input-referred error at 3 us (mV)")
    left.legend(loc="upper right")
    right.set_xlabel("error about the frame mean (mV)")
    right.set_ylabel("columns")
    right.legend(loc="upper right")
    finish(fig, label, path)


def run_path(source):
    """The part of a run folder's path from its spec folder on, which names the bench and corner."""
    parts = Path(source).parts
    return "/".join(parts[parts.index("spec"):]) if "spec" in parts else str(source)


def main():
    parser = argparse.ArgumentParser(description="plots of the datasheet from the runs' own outputs")
    parser.add_argument("--settle-log", help="run.log of a settle run")
    parser.add_argument("--chain", help="run folder of the chain bench with mismatch samples")
    parser.add_argument("--noise", help="run folder of a noise run")
    parser.add_argument("--frame", help="frame CSV of a model run")
    parser.add_argument("--label", required=True, help="the run that made the inputs")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()

    # Plot every input given, and fail on the first that can't be read
    out = Path(arguments.out)
    jobs = [
        (arguments.settle_log, plot_settling, "datasheet_settling.png", "settle"),
        (arguments.chain, plot_offsets, "datasheet_offset.png", "chain"),
        (arguments.noise, plot_noise, "datasheet_noise.png", "noise"),
        (arguments.frame, plot_frame, "datasheet_fpn.png", "model"),
    ]
    if not any(source for source, *_ in jobs):
        parser.error("no input given")
    for source, plot, name, bench in jobs:
        if not source:
            continue
        print(f"datasheet_plots: {bench} from {source}")
        try:
            plot(source, f"{arguments.label}; {bench}: {run_path(source)}", out / name)
        except (PlotInputError, OSError) as error:
            print(f"datasheet_plots: {bench}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
