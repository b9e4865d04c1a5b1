# ---------------------------------------------------------------------------
# test_settle.py   Settling time against exponential steps
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

LOW, HIGH = 0.5, 4.0
BAND = 4e-3
EDGES = (1e-6, 21e-6)
STOP = 41e-6


def steps(time, rise_tau, fall_tau):
    """Rise from LOW to HIGH at the first edge and fall back at the second."""
    out = np.full_like(time, LOW)
    rising = (time >= EDGES[0]) & (time < EDGES[1])
    out[rising] = HIGH - (HIGH - LOW) * np.exp(-(time[rising] - EDGES[0]) / rise_tau)
    at_fall = HIGH - (HIGH - LOW) * math.exp(-(EDGES[1] - EDGES[0]) / rise_tau)
    falling = time >= EDGES[1]
    out[falling] = LOW + (at_fall - LOW) * np.exp(-(time[falling] - EDGES[1]) / fall_tau)
    return out


def expected_us(tau, amplitude=HIGH - LOW):
    return tau * math.log(amplitude / BAND) * 1e6


def edge_option(edges=EDGES):
    return ",".join(f"{edge:g}" for edge in edges)


TIME = np.linspace(0, STOP, 4101)


# ---------------------------------------------------------------------------
# Known time constants, worse edge in either place
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rise_tau, fall_tau", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_rising_and_falling_edges(table, cli, rise_tau, fall_tau):
    path = table("step.dat", "time", TIME, out=steps(TIME, rise_tau, fall_tau))
    result = cli("settle", path, "--edges", edge_option())
    assert result.code == 0, result.stderr
    assert result.notes == []
    assert list(result.figures) == ["settle_us", "settle_edge1_us", "settle_edge2_us"]
    assert result.figures["settle_edge1_us"] == pytest.approx(expected_us(rise_tau), abs=0.005)
    assert result.figures["settle_edge2_us"] == pytest.approx(expected_us(fall_tau), abs=0.005)
    assert result.figures["settle_us"] == pytest.approx(expected_us(max(rise_tau, fall_tau)), abs=0.005)


def test_band_option(table, cli):
    # a 40 mV band takes ln(10) time constants less
    path = table("step.dat", "time", TIME, out=steps(TIME, 1e-6, 1e-6))
    result = cli("settle", path, "--edges", edge_option(), "--band", 40e-3)
    assert result.code == 0, result.stderr
    assert result.figures["settle_us"] == pytest.approx(expected_us(1e-6) - math.log(10), abs=0.005)


def test_output_in_band_throughout(table, cli):
    path = table("step.dat", "time", TIME, out=np.full_like(TIME, 1.25) + 1e-3 * (TIME > EDGES[0]))
    result = cli("settle", path, "--edges", edge_option())
    assert result.code == 0, result.stderr
    assert result.figures == {"settle_us": 0.0, "settle_edge1_us": 0.0, "settle_edge2_us": 0.0}


@pytest.mark.parametrize("slow_edge", [1, 2])
def test_unsettled_edge_takes_segment_length(table, cli, slow_edge):
    # a 10 us time constant still moves about 100 mV over the last 2 us
    taus = [0.5e-6, 0.5e-6]
    taus[slow_edge - 1] = 10e-6
    path = table("step.dat", "time", TIME, out=steps(TIME, *taus))
    result = cli("settle", path, "--edges", edge_option())
    assert result.code == 0, result.stderr
    segment_us = 20.0
    settled_edge = 3 - slow_edge
    # after a slow rise the fall starts short of 4 V
    amplitude = (HIGH - LOW) * (1 - math.exp(-2)) if slow_edge == 1 else HIGH - LOW
    assert result.figures[f"settle_edge{slow_edge}_us"] == pytest.approx(segment_us, rel=1e-9)
    assert result.figures[f"settle_edge{settled_edge}_us"] == pytest.approx(
        expected_us(0.5e-6, amplitude), abs=0.005)
    assert result.figures["settle_us"] == pytest.approx(segment_us, rel=1e-9)
    assert len(result.notes) == 1 and f"edge {slow_edge} " in result.notes[0]


