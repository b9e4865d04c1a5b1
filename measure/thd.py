# ---------------------------------------------------------------------------
# thd.py   Total harmonic distortion from a transient
# ---------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, data_path, finite_option, run
from measure import wrdata

HARMONICS             = range(2, 11)
MIN_RESAMPLE          = 256
MAX_RESAMPLE          = 65536
MIN_FUNDAMENTAL_SHARE = 0.5

# Linear interpolation between time points adds harmonics of its own. On a
# random grid with no step longer than a hundredth of a period they stayed
# below -90 dB for a clean sine, so a coarser run is refused.
STEPS_PER_PERIOD = 100

# Periods present may fall short of the count by rounding in the printed
# time values alone.
PERIOD_TOLERANCE = 1e-9


def harmonic_ratio(time, values, frequency, periods):
    """THD as an amplitude ratio over exactly the last `periods` periods."""
    period = 1.0 / frequency
    present = (time[-1] - time[0]) / period
    if present < periods * (1 - PERIOD_TOLERANCE):
        raise MeasureError(
            f"{present:.3f} periods of {frequency:g} Hz in the data, "
            f"{periods} needed")
    start = max(time[-1] - periods * period, time[0])

    # time step check
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    longest = float(np.max(np.diff(time[first:])))
    if longest > period / STEPS_PER_PERIOD:
        raise MeasureError(
            f"time step of {longest:g} s in the window, at most "
            f"{period / STEPS_PER_PERIOD:g} s needed (lower the maximum step)")
    points_per_period = (len(time) - first) / periods

    # uniform resampling
    per_period = MIN_RESAMPLE
    while per_period < 2 * points_per_period and per_period < MAX_RESAMPLE:
        per_period *= 2
    count = periods * per_period
    grid = start + (time[-1] - start) * np.arange(count) / count
    resampled = np.interp(grid, time, values)

    spectrum = np.abs(np.fft.rfft(resampled))
    fundamental = spectrum[periods]
    ac_power = float(np.sum(spectrum[1:] ** 2))
    if ac_power == 0:
        raise MeasureError("no signal in the window")

    # A sine carries nearly all its power at the fundamental, so a smaller
    # share means a wrong --freq or a signal that is not a sine.
    share = fundamental ** 2 / ac_power
    if share < MIN_FUNDAMENTAL_SHARE:
        raise MeasureError(
            f"{frequency:g} Hz carries {100 * share:.3g} % of the signal "
            "power, not a fundamental (is --freq right?)")
    harmonics = spectrum[[h * periods for h in HARMONICS]]
    return math.sqrt(float(np.sum(harmonics ** 2))) / fundamental


def measure(path, frequency, periods, name="out"):
    finite_option(frequency, "--freq")
    if periods < 1:
        raise MeasureError(f"--periods must be at least 1, not {periods}")

    data = wrdata.read(path)
    time = wrdata.scale(data, "time", path)
    values = wrdata.vector(data, name, path)

    ratio = harmonic_ratio(time, values, frequency, periods)
    if ratio == 0:
        raise MeasureError(f"{path}: no harmonic content at all")
    return {"thd_db": 20 * math.log10(ratio)}, []


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.thd",
        description="THD (harmonics 2 to 10) over the last whole periods of a "
                    "transient wrdata table.")
    parser.add_argument("file", help="wrdata table (relative names are taken in $SIGNOFF_DIR)")
    parser.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True,
                        help="whole periods at the end of the data to analyse")
    parser.add_argument("--vector", default="out", help="output voltage (default out, or v(out))")
    args = parser.parse_args(argv)
    return run(parser.prog,
               lambda: measure(data_path(args.file), args.freq, args.periods, args.vector))


if __name__ == "__main__":
    sys.exit(main())
