# ---------------------------------------------------------------------------
# test_readout_iq.py   Output-source search and probe of the readout runner
# ---------------------------------------------------------------------------

import importlib.util

import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("readout_iq", ROOT / "benches" / "readout_iq.py")
readout_iq = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(readout_iq)


def test_finds_only_the_output_source_in_the_core():
    netlist = (CASES / "core_source.spice").read_text()
    assert readout_iq.source_devices(netlist) == ["x3", "x5"]


def test_schematic_source_is_one_device():
    netlist = ".subckt hacor_core out vbp vddh\nXMSRC out vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=1 W=120 nf=100\n.ends\n"
    assert readout_iq.source_devices(netlist) == ["xmsrc"]


def test_probe_is_summed_over_the_devices():
    deck = readout_iq.deck_for((ROOT / readout_iq.DECK).read_text(), ["x3", "x5"],
                               "/h.spice", "/n.spice", ROOT)
    assert readout_iq.PROBE not in deck
    assert "(abs(@m.xdut.xcore.x3.msky130_fd_pr__pfet_g5v0d10v5[id]) + " \
           "abs(@m.xdut.xcore.x5.msky130_fd_pr__pfet_g5v0d10v5[id]))" in deck
    assert f".include {ROOT}/spice/hacor.spice" in deck
    assert deck.index('.include "/h.spice"') < deck.index("\n.control\n")


def test_a_changed_deck_is_refused():
    with pytest.raises(ValueError):
        readout_iq.deck_for("* title\n.control\n.endc\n", ["x3"], "/h", "/n", ROOT)
