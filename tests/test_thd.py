# ---------------------------------------------------------------------------
# test_thd.py   THD measurement against sums of sines
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

FUNDAMENTAL = 1e3
PERIOD = 1 / FUNDAMENTAL


def sines(time, amplitudes, phase=0.3):
    """Sum of harmonics {order: amplitude} of the fundamental."""
    total = np.zeros_like(time)
    for order, amplitude in amplitudes.items():
        total += amplitude * np.sin(2 * math.pi * order * FUNDAMENTAL * time + order * phase)
    return total


def thd_db(amplitudes):
    harmonics = [amplitudes.get(order, 0.0) for order in range(2, 11)]
    return 20 * math.log10(math.sqrt(sum(a * a for a in harmonics)) / amplitudes[1])


def irregular_time(periods, longest, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(longest / 10, longest, int(3 * periods * PERIOD / longest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods * PERIOD]


# ---------------------------------------------------------------------------
# Known harmonics
# ---------------------------------------------------------------------------

HARMONICS = {1: 1.75, 2: 1.75e-3, 3: 7e-4, 5: 2e-4, 10: 1e-4, 11: 0.2, 13: 0.1}


def test_harmonics_two_to_ten(table, cli):
    # 11th and 13th are large and must be left out
    time = np.linspace(0, 6 * PERIOD, 6 * 1000 + 1)
    path = table("sine.dat", "time", time, out=0.4 + sines(time, HARMONICS))
    result = cli("thd", path, "--freq", FUNDAMENTAL, "--periods", 4)
    assert result.code == 0, result.stderr
    expected = thd_db(HARMONICS)
    assert expected == pytest.approx(-59.29, abs=0.01)
    assert result.figures["thd_db"] == pytest.approx(expected, abs=0.02)
    assert list(result.figures) == ["thd_db"]


def test_irregular_time_points(table, cli):
    # without the 11th and 13th, which 15 points a period can't follow
    amplitudes = {order: HARMONICS[order] for order in (1, 2, 3, 5, 10)}
    time = irregular_time(5, PERIOD / 150)
    path = table("sine.dat", "time", time, out=sines(time, amplitudes))
    result = cli("thd", path, "--freq", FUNDAMENTAL, "--periods", 3)
    assert result.code == 0, result.stderr
    assert result.figures["thd_db"] == pytest.approx(thd_db(amplitudes), abs=0.02)


def test_distortion_scales_with_amplitude(table, cli):
    # doubling every harmonic raises THD by 6.02 dB
    time = np.linspace(0, 4 * PERIOD, 4 * 500 + 1)
    figures = []
    for scale in (1, 2):
        amplitudes = {1: 1.0, 2: scale * 1e-3, 3: scale * 5e-4}
        path = table(f"sine{scale}.dat", "time", time, out=sines(time, amplitudes))
        figures.append(cli("thd", path, "--freq", FUNDAMENTAL, "--periods", 4).figures["thd_db"])
    assert figures[0] == pytest.approx(thd_db({1: 1.0, 2: 1e-3, 3: 5e-4}), abs=0.02)
    assert figures[1] - figures[0] == pytest.approx(20 * math.log10(2), abs=0.02)


@pytest.mark.parametrize("clean_last", [True, False])
def test_last_periods_only(table, cli, clean_last):
    # 7.3 periods, heavy distortion in one part and light in the other, so
    # the figure shows which periods were used
    time = np.linspace(0, 7.3 * PERIOD, 7300 + 1)
    heavy = {1: 1.0, 2: 0.05, 3: 0.02}
    light = {1: 1.0, 2: 2e-3, 3: 1e-3}
    split = time[-1] - 3 * PERIOD
    late, early = (light, heavy) if clean_last else (heavy, light)
    out = np.where(time >= split, sines(time, late), sines(time, early))
    path = table("sine.dat", "time", time, out=out)
    result = cli("thd", path, "--freq", FUNDAMENTAL, "--periods", 3)
    assert result.code == 0, result.stderr
    assert result.figures["thd_db"] == pytest.approx(thd_db(late), abs=0.05)


def test_ngspice_sine_table(cases, cli):
    # cases.sp: 1 % second and 0.3 % third harmonic, 3 periods at 5 us steps
    result = cli("thd", cases / "sine_tran.dat", "--freq", 1e3, "--periods", 2)
    assert result.code == 0, result.stderr
    assert result.figures["thd_db"] == pytest.approx(20 * math.log10(math.hypot(0.01, 0.003)), abs=0.02)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_too_few_periods_fail(table, cli):
    time = np.linspace(0, 3.5 * PERIOD, 3501)
    path = table("sine.dat", "time", time, out=sines(time, {1: 1.0, 2: 1e-3}))
    cli("thd", path, "--freq", FUNDAMENTAL, "--periods", 4).assert_failed("4 needed")


def test_coarse_steps_fail(table, cli):
    time = np.linspace(0, 4 * PERIOD, 4 * 50 + 1)
    path = table("sine.dat", "time", time, out=sines(time, {1: 1.0, 2: 1e-3}))
    cli("thd", path, "--freq", FUNDAMENTAL, "--periods", 4).assert_failed("time step")


def test_no_fundamental_fails(table, cli):
    time = np.linspace(0, 4 * PERIOD, 4001)
    path = table("sine.dat", "time", time, out=np.zeros_like(time))
    cli("thd", path, "--freq", FUNDAMENTAL, "--periods", 4).assert_failed("no signal")


@pytest.mark.parametrize("frequency", [FUNDAMENTAL / 2, FUNDAMENTAL * 2])
def test_wrong_frequency_fails(table, cli, frequency):
    time = np.linspace(0, 4 * PERIOD, 4001)
    path = table("sine.dat", "time", time, out=sines(time, {1: 1.0, 2: 1e-3}))
    cli("thd", path, "--freq", frequency, "--periods", 2).assert_failed("is --freq right")


def test_frequency_scale_fails(table, cli):
    frequency = np.linspace(1, 4001, 4001)
    path = table("ac.dat", "frequency", frequency, out=np.ones_like(frequency))
    cli("thd", path, "--freq", FUNDAMENTAL, "--periods", 1).assert_failed("time is needed")


@pytest.mark.parametrize("options", [["--freq", "nan", "--periods", "2"],
                                     ["--freq", "-1e3", "--periods", "2"],
                                     ["--freq", "1e3", "--periods", "0"]])
def test_bad_options_fail(table, cli, options):
    time = np.linspace(0, 4 * PERIOD, 4001)
    path = table("sine.dat", "time", time, out=sines(time, {1: 1.0, 2: 1e-3}))
    cli("thd", path, *options).assert_failed()


def test_missing_file_fails(cli, tmp_path):
    cli("thd", tmp_path / "absent.dat", "--freq", 1e3, "--periods", 2).assert_failed("no such file")


def test_garbled_file_fails(cli, tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" time            v(out)\n 0.0  0.0\n 1.0e-6  6.28e-3  junk\n")
    cli("thd", path, "--freq", 1e3, "--periods", 2).assert_failed("fields")
