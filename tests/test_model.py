# ---------------------------------------------------------------------------
# test_model.py   Figures of the model bench and the noise record
# ---------------------------------------------------------------------------

import importlib.util
import math

import numpy as np
import pytest

from conftest import CASES, ROOT


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("model")
model_noise = load("model_noise")


# ---------------------------------------------------------------------------
# Core devices and device sums
# ---------------------------------------------------------------------------

def test_groups_of_the_split_core():
    devices = model.core_devices((CASES / "model_core.spice").read_text())
    assert "x0" not in [name for name, _, _ in devices]
    assert model.groups(devices) == {
        "pair_plus":  ["x1", "x3"],
        "pair_minus": ["x2", "x12"],
        "driver":     ["x4", "x6"],
        "source":     ["x7", "x8"],
        "cc":         ["x5"],
    }


def test_quoted_parameters_end_the_nodes():
    devices = dict((name, (model_name, nodes)) for name, model_name, nodes in
                   model.core_devices((CASES / "model_core.spice").read_text()))
    assert devices["xm11"] == (model.NFET, ["vss", "enb", "f1", "vss"])


def test_a_core_without_its_driver_fails():
    text = (CASES / "model_core.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if " o1 " not in line)
    with pytest.raises(model.BenchError, match="driver"):
        model.groups(model.core_devices(text))


def test_sums_take_each_group_with_its_model():
    found = {"pair_plus": ["x1", "x3"], "pair_minus": ["x2"], "driver": ["x4"],
             "source": ["x7", "x8"], "cc": ["x5"]}
    lines = model.device_sums(found)
    pfet = "msky130_fd_pr__pfet_g5v0d10v5"
    nfet = "msky130_fd_pr__nfet_g5v0d10v5"
    assert lines[:2] == [f"let gm1 = @m.xcore.x1.{pfet}[gm]", f"let gm1 = gm1 + @m.xcore.x3.{pfet}[gm]"]
    assert f"let gm_out = @m.xcore.x4.{nfet}[gm]" in lines
    assert f"let slew_current = slew_current + abs(@m.xcore.x2.{pfet}[id])" in lines
    assert f"let gds_out = gds_out + @m.xcore.x8.{pfet}[gds]" in lines
    assert "let cc = @c.xcore.x5.c1[capacitance]" in lines
    assert sum(line.startswith("let gm1 ") for line in lines) == 2


# ---------------------------------------------------------------------------
# Decks and logs
# ---------------------------------------------------------------------------

def test_deck_gets_the_corner_and_the_sums():
    deck = model.deck_for((ROOT / model.BLOCKS).read_text(), "/h.spice", "/n.spice", ROOT, ["let gm1 = 1"])
    assert f"\n{model.MARKER}\n" not in deck
    assert "\nlet gm1 = 1\n" in deck
    assert deck.index('.include "/n.spice"') < deck.index("\n.control\nset num_threads=1\n")


def test_step_deck_is_run_with_one_thread():
    deck = model.deck_for((ROOT / model.STEP).read_text(), "/h.spice", "/n.spice", ROOT)
    assert f".include {ROOT}/spice/hacor.spice" in deck
    assert "\n.control\nset num_threads=1\n" in deck


def test_a_deck_without_the_marker_is_refused():
    with pytest.raises(model.BenchError, match="device sums"):
        model.deck_for("* title\n.control\n.endc\n", "/h", "/n", ROOT, ["let gm1 = 1"])


def test_values_of_the_block_log():
    figures = model.values((CASES / "model_blocks.log").read_text(), ["gm1", "cc", "vout_max", "state_ok"])
    assert figures == {"gm1": 1.099252e-4, "cc": 6.083045e-12, "vout_max": 4.958846, "state_ok": 1}


def test_feedback_factors_of_the_block_log():
    figures = model.values((CASES / "model_blocks.log").read_text(), ["feedback_5", "feedback_3"])
    assert figures == {"feedback_3": 0.3333333, "feedback_5": 0.2}


def test_block_deck_drives_the_range_switches_through_1k():
    cards = [line.split() for line in (ROOT / model.BLOCKS).read_text().splitlines()]
    assert ["rg5", "g5_s", "g5", "1k"] in cards
    assert ["rg5b", "g5b_s", "g5b", "1k"] in cards
    assert ["xfb", "y", "fb", "fb3", "0", "g5", "g5b", "hacor_fb"] in cards


@pytest.mark.parametrize("change, fragment", [
    (("gm1 = 1.099252e-04\n", ""), "no line gm1"),
    (("gm1 = 1.099252e-04", "gm1 = nan"), "came out as nan"),
    (("gm1 = 1.099252e-04", "gm1 = 1.09x"), "cannot read gm1"),
])
def test_a_missing_or_garbled_value_fails(change, fragment):
    log = (CASES / "model_blocks.log").read_text().replace(*change)
    with pytest.raises(model.BenchError, match=fragment):
        model.values(log, ["gm1"])


def test_ngspice_failures_are_found():
    assert model.FAILURE.search("Error: no such vector density\n")
    assert model.FAILURE.search("meas tran en_min min v(xdut.en) failed!\n")
    assert model.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 2e-05\n")
    assert not model.FAILURE.search("state_ok = 1\nsettle_error_pct = -3.4\n")


# ---------------------------------------------------------------------------
# Settling: the unsettled-window rule and the error
# ---------------------------------------------------------------------------

STEP_TIME = np.linspace(0.0, 60e-6, 6001)


def step_out(tau_rise, tau_fall):
    """0.5 V to 4.0 V at 20 us and back at 40 us, each edge with its own time constant."""
    out = np.full_like(STEP_TIME, 0.5)
    rise = (STEP_TIME >= 20e-6) & (STEP_TIME < 40e-6)
    high = 0.5 + 3.5 * (1 - np.exp(-(STEP_TIME[rise] - 20e-6) / tau_rise))
    out[rise] = high
    fall = STEP_TIME >= 40e-6
    out[fall] = 0.5 + (high[-1] - 0.5) * np.exp(-(STEP_TIME[fall] - 40e-6) / tau_fall)
    return out


def test_settled_step(table):
    path = table("step.dat", "time", STEP_TIME, out=step_out(0.3e-6, 0.3e-6))
    figures, notes = model.settle(path)
    expected = 0.3 * math.log(3.5 / 4e-3)
    assert figures["settle_edge1_us"] == pytest.approx(expected, abs=0.02)
    assert figures["settle_us"] == max(figures["settle_edge1_us"], figures["settle_edge2_us"])
    assert notes == []


def test_unsettled_edge_counts_as_the_window(table):
    # a 10 us time constant is still moving at the end of its 20 us segment
    path = table("step.dat", "time", STEP_TIME, out=step_out(10e-6, 0.3e-6))
    figures, notes = model.settle(path)
    assert figures["settle_edge1_us"] == pytest.approx(20.0)
    assert figures["settle_us"] == pytest.approx(20.0)
    assert len(notes) == 1 and "edge 1 " in notes[0]


@pytest.mark.parametrize("model_us, transistor_us, error", [
    (2.0, 1.0, 100.0), (1.0, 2.0, -50.0), (1.76, 1.82, -3.2967), (1.76, 20.0, -91.2)])
def test_settle_error_formula(model_us, transistor_us, error):
    assert model.settle_error_pct(model_us, transistor_us) == pytest.approx(error, abs=1e-3)


def test_zero_transistor_time_fails():
    with pytest.raises(model.BenchError):
        model.settle_error_pct(1.0, 0.0)


def settled(seconds, note=None):
    return {"settle_us": seconds, "settle_edge1_us": seconds}, [note] if note else []


def test_comparison_names_each_range():
    figures, notes = model.comparison({3: settled(1.76), 5: settled(2.0, "edge 2 never settled")},
                                      {3: settled(1.82), 5: settled(2.5)})
    assert figures["settle_error_pct"] == pytest.approx(-3.2967, abs=1e-3)
    assert figures["settle5_error_pct"] == pytest.approx(-20.0, abs=1e-9)
    assert figures["model5_settle_edge1_us"] == 2.0
    assert figures["transistor5_settle_us"] == 2.5
    assert figures["transistor_settle_us"] == 1.82
    assert notes == ["model, range 5: edge 2 never settled"]


def test_comparison_keeps_each_range_apart():
    # unequal figures in both orders, so a swapped range would show
    figures, _ = model.comparison({3: settled(3.0), 5: settled(1.0)}, {3: settled(1.5), 5: settled(2.0)})
    assert figures["settle_error_pct"] == pytest.approx(100.0)
    assert figures["settle5_error_pct"] == pytest.approx(-50.0)


def test_comparison_without_a_range_5_time_fails():
    with pytest.raises(model.BenchError, match="range 5"):
        model.comparison({3: settled(1.0), 5: settled(1.0)}, {3: settled(1.0), 5: settled(0.0)})


# ---------------------------------------------------------------------------
# Open-loop gain and noise fit
# ---------------------------------------------------------------------------

def test_open_loop_of_one_pole(table):
    frequency = np.logspace(-2, 8, 201)
    gain = 1e5 / (1 + 1j * frequency / 20.0)
    path = table("openloop.dat", "frequency", frequency, gain=gain)
    a0, gbw = model.open_loop(path)
    assert a0 == pytest.approx(1e5, rel=1e-6)
    assert gbw == pytest.approx(2e6, rel=1e-3)


def test_open_loop_needs_its_frequency(table):
    frequency = np.logspace(-2, 3, 51)
    path = table("openloop.dat", "frequency", frequency, gain=1e5 / (1 + 1j * frequency / 20.0))
    with pytest.raises(model.MeasureError):
        model.open_loop(path)


@pytest.mark.parametrize("white, corner", [(150e-9, 3000.0), (60e-9, 300.0), (150e-9, 0.0)])
def test_noise_fit_recovers_white_and_corner(white, corner):
    frequency = np.logspace(1, 6, 101)
    density = white * np.sqrt(1 + corner / frequency)
    fitted_white, fitted_corner, misfit = model.noise_fit(frequency, density)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_corner == pytest.approx(corner, rel=1e-6, abs=1e-6)
    assert misfit < 1e-9


def test_noise_fit_refuses_a_rising_density():
    frequency = np.logspace(2, 5, 61)
    with pytest.raises(model.MeasureError):
        model.noise_fit(frequency, 1e-7 * np.sqrt(frequency / 100))


def test_noise_fit_needs_the_band():
    with pytest.raises(model.MeasureError):
        model.noise_fit(np.array([1e6, 2e6, 3e6]), np.full(3, 1e-7))


def test_rms_of_white_and_flicker():
    frequency = np.logspace(2, 5, 3001)
    density = 100e-9 * np.sqrt(1 + 1000 / frequency)
    expected = 100e-9 * math.sqrt(99.9e3 + 1000 * math.log(1000))
    assert model_noise.band_rms(frequency, density) == pytest.approx(expected, rel=1e-4)
    assert model.model_rms(100e-9, 1000) == pytest.approx(expected, rel=1e-12)


# ---------------------------------------------------------------------------
# Noise record
# ---------------------------------------------------------------------------

def test_psd_of_white_noise():
    rate, level = 10e6, 100e-9
    samples = np.random.default_rng(1).normal(0, level * math.sqrt(rate / 2), 400_000)
    time = np.arange(len(samples)) / rate
    frequency, density = model_noise.psd(time, samples, segment=1e-3)
    inside = (frequency > 1e3) & (frequency < 1e6)
    assert math.sqrt(np.mean(density[inside] ** 2)) == pytest.approx(level, rel=0.02)


def test_psd_of_a_sine_holds_its_power():
    rate, amplitude = 1e6, 1e-3
    time = np.arange(200_000) / rate
    frequency, density = model_noise.psd(time, amplitude * np.sin(2 * math.pi * 10e3 * time), segment=10e-3)
    power = np.sum(density ** 2) * (frequency[1] - frequency[0])
    assert power == pytest.approx(amplitude ** 2 / 2, rel=0.01)


def test_psd_refuses_a_short_or_uneven_record():
    time = np.arange(1000) * 1e-7
    with pytest.raises(model_noise.MeasureError):
        model_noise.psd(time, np.zeros(1000), segment=1e-3)
    time[500:] += 1e-8
    with pytest.raises(model_noise.MeasureError):
        model_noise.psd(time, np.zeros(1000), segment=1e-5)


# ---------------------------------------------------------------------------
# Parameters handed to Icarus
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [
    (np.float64(181251876.19112417), "1.8125187619e+08"), (3.0, "3.0000000000e+00"), (1, "1")])
def test_parameters_carry_an_exponent(value, text):
    assert model.verilog_number(value) == text


def test_a_parameter_that_is_not_finite_fails():
    with pytest.raises(model.BenchError):
        model.verilog_number(float("nan"))


def test_received_parameters():
    log = ("FEEDBACK_5 = 1.9999995736e-01\nGM1 = 1.0992521000e-04\nSEED = 1\n"
           "step.sv:89: $finish called at 60005000 (1ps)\n")
    assert model.received_parameters(log) == {"FEEDBACK_5": 0.19999995736, "GM1": 1.0992521e-4, "SEED": 1.0}