def test_ringing_settles_at_last_peak(table, cli):
    # damped ringing around 2 V from 1 us, the last excursion past 4 mV is
    # found by dense search on the same function
    time = np.linspace(0, 20e-6, 200001)
    envelope = np.exp(-(time - 1e-6) / 1.5e-6)
    ringing = 0.8 * envelope * np.cos(2 * math.pi * 2e6 * (time - 1e-6))
    out = np.where(time < 1e-6, 0.0, 2.0 + ringing)
    path = table("ring.dat", "time", time, out=out)
    result = cli("settle", path, "--edges", "1e-6")
    assert result.code == 0, result.stderr
    last = time[np.nonzero((np.abs(out - 2.0) > BAND) & (time >= 1e-6))[0][-1]]
    assert result.figures["settle_us"] == pytest.approx((last - 1e-6) * 1e6, abs=0.002)
    assert result.figures["settle_edge1_us"] == result.figures["settle_us"]


def test_crossing_through_final_value(table, cli):
    # final value 1 V, and +10 mV to -2 mV in one 1 us step crosses +4 mV halfway
    time = np.array([0.0, 1e-6, 2e-6, 10e-6])
    out = np.array([1.010, 0.998, 1.0, 1.0])
    path = table("coarse.dat", "time", time, out=out)
    result = cli("settle", path, "--edges", "0")
    assert result.code == 0, result.stderr
    assert result.figures["settle_us"] == pytest.approx(0.5, abs=1e-6)


def test_ngspice_step_table(cases, cli):
    # cases.sp: RC of 1 us, 3.5 V steps with 20 ns rise and 1 us fall ramps,
    # where the error after a ramp of length r is A (tau / r) (exp(r / tau) - 1) exp(-t / tau)
    result = cli("settle", cases / "step_tran.dat", "--edges", "1e-6,21e-6", "--vector", "step")
    assert result.code == 0, result.stderr
    tau = 1e-6
    expected = [tau * math.log(3.5 * tau * math.expm1(ramp / tau) / (ramp * BAND)) * 1e6
                for ramp in (20e-9, 1e-6)]
    assert result.figures["settle_edge1_us"] == pytest.approx(expected[0], abs=0.02)
    assert result.figures["settle_edge2_us"] == pytest.approx(expected[1], abs=0.02)
    assert result.figures["settle_us"] == result.figures["settle_edge2_us"]


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("edges", ["1e-6,50e-6", "-1e-6,21e-6", "21e-6,1e-6", "1e-6,1e-6"])
def test_bad_edges_fail(table, cli, edges):
    path = table("step.dat", "time", TIME, out=steps(TIME, 1e-6, 1e-6))
    cli("settle", path, "--edges", edges).assert_failed()


def test_final_window_longer_than_segment_fails(table, cli):
    path = table("step.dat", "time", TIME, out=steps(TIME, 1e-6, 1e-6))
    cli("settle", path, "--edges", edge_option(), "--final", 25e-6).assert_failed("final window")


@pytest.mark.parametrize("option", [["--band", "0"], ["--final", "-2e-6"], ["--band", "nan"]])
def test_bad_options_fail(table, cli, option):
    path = table("step.dat", "time", TIME, out=steps(TIME, 1e-6, 1e-6))
    cli("settle", path, "--edges", edge_option(), *option).assert_failed()


def test_missing_file_fails(cli, tmp_path):
    cli("settle", tmp_path / "absent.dat", "--edges", edge_option()).assert_failed("no such file")


def test_garbled_file_fails(cli, tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" time            v(out)\n 0.0  0.5\n 1.0e-6\n")
    cli("settle", path, "--edges", edge_option()).assert_failed("fields")
