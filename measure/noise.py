# ---------------------------------------------------------------------------
# noise.py   Integrated output noise from a .noise density
# ---------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, data_path, finite_option, run
from measure import wrdata

# A band edge this close to the end of the data counts as covered, because
# wrdata prints 9 digits and a dec sweep can end a few ulps short.
EDGE_TOLERANCE = 1e-6


def _segment_power(f1, f2, p1, p2):
    """Integral of a density squared p over [f1, f2], exact for a power law."""
    if p1 <= 0 or p2 <= 0:
        return 0.5 * (p1 + p2) * (f2 - f1)
    span = math.log(f2 / f1)
    exponent = math.log(p2 / p1) / span + 1.0
    if exponent == 0:
        return p1 * f1 * span
    return p1 * f1 * math.expm1(exponent * span) / exponent


def _density_at(f1, f2, p1, p2, f):
    if p1 <= 0 or p2 <= 0:
        return p1 + (p2 - p1) * (f - f1) / (f2 - f1)
    return p1 * (p2 / p1) ** (math.log(f / f1) / math.log(f2 / f1))


def band_power(frequency, power, fmin, fmax):
    """Integral of power (V^2/Hz) from fmin to fmax, log-log between points."""
    total = 0.0
    for k in range(len(frequency) - 1):
        f1, f2 = frequency[k], frequency[k + 1]
        low, high = max(f1, fmin), min(f2, fmax)
        if high <= low:
            continue
        p1, p2 = power[k], power[k + 1]
        p_low = _density_at(f1, f2, p1, p2, low)
        p_high = _density_at(f1, f2, p1, p2, high)
        total += _segment_power(low, high, p_low, p_high)
    return total


def measure(path, fmin=100.0, fmax=100e3, name="onoise_spectrum"):
    finite_option(fmin, "--fmin")
    finite_option(fmax, "--fmax")
    if fmax <= fmin:
        raise MeasureError(f"--fmax ({fmax:g}) must be above --fmin ({fmin:g})")

    data = wrdata.read(path)
    frequency = wrdata.scale(data, "frequency", path)
    density = wrdata.vector(data, name, path)
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency must be above zero")
    if np.any(density < 0):
        raise MeasureError(f"{path}: {name} is negative at some frequency")

    # band coverage
    if frequency[0] > fmin * (1 + EDGE_TOLERANCE) or frequency[-1] < fmax * (1 - EDGE_TOLERANCE):
        raise MeasureError(
            f"{path}: data run from {frequency[0]:g} to {frequency[-1]:g} Hz "
            f"and do not cover {fmin:g} to {fmax:g} Hz")
    low = max(fmin, frequency[0])
    high = min(fmax, frequency[-1])

    power = band_power(frequency, density ** 2, low, high)
    return {"out_uvrms": math.sqrt(power) * 1e6}, []


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.noise",
        description="RMS output noise over a band from a .noise wrdata table.")
    parser.add_argument("file", help="wrdata table (relative names are taken in $SIGNOFF_DIR)")
    parser.add_argument("--fmin", type=float, default=100.0, help="band start in Hz (default 100)")
    parser.add_argument("--fmax", type=float, default=100e3, help="band end in Hz (default 100e3)")
    parser.add_argument("--vector", default="onoise_spectrum",
                        help="density in V/rtHz (default onoise_spectrum)")
    args = parser.parse_args(argv)
    return run(parser.prog,
               lambda: measure(data_path(args.file), args.fmin, args.fmax, args.vector))


if __name__ == "__main__":
    sys.exit(main())
