# ---------------------------------------------------------------------------
# noise_fit.py  White and flicker fit of an ngspice noise spectrum
# ---------------------------------------------------------------------------

import argparse
import collections
import math
import sys

import numpy as np
from scipy import optimize

MINIMUM_POINTS = 4

NoiseFit = collections.namedtuple("NoiseFit", "white flicker_1hz corner_hz rms_error_db points")


class NoiseFitError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency (Hz) and density (units/rtHz) from a two-column wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseFitError(f"{path}: {error.strerror or error}") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise NoiseFitError(f"{path}:{number}: {len(fields)} columns, not frequency and density")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseFitError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise NoiseFitError(f"{path}: no data")
    frequency, density = np.array(rows).T
    return check(frequency, density, path)


def check(frequency, density, where="spectrum"):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise NoiseFitError(f"{where}: frequency and density differ in shape")
    if len(frequency) < MINIMUM_POINTS:
        raise NoiseFitError(f"{where}: {len(frequency)} points, at least {MINIMUM_POINTS} needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseFitError(f"{where}: a value is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseFitError(f"{where}: frequencies must be positive and rising")
    if np.any(density <= 0):
        raise NoiseFitError(f"{where}: densities must be positive")
    return frequency, density


# ---------------------------------------------------------------------------
# Fit of S(f) = white + flicker_1hz / f
# ---------------------------------------------------------------------------

def fit(frequency, density, low=0.0, high=math.inf):
    """Least squares on the logarithm of the power density, from low to high (Hz)."""
    frequency, density = check(frequency, density)
    chosen = (frequency >= low) & (frequency <= high)
    frequency, density = check(frequency[chosen], density[chosen], f"spectrum from {low:g} to {high:g} Hz")
    power = density ** 2
    log_power = np.log(power)

    # Start from the highest point for the white part and the lowest for the
    # flicker part, and fit the logarithms of both so that they stay positive.
    white_start = power[-1]
    flicker_start = max(power[0] - white_start, power[0] * 1e-3) * frequency[0]
    start = np.log([white_start, flicker_start])

    def residual(logs):
        white, flicker = np.exp(logs)
        return np.log(white + flicker / frequency) - log_power

    result = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise NoiseFitError(f"the fit did not converge: {result.message}")
    white, flicker = (float(value) for value in np.exp(result.x))
    rms_error_db = 10 / math.log(10) * math.sqrt(np.mean(result.fun ** 2))
    return NoiseFit(white, flicker, flicker / white, rms_error_db, len(frequency))


def fit_file(path, low=0.0, high=math.inf):
    return fit(*read_spectrum(path), low, high)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.noise_fit")
    parser.add_argument("spectrum", help="wrdata file of frequency and density")
    parser.add_argument("--low", type=float, default=0.0, help="lowest frequency fitted (Hz)")
    parser.add_argument("--high", type=float, default=math.inf, help="highest frequency fitted (Hz)")
    arguments = parser.parse_args(argv)
    try:
        result = fit_file(arguments.spectrum, arguments.low, arguments.high)
    except NoiseFitError as error:
        sys.exit(f"noise_fit: {error}")
    print(f"white = {result.white:.6g}")
    print(f"flicker_1hz = {result.flicker_1hz:.6g}")
    print(f"corner_hz = {result.corner_hz:.6g}")
    print(f"fit_rms_db = {result.rms_error_db:.4g}")


if __name__ == "__main__":
    main()
