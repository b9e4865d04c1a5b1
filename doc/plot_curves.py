# ---------------------------------------------------------------------------
# plot_curves.py   Datasheet curves from the sign-off benches' data
# ---------------------------------------------------------------------------
# Generates doc/loop_gain.png, doc/noise_density.png and doc/step.png from
# the tables that the loop, noise and step benches write. Run from the
# project's root after signoff has run them (make plots), with the run's
# spec folder as argument; matplotlib comes from PyPI.

import argparse
import os
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100


def table(spec, bench, corner):
    path = os.path.join(spec, bench, corner, f"{bench}.dat")
    if not os.path.isfile(path):
        sys.exit(f"{path} is missing: run the {bench} bench at {corner} first")
    return wrdata.read(path)


def scale(data):
    return next(iter(data.values()))


def finish(figure, axis, xlabel, ylabel, png):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend()
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


# Loop gain and phase
def plot_loop(spec, png):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for corner in CORNERS:
        data = table(spec, "loop", corner)
        frequency = scale(data)
        loop = data["t"]
        phase = np.degrees(np.unwrap(np.angle(loop)))
        phase -= 360 * np.round(phase[0] / 360)
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=COLOURS[corner], label=corner)
        phase_axis.semilogx(frequency, phase, color=COLOURS[corner])

    gain_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.axhline(-180 + 55, color="grey", linewidth=0.5, linestyle="--")
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend()
    gain_axis.grid(True, which="both", linewidth=0.3)
    phase_axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


# Output noise density
def plot_noise(spec, png):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(spec, "noise", corner)
        frequency = scale(data)
        axis.loglog(frequency, np.abs(data["density"]) * 1e9, color=COLOURS[corner], label=corner)

    finish(figure, axis, "frequency (Hz)", "output noise (nV/rtHz)", png)


# Settling step
def plot_step(spec, png):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(spec, "step", corner)
        time = scale(data)
        axis.plot(time * 1e6, data["out"], color=COLOURS[corner], label=corner)

    axis.set_xlim(18, 50)
    finish(figure, axis, "time (us)", "out (V)", png)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the sign-off benches")
    parser.add_argument("spec", nargs="?", default="build/signoff/hacor/spec",
                        help="spec folder of a signoff run (default: the last signoff run of hacor)")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)

    plot_loop(args.spec, os.path.join(args.out, "loop_gain.png"))
    plot_noise(args.spec, os.path.join(args.out, "noise_density.png"))
    plot_step(args.spec, os.path.join(args.out, "step.png"))
    print(f"wrote loop_gain.png, noise_density.png and step.png in {args.out}")


if __name__ == "__main__":
    main()
