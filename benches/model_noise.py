# ---------------------------------------------------------------------------
# model_noise.py   Model noise record against the transistors' .noise
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, format_lines, wrdata  # noqa: E402
from measure.noise import band_power  # noqa: E402

BAND = (100.0, 100e3)
POINTS = (100.0, 1e3, 10e3, 100e3)
SEGMENT = 10e-3                # s, 100 Hz resolution
RMS_TOLERANCE = 0.2            # of the transistors' figure
POINT_TOLERANCE_DB = 3.0


def psd(time, values, segment=SEGMENT):
    """One-sided density in V/sqrt(Hz) by Welch's method: Hann windows, half overlap."""
    steps = np.diff(time)
    if np.ptp(steps) > 1e-6 * steps.mean():
        raise MeasureError("the record is not evenly sampled")
    rate = 1 / steps.mean()
    length = int(round(segment * rate))
    if length < 16 or len(values) < 2 * length:
        raise MeasureError(f"the record of {len(values)} samples holds fewer than two segments of {length}")

    window = np.hanning(length)
    scale = 2 / (rate * np.sum(window ** 2))
    starts = range(0, len(values) - length + 1, length // 2)
    power = np.zeros(length // 2 + 1)
    for start in starts:
        piece = values[start:start + length]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    power *= scale / len(starts)
    frequency = np.fft.rfftfreq(length, 1 / rate)
    return frequency[1:], np.sqrt(power[1:])


def band_rms(frequency, density, band=BAND):
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {band[0]:g} to {band[1]:g} Hz")
    return math.sqrt(band_power(frequency, density ** 2, *band))


def level_near(frequency, density, at, width=0.1):
    """rms density of the points within a relative width of a frequency."""
    near = np.abs(frequency / at - 1) <= width
    if not np.any(near):
        raise MeasureError(f"no point near {at:g} Hz")
    return math.sqrt(float(np.mean(density[near] ** 2)))


def compare(record_path, noise_path):
    record = wrdata.read(record_path)
    time = wrdata.scale(record, "time", record_path)
    frequency, density = psd(time, wrdata.vector(record, "out", record_path))

    spice = wrdata.read(noise_path)
    spice_frequency = wrdata.scale(spice, "frequency", noise_path)
    spice_density = wrdata.vector(spice, "density", noise_path)

    figures = {
        "model_uvrms":      band_rms(frequency, density) * 1e6,
        "transistor_uvrms": band_rms(spice_frequency, spice_density) * 1e6,
    }
    figures["rms_error_pct"] = 100 * (figures["model_uvrms"] / figures["transistor_uvrms"] - 1)
    worst = 0.0
    for at in POINTS:
        model = level_near(frequency, density, at)
        transistor = float(np.exp(np.interp(math.log(at), np.log(spice_frequency), np.log(spice_density))))
        error_db = 20 * math.log10(model / transistor)
        figures[f"model_nv_{at:.0f}hz"] = model * 1e9
        figures[f"transistor_nv_{at:.0f}hz"] = transistor * 1e9
        figures[f"error_db_{at:.0f}hz"] = error_db
        worst = max(worst, abs(error_db))

    misses = []
    if abs(figures["rms_error_pct"]) > 100 * RMS_TOLERANCE:
        misses.append(f"the model's rms is {figures['rms_error_pct']:+.1f} % off the transistors'")
    if worst > POINT_TOLERANCE_DB:
        misses.append(f"a density point is {worst:.1f} dB off the transistors'")
    return figures, misses

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 benches/model_noise.py",
        description="Density of a model noise record against a .noise density table.")
    parser.add_argument("record", help="wrdata-style table of time and out from the model")
    parser.add_argument("noise", help="wrdata table of frequency and density from ngspice")
    args = parser.parse_args(argv)

    # The figures are printed before a miss is reported, so a failing record keeps them.
    try:
        figures, misses = compare(args.record, args.noise)
        lines = format_lines(figures)
    except MeasureError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for miss in misses:
        print(f"{parser.prog}: {miss}", file=sys.stderr)
    return 1 if misses else 0

if __name__ == "__main__":
    sys.exit(main())
