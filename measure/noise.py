# ---------------------------------------------------------------------------
# noise.py   Integrated output noise from a .noise density
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

from measure import MeasureError, data_path, finite_option, run
from measure import wrdata

# A band edge this close to the end of the data counts as covered, because
# wrdata prints 9 digits and a dec sweep can end a few ulps short.
EDGE_TOLERANCE = 1e-6

# The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. ngspice
# prints that device's share as nan but keeps the negative power in its
# total, so the finite shares must add up to the total, or such a switch is
# on the signal path and the total reads low.
SHARE_TOLERANCE = 0.01
TOTAL_NAME = "onoise_total"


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


# ---------------------------------------------------------------------------
# Contributor list
# ---------------------------------------------------------------------------

def read_contributors(path):
    """Read `print all` of a noise2 plot into {name: value}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path, encoding="ascii", errors="replace") as handle:
        for line_number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            name = name.strip()
            if not equals or not name or len(name.split()) != 1:
                raise MeasureError(f"{path}:{line_number}: not a line of the form name = value")
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(
                    f"{path}:{line_number}: cannot read {text.strip()!r} as a number") from None
            if math.isinf(value) or value < 0:
                raise MeasureError(f"{path}:{line_number}: {name} is {text.strip()}")
            if name in values:
                raise MeasureError(f"{path}:{line_number}: {name} appears twice")
            values[name] = value
    if not values:
        raise MeasureError(f"{path}: empty file")
    return values


def device_shares(values):
    """Each device's integrated output noise, without its separate sources.

    ngspice names a device's share onoise_total + separator + device, and
    each source inside it the same name with one more field after a dot or
    an underscore (.id, .1overf, _thermal). A name whose last field can be
    dropped to give another name of the list is therefore a source.
    """
    names = [name for name in values if name.startswith(TOTAL_NAME) and name != TOTAL_NAME]
    known = set(names)

    def is_source(name):
        for separator in "._":
            head, found, _ = name.rpartition(separator)
            if found and head in known:
                return True
        return False

    return {name: values[name] for name in names if not is_source(name)}


def short_name(name):
    device = name[len(TOTAL_NAME) + 1:]
    if device.startswith("m."):
        device = device[2:]
    return device.split(".msky130_fd_pr__")[0]


def check_shares(path):
    """RMS of the finite shares against ngspice's total, and the nan count."""
    values = read_contributors(path)
    if TOTAL_NAME not in values:
        raise MeasureError(f"{path}: no {TOTAL_NAME}")
    total = values[TOTAL_NAME]
    if not math.isfinite(total) or total <= 0:
        raise MeasureError(f"{path}: {TOTAL_NAME} is {total:g}")

    shares = device_shares(values)
    if not shares:
        raise MeasureError(f"{path}: no device shares under {TOTAL_NAME}")
    finite = [value for value in shares.values() if math.isfinite(value)]
    missing = sorted(short_name(name) for name, value in shares.items() if math.isnan(value))
    rss = math.sqrt(sum(value ** 2 for value in finite))

    notes = []
    if missing:
        notes.append("nan shares: " + ", ".join(missing))
    if abs(rss - total) > SHARE_TOLERANCE * total:
        raise MeasureError(
            f"{path}: the finite shares add up to {rss * 1e6:.4g} uVrms against "
            f"ngspice's total of {total * 1e6:.4g} uVrms, "
            f"{(rss / total - 1) * 100:+.2f} % (at most {SHARE_TOLERANCE * 100:g} %); "
            f"nan shares: {', '.join(missing) or 'none'}")
    figures = {"share_uvrms": rss * 1e6, "nan_shares": float(len(missing))}
    return figures, notes


# ---------------------------------------------------------------------------
# Integrated density
# ---------------------------------------------------------------------------

def measure(path, fmin=100.0, fmax=100e3, name="onoise_spectrum", contributors=None):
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
    figures = {"out_uvrms": math.sqrt(power) * 1e6}
    if contributors is None:
        return figures, ["no contributor list given, device shares not checked"]
    shares, notes = check_shares(contributors)
    figures.update(shares)
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.noise",
        description="RMS output noise over a band from a .noise wrdata table.")
    parser.add_argument("file", help="wrdata table (relative names are taken in $SIGNOFF_DIR)")
    parser.add_argument("--fmin", type=float, default=100.0, help="band start in Hz (default 100)")
    parser.add_argument("--fmax", type=float, default=100e3, help="band end in Hz (default 100e3)")
    parser.add_argument("--vector", default="onoise_spectrum",
                        help="density in V/rtHz (default onoise_spectrum)")
    parser.add_argument("--contributors",
                        help="print all of the noise2 plot, checked against its total")
    args = parser.parse_args(argv)
    contributors = data_path(args.contributors) if args.contributors else None
    return run(parser.prog,
               lambda: measure(data_path(args.file), args.fmin, args.fmax, args.vector,
                               contributors))


if __name__ == "__main__":
    sys.exit(main())
