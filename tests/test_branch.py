# ---------------------------------------------------------------------------
# test_branch.py   Branch finder on schematic and extracted netlists
# ---------------------------------------------------------------------------

import subprocess
import sys

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import branch  # noqa: E402

SCHEMATIC = """** sch_path: hacor_bias.sch
.subckt hacor_bias vddh vss en enb vbp vbpc vbn vbnc iref10
XMP2A p2m pref vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=20 W=20 nf=10 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMP2B pref pref p2m vddh sky130_fd_pr__pfet_g5v0d10v5 L=20 W=20 nf=10 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMK1 pref en vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
.ends
"""


def test_schematic_branch_is_one_device():
    assert branch.devices(SCHEMATIC, "reference") == ["xmp2b"]


def test_extracted_branch_is_every_finger_of_it():
    netlist = (CASES / "bias_branch.spice").read_text()
    assert branch.devices(netlist, "reference") == ["x1", "x2", "x8"]


def test_output_source_in_the_core():
    netlist = (CASES / "core_source.spice").read_text()
    assert branch.devices(netlist, "output") == ["x3", "x5"]


def test_probes_name_the_devices_under_the_instance():
    assert branch.probes(["x1", "x2"], "xdut.xbias") == [
        "@m.xdut.xbias.x1.msky130_fd_pr__pfet_g5v0d10v5[id]",
        "@m.xdut.xbias.x2.msky130_fd_pr__pfet_g5v0d10v5[id]",
    ]


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "branch.py"), *arguments],
                          capture_output=True, text=True)


def test_command_prints_the_probes():
    done = run("reference", "xdut.xbias", str(CASES / "bias_branch.spice"))
    assert done.returncode == 0
    assert done.stdout.split() == branch.probes(["x1", "x2", "x8"], "xdut.xbias")


def test_command_fails_where_nothing_is_found():
    done = run("reference", "xdut.xbias", str(CASES / "core_source.spice"))
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("Error: no device of the reference branch")


def test_command_fails_on_a_missing_netlist(tmp_path):
    done = run("reference", "xbias", str(tmp_path / "cells.spice"))
    assert done.returncode == 1
    assert done.stderr.startswith("Error: no netlist")
