# ---------------------------------------------------------------------------
# __init__.py   Shared plumbing for the Hacor measurements
# ---------------------------------------------------------------------------

import math
import os
import sys


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


def data_path(name):
    """Resolve a data file name given on the command line.

    A relative name is taken in $SIGNOFF_DIR when that is set, because the
    post step of a bench starts in the project root while the deck writes
    its data into the run folder.
    """
    path = os.path.expandvars(name)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not os.path.isabs(path):
        path = os.path.join(run_dir, path)
    return path


def finite_option(value, name, positive=True):
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be a finite number, not {value}")
    if positive and value <= 0:
        raise MeasureError(f"{name} must be above zero, not {value:g}")
    return value


def format_lines(figures, notes=()):
    lines = [f"note: {note}" for note in notes]
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def run(program, measure):
    """Run one measurement and print its figures, or fail with exit code 1.

    Every figure is formatted before anything is printed, so a failure
    never leaves part of a result on stdout.
    """
    try:
        figures, notes = measure()
        lines = format_lines(figures, notes)
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
