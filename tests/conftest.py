# ---------------------------------------------------------------------------
# conftest.py   Table writer and command runner for measurement tests
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def wrdata_text(scale_name, scale, vectors):
    """Text laid out as ngspice wrdata writes it under wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .12e} " for value in row))
    return "\n".join(lines) + "\n"


@pytest.fixture
def table(tmp_path):
    """Write a wrdata table into tmp_path and return its path."""
    def write(file_name, scale_name, scale, **vectors):
        path = tmp_path / file_name
        path.write_text(wrdata_text(scale_name, scale, vectors))
        return path
    return write


class Result:
    def __init__(self, process):
        self.code = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.notes = []
        self.figures = {}
        for line in process.stdout.splitlines():
            if line.startswith("note: "):
                self.notes.append(line)
                continue
            match = FIGURE_LINE.match(line)
            assert match, f"stray output line {line!r}"
            self.figures[match.group(1)] = float(match.group(2))

    def assert_failed(self, fragment=None):
        assert self.code != 0
        assert self.stdout == ""
        assert self.stderr.strip()
        if fragment is not None:
            assert fragment in self.stderr


@pytest.fixture
def cli():
    """Run python3 -m measure.NAME from the project root."""
    def run(module, *args, signoff_dir=None):
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        if signoff_dir is not None:
            env["SIGNOFF_DIR"] = str(signoff_dir)
        process = subprocess.run(
            [sys.executable, "-m", f"measure.{module}", *map(str, args)],
            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
        return Result(process)
    return run



@pytest.fixture
def cases():
    """Folder of the tables written by ngspice from cases/cases.sp."""
    return CASES
