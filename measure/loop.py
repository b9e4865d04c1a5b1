# ---------------------------------------------------------------------------
# loop.py   Phase margin and bandwidth from Tian's loop gain
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from measure import MeasureError, data_path, run
from measure import wrdata

BANDWIDTH_DROP_DB = 3.0


def _falling_crossing(y, level):
    """Index k of the first segment where y goes from above level to at or below it."""
    below = y <= level
    for k in range(len(y) - 1):
        if not below[k] and below[k + 1]:
            return k
    return None


def _at(x0, x1, y0, y1, x):
    if x1 == x0:
        return y0
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def _level_point(x0, x1, y0, y1, level):
    if y1 == y0:
        return x0
    return x0 + (x1 - x0) * (level - y0) / (y1 - y0)


def measure(path, loop_name="t", closed_name="acl", integrator=False):
    """Margins, crossover and bandwidth of a loop gain table.

    With integrator set, the loop holds an integrator whose pole may sit
    just either side of zero, so its phase at the lowest frequency can read
    0 or -180 deg. The phase at the crossover is then taken on its principal
    branch, which must lag by less than 180 deg, and unwrapped upwards from
    there for the gain margin.
    """
    data = wrdata.read(path)
    frequency = wrdata.scale(data, "frequency", path, minimum_points=3)
    loop = wrdata.vector(data, loop_name, path, complex_expected=True)
    closed = wrdata.vector(data, closed_name, path, complex_expected=True)
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency must be above zero")
    if np.any(loop == 0) or np.any(closed == 0):
        raise MeasureError(f"{path}: a gain of exactly zero cannot be put in dB")

    log_f = np.log10(frequency)
    loop_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # sign check, which an integrator's pole near zero can turn either way
    if not integrator and loop.real[0] <= 0:
        raise MeasureError(
            f"{path}: {loop_name} has a phase of {phase[0]:.1f} deg at "
            f"{frequency[0]:g} Hz, a negative-feedback return ratio must start "
            "near 0 deg")

    # gain crossover
    if loop_db[0] <= 0:
        raise MeasureError(
            f"{path}: |{loop_name}| is not above 1 at {frequency[0]:g} Hz")
    k = _falling_crossing(loop_db, 0.0)
    if k is None:
        raise MeasureError(f"{path}: |{loop_name}| never falls through 1")
    log_fc = _level_point(log_f[k], log_f[k + 1], loop_db[k], loop_db[k + 1], 0.0)
    if integrator:
        # principal branch at the crossover: a lag between 0 and -180 deg
        phase = phase - 360.0 * np.round((phase[k] + 90.0) / 360.0)
        if not -180.0 < phase[k] < 0.0:
            raise MeasureError(
                f"{path}: {loop_name} has a phase of {phase[k]:.1f} deg just below "
                "its crossover, an integrating loop must lag there by 0 to 180 deg")
    phase_c = _at(log_f[k], log_f[k + 1], phase[k], phase[k + 1], log_fc)
    if phase_c > 0:
        raise MeasureError(
            f"{path}: {loop_name} leads by {phase_c:.1f} deg at the crossover, "
            "a loop gain must lag there (conjugated data?)")

    # phase crossover above it
    notes = []
    above_log_f = np.concatenate(([log_fc], log_f[k + 1:]))
    above_phase = np.concatenate(([phase_c], phase[k + 1:]))
    above_db = np.concatenate(([0.0], loop_db[k + 1:]))
    if phase_c <= -180:
        # Past -180 already at the crossover (an unstable loop), so the
        # margin is taken there and reads 0 dB.
        gain_margin = 0.0
    else:
        j = _falling_crossing(above_phase, -180.0)
        if j is None:
            gain_margin = -above_db[-1]
            notes.append(
                f"the phase of {loop_name} stays above -180 deg up to "
                f"{frequency[-1]:g} Hz, so gm_db is a lower bound taken at the "
                "highest frequency")
        else:
            log_f180 = _level_point(above_log_f[j], above_log_f[j + 1],
                                    above_phase[j], above_phase[j + 1], -180.0)
            gain_margin = -_at(above_log_f[j], above_log_f[j + 1],
                               above_db[j], above_db[j + 1], log_f180)

    # closed-loop bandwidth
    closed_db = 20 * np.log10(np.abs(closed))
    level = closed_db[0] - BANDWIDTH_DROP_DB
    b = _falling_crossing(closed_db, level)
    if b is None:
        raise MeasureError(f"{path}: |{closed_name}| never falls 3 dB")
    log_fb = _level_point(log_f[b], log_f[b + 1], closed_db[b], closed_db[b + 1], level)

    figures = {
        "pm_deg": 180.0 + phase_c,
        "gm_db": gain_margin,
        "ugf_hz": 10 ** log_fc,
        "bw_khz": 10 ** log_fb / 1e3,
    }
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.loop",
        description="Phase margin, gain margin, crossover and closed-loop "
                    "bandwidth from an ac wrdata table.")
    parser.add_argument("file", help="wrdata table (relative names are taken in $SIGNOFF_DIR)")
    parser.add_argument("--t", dest="loop", default="t",
                        help="complex return ratio from Tian's method (default t)")
    parser.add_argument("--acl", dest="closed", default="acl",
                        help="complex closed-loop gain (default acl)")
    parser.add_argument("--integrator", action="store_true",
                        help="the loop holds an integrator whose pole may lie either side of zero: "
                             "read the phase at the crossover on its principal branch")
    args = parser.parse_args(argv)
    return run(parser.prog,
               lambda: measure(data_path(args.file), args.loop, args.closed, args.integrator))


if __name__ == "__main__":
    sys.exit(main())
