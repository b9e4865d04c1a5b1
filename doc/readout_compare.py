# ---------------------------------------------------------------------------
# readout_compare.py   Sampled readout against the whole-top readout
# ---------------------------------------------------------------------------
# Reads the run logs of `make readout-compare` and prints, for each corner,
# the copy error without mismatch from both benches and the mean and sigma
# of their mismatch samples, with the standard error of the difference of
# the means. Run from the project's root.

import math
import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^iref_error_pct = (\S+)$", re.M)


def figure(log):
    found = FIGURE.findall(log.read_text())
    if not found:
        sys.exit(f"no iref_error_pct in {log}")
    return float(found[-1])


def samples(folder, corner):
    logs = sorted(folder.glob(f"{corner}_sample_*/run.log"))
    if len(logs) < 2:
        sys.exit(f"fewer than two samples at {corner} in {folder}")
    return [figure(log) for log in logs]


def main(build):
    block, top = build / "block" / "spec" / "readout", build / "top" / "spec" / "readout_top"
    nominal = build / "block_nominal" / "spec" / "readout"
    print("corner   | nominal block | nominal top | n  | block mean | block sigma | top mean | top sigma "
          "| mean difference | its standard error | sigma ratio")
    for corner in CORNERS:
        ours, theirs = samples(block, corner), samples(top, corner)
        mean_b, sigma_b = statistics.mean(ours), statistics.stdev(ours)
        mean_t, sigma_t = statistics.mean(theirs), statistics.stdev(theirs)
        error = math.sqrt(sigma_b ** 2 / len(ours) + sigma_t ** 2 / len(theirs))
        print(f"{corner:8s} | {figure(nominal / corner / 'run.log'):13.4f} | {figure(top / corner / 'run.log'):11.4f} "
              f"| {len(ours):2d} | {mean_b:10.3f} | {sigma_b:11.3f} | {mean_t:8.3f} | {sigma_t:9.3f} "
              f"| {mean_b - mean_t:15.3f} | {error:18.3f} | {sigma_b / sigma_t:11.2f}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/compare"))
