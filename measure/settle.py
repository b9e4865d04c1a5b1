# ---------------------------------------------------------------------------
# settle.py   Settling time of each step edge
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from measure import MeasureError, data_path, finite_option, run
from measure import wrdata


def _window(time, values, start, stop):
    """Samples strictly inside (start, stop) with interpolated end points."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return t, y


def _time_mean(t, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def settling_time(time, values, edge, stop, band, final):
    """Settling time after one edge, and whether the segment settled."""
    length = stop - edge
    if final >= length:
        raise MeasureError(
            f"segment from {edge:g} s is {length:g} s long, shorter than the "
            f"final window of {final:g} s")

    # final value
    tail_t, tail_y = _window(time, values, stop - final, stop)
    final_value = _time_mean(tail_t, tail_y)

    # An output that leaves the band within its own final window has not
    # settled, so the whole segment is reported rather than a crossing.
    if np.max(np.abs(tail_y - final_value)) > band:
        return length, False

    # last excursion outside the band
    t, y = _window(time, values, edge, stop)
    error = y - final_value
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return 0.0, True
    k = outside[-1]
    level = np.copysign(band, error[k])
    crossing = t[k] + (t[k + 1] - t[k]) * (error[k] - level) / (error[k] - error[k + 1])
    return crossing - edge, True


def measure(path, edges, band=4e-3, final=2e-6, name="out"):
    finite_option(band, "--band")
    finite_option(final, "--final")
    if not edges:
        raise MeasureError("--edges names no edge")
    for edge in edges:
        finite_option(edge, "--edges", positive=False)
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise MeasureError("--edges must increase")

    data = wrdata.read(path)
    time = wrdata.scale(data, "time", path)
    values = wrdata.vector(data, name, path)
    if edges[0] < time[0] or edges[-1] >= time[-1]:
        raise MeasureError(
            f"{path}: data run from {time[0]:g} to {time[-1]:g} s and do not "
            "hold every edge")

    figures = {}
    notes = []
    stops = list(edges[1:]) + [time[-1]]
    for number, (edge, stop) in enumerate(zip(edges, stops), start=1):
        seconds, settled = settling_time(time, values, edge, stop, band, final)
        if not settled:
            notes.append(
                f"edge {number} at {edge:g} s does not settle within "
                f"{band:g} V, its segment length is reported")
        figures[f"settle_edge{number}_us"] = seconds * 1e6
    worst = max(figures.values())
    return {"settle_us": worst, **figures}, notes


def _edge_list(text):
    try:
        return [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"cannot read edge times {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.settle",
        description="Settling time into a band after each input edge of a "
                    "transient wrdata table.")
    parser.add_argument("file", help="wrdata table (relative names are taken in $SIGNOFF_DIR)")
    parser.add_argument("--edges", type=_edge_list, required=True,
                        help="start time of each input edge in s, comma separated")
    parser.add_argument("--band", type=float, default=4e-3,
                        help="settling band in V (default 4e-3)")
    parser.add_argument("--final", type=float, default=2e-6,
                        help="window at the end of each segment for the final value, "
                             "in s (default 2e-6)")
    parser.add_argument("--vector", default="out", help="output voltage (default out, or v(out))")
    args = parser.parse_args(argv)
    return run(parser.prog,
               lambda: measure(data_path(args.file), args.edges, args.band,
                               args.final, args.vector))


if __name__ == "__main__":
    sys.exit(main())
