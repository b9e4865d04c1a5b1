# ---------------------------------------------------------------------------
# clamp_table.py   Table of the clamp bench's runs over a corner grid
# ---------------------------------------------------------------------------
# Reads the run.log of every corner under RUNS/spec/clamp/ and prints the
# output at DAC 0.8 V, the peak and the held level at 1.33 V. A run whose
# figures are missing or unreadable fails the script; a case outside the
# window of 4.1 V to 4.4 V is marked and counted.

import math
import re
import sys
from pathlib import Path

FIGURES = ("low_v", "clamp_v", "held_v")
WINDOW = (4.1, 4.4)
VALUE = re.compile(r"^(low_v|clamp_v|held_v|state_ok) = (\S+)\s*$", re.M)


def read(log):
    found = dict(VALUE.findall(log.read_text()))
    if found.get("state_ok") != "1":
        raise ValueError(f"{log}: the run is not in its running state")
    values = {}
    for name in FIGURES:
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
    logs = sorted(Path(argv[1], "spec", "clamp").glob("*/run.log"))
    if not logs:
        print(f"clamp_table: no runs under {argv[1]}/spec/clamp", file=sys.stderr)
        return 1
    rows, misses = [], 0
    try:
        for log in logs:
            values = read(log)
            miss = values["held_v"] < WINDOW[0] or values["clamp_v"] > WINDOW[1]
            misses += miss
            rows.append((log.parent.name, values, miss))
    except ValueError as error:
        print(f"clamp_table: {error}", file=sys.stderr)
        return 1

    print(f"| corner | out at DAC 0.8 V (V) | peak at 1.33 V (V) | held at 1.33 V (V) | in window |")
    print("|---|---|---|---|---|")
    for corner, values, miss in rows:
        print(f"| {corner} | {values['low_v']:.4f} | {values['clamp_v']:.4f} | {values['held_v']:.4f} | "
              f"{'no' if miss else 'yes'} |")
    held = [values["held_v"] for _, values, _ in rows]
    peak = [values["clamp_v"] for _, values, _ in rows]
    low = [values["low_v"] for _, values, _ in rows]
    print(f"\n{len(rows)} runs: held {min(held):.4f} V to {max(held):.4f} V, peak up to {max(peak):.4f} V, "
          f"output at DAC 0.8 V from {min(low):.4f} V; {misses} outside {WINDOW[0]} V to {WINDOW[1]} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
