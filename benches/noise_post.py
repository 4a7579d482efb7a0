#!/usr/bin/env python3
# NOVICA noise estimate

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measures import FigureError, need, read_measures  # noqa: E402

GAIN = 4.0
BOLTZMANN = 1.380649e-23
CM_ERROR_LIMIT_MV = 20.0
RHIGH_RATIO_RANGE = (0.8, 1.25)
SPECTRA = {"reset": "noise_reset.txt", "amp": "noise_amp.txt", "low": "noise_in.txt"}


class SpectrumError(Exception):
    pass


def read_density(path):
    # Read frequency and density from the first pair of wrdata columns
    if not path.is_file():
        raise SpectrumError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise SpectrumError(f"{path}:{number} has fewer than two columns")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise SpectrumError(f"{path}:{number} is not numeric: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise SpectrumError(f"{path} holds {len(rows)} data points, and at least two are needed")

    # Check the data
    frequency, density = np.array(rows).T
    if not (np.isfinite(frequency).all() and np.isfinite(density).all()):
        raise SpectrumError(f"{path} holds a value that is not finite")
    if frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise SpectrumError(f"{path} has frequencies that are not positive and strictly increasing")
    if (density < 0).any():
        raise SpectrumError(f"{path} has a negative density")
    return frequency, density


def power_at(frequency, power, point):
    # Interpolate the power density as a power law between neighbouring points
    upper = int(np.searchsorted(frequency, point))
    if frequency[upper] == point:
        return power[upper]
    lower = upper - 1
    share = math.log(point / frequency[lower]) / math.log(frequency[upper] / frequency[lower])
    if power[lower] > 0 and power[upper] > 0:
        return power[lower] * (power[upper] / power[lower]) ** share
    return power[lower] + share * (power[upper] - power[lower])


def band_variance(frequency, density, low, high):
    # Integrate S df as S f dln(f), trapezoid on the log grid
    # This is exact for 1/f noise and about 0.1 % high for white or 1/f^2 noise at 20 points a decade.
    power = density**2
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([power_at(frequency, power, low)], power[inside], [power_at(frequency, power, high)]))
    return float(trapezoid(values * points, np.log(points)))


def estimate(folder, dt):
    f0 = 1.0 / (2.0 * math.pi * dt)
    print(f"noise_post: f0 is {f0:.6g} Hz for a dt of {dt * 1e6:g} us")

    # Read the three spectra
    spectra = {}
    for part, name in SPECTRA.items():
        frequency, density = read_density(folder / name)
        if not frequency[0] <= f0 <= frequency[-1]:
            raise SpectrumError(f"{folder / name} runs from {frequency[0]:g} to {frequency[-1]:g} Hz and misses f0")
        print(f"noise_post: {name} has {len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz")
        spectra[part] = frequency, density

    # Add the three parts as variances at the channel input
    # The voltage across Cs is input-referred as it stands, since Cs/Cf moves it to the output times the gain.
    # The OTA noise below f0 is frozen like its offset, so it reaches the output once and is divided by the
    # gain like the amplify-phase output noise.
    variance = {
        "reset": band_variance(*spectra["reset"], f0, spectra["reset"][0][-1]),
        "amp": band_variance(*spectra["amp"], f0, spectra["amp"][0][-1]) / GAIN**2,
        "low": band_variance(*spectra["low"], spectra["low"][0][0], f0) / GAIN**2,
    }
    return variance


def read_log(folder):
    # Read the bench's printed values
    path = folder / "run.log"
    if not path.is_file():
        raise SpectrumError(f"{path} is missing")
    return read_measures(path.read_text(errors="replace"))


def logged(values, name):
    try:
        return need(values, name)
    except FigureError:
        raise SpectrumError(f"run.log gives no number for {name}") from None


def check_bench(values, temperature):
    # Refuse a dead operating point and a resistor model that makes no thermal noise
    for name, phase in (("out_cm_error_mv", "reset"), ("out_cm_error_amp_mv", "amplify")):
        error = logged(values, name)
        print(f"noise_post: output common-mode error of the {phase} operating point is {error:.3g} mV")
        if abs(error) > CM_ERROR_LIMIT_MV:
            raise SpectrumError(f"the {phase} output common mode is {error:.3g} mV from vcm, over {CM_ERROR_LIMIT_MV:g} mV, so no noise figure is given")
    resistance = logged(values, "rhigh_r_ohm")
    expected = 4 * BOLTZMANN * (temperature + 273.15) * resistance / 2
    ratio = logged(values, "rhigh_vn2") / expected
    print(f"rhigh_noise_ratio = {ratio:.4f}")
    if not RHIGH_RATIO_RANGE[0] <= ratio <= RHIGH_RATIO_RANGE[1]:
        raise SpectrumError(f"rhigh gives {ratio:.3g} of its thermal noise, so the noise figure cannot be trusted")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_log(folder)
        text = os.environ.get("NOISE_DT_US")
        dt = (float(text) if text is not None else logged(values, "dt_us")) * 1e-6
        if not (math.isfinite(dt) and dt > 0):
            raise ValueError
        temperature = float(os.environ["SIGNOFF_TEMP"])
        check_bench(values, temperature)
        variance = estimate(folder, dt)
    except KeyError:
        print("noise_post: SIGNOFF_TEMP is not set", file=sys.stderr)
        return 1
    except ValueError:
        print("noise_post: dt must be a positive number of microseconds", file=sys.stderr)
        return 1
    except SpectrumError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    # Report rms values in uV
    print(f"noise_uv = {math.sqrt(sum(variance.values())) * 1e6:.4f}")
    for part, value in variance.items():
        print(f"noise_{part}_uv = {math.sqrt(value) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
