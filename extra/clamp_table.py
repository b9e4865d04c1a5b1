# ---------------------------------------------------------------------------
# clamp_table.py   Table of the clamp bench's runs over a corner grid
# ---------------------------------------------------------------------------
# Reads the run.log of every corner under RUNS/spec/clamp/ and
# RUNS/spec/clamp_onset/ and prints the output at DAC 0.8 V, the onset,
# the peak and the held level at 1.33 V. A run whose figures are missing or
# unreadable fails the script, and so does a corner without both runs; a
# case outside the window of 4.1 V to 4.4 V or with its onset below 4.08 V
# is marked and counted.

import math
import re
import sys
from pathlib import Path

FIGURES = {"clamp": ("low_v", "clamp_v", "held_v"), "clamp_onset": ("onset_v",)}
WINDOW = (4.1, 4.4)
ONSET_MIN = 4.08
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def read(log, figures):
    found = dict(VALUE.findall(log.read_text()))
    if found.get("state_ok") != "1":
        raise ValueError(f"{log}: the run is not in its running state")
    values = {}
    for name in figures:
        if name not in found:
            raise ValueError(f"{log}: no line {name} = ...")
        values[name] = float(found[name])
        if not math.isfinite(values[name]):
            raise ValueError(f"{log}: {name} is {found[name]}")
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: clamp_table.py RUNS", file=sys.stderr)
        return 2
    runs = {}
    for bench in FIGURES:
        runs[bench] = {log.parent.name: log for log in Path(argv[1], "spec", bench).glob("*/run.log")}
    corners = sorted(set(runs["clamp"]) | set(runs["clamp_onset"]))
    if not corners:
        print(f"clamp_table: no runs under {argv[1]}/spec", file=sys.stderr)
        return 1
    rows, misses = [], 0
    try:
        for corner in corners:
            values = {}
            for bench, figures in FIGURES.items():
                if corner not in runs[bench]:
                    raise ValueError(f"{corner}: no {bench} run")
                values.update(read(runs[bench][corner], figures))
            miss = (values["held_v"] < WINDOW[0] or values["clamp_v"] > WINDOW[1]
                    or values["onset_v"] < ONSET_MIN)
            misses += miss
            rows.append((corner, values, miss))
    except ValueError as error:
        print(f"clamp_table: {error}", file=sys.stderr)
        return 1

    print("| corner | out at DAC 0.8 V (V) | onset (V) | peak at 1.33 V (V) | held at 1.33 V (V) | met |")
    print("|---|---|---|---|---|---|")
    for corner, values, miss in rows:
        print(f"| {corner} | {values['low_v']:.4f} | {values['onset_v']:.4f} | {values['clamp_v']:.4f} | "
              f"{values['held_v']:.4f} | {'no' if miss else 'yes'} |")
    held = [values["held_v"] for _, values, _ in rows]
    peak = [values["clamp_v"] for _, values, _ in rows]
    low = [values["low_v"] for _, values, _ in rows]
    onset = [values["onset_v"] for _, values, _ in rows]
    print(f"\n{len(rows)} corners: held {min(held):.4f} V to {max(held):.4f} V, peak up to {max(peak):.4f} V, "
          f"onset from {min(onset):.4f} V, output at DAC 0.8 V from {min(low):.4f} V; "
          f"{misses} outside {WINDOW[0]} V to {WINDOW[1]} V or with the onset below {ONSET_MIN} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
