# ---------------------------------------------------------------------------
# test_loop.py   Loop measurement against analytic pole loops
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

SWEEP = np.logspace(0, 9, 901)


def pole_loop(frequency, gain, poles):
    s = 1j * np.asarray(frequency, dtype=float)
    loop = gain + 0j * s
    for pole in poles:
        loop = loop / (1 + s / pole)
    return loop


def closed_loop(loop):
    return 3 * loop / (1 + loop)


def bisect(function, low, high):
    """Frequency where function changes sign from positive to not, in log steps."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return low


def analytic(gain, poles):
    loop = lambda f: complex(pole_loop(f, gain, poles))
    phase = lambda f: -sum(math.degrees(math.atan(f / pole)) for pole in poles)
    crossover = bisect(lambda f: abs(loop(f)) - 1, 1e-3, 1e12)
    margin = 180 + phase(crossover)
    closed_low = abs(closed_loop(loop(SWEEP[0])))
    bandwidth = bisect(
        lambda f: 20 * math.log10(abs(closed_loop(loop(f))) / closed_low) + 3, SWEEP[0], 1e12)
    return crossover, margin, bandwidth, phase


# ---------------------------------------------------------------------------
# Two poles: closed-form phase margin, no phase crossover
# ---------------------------------------------------------------------------

def two_pole_crossover(gain, f1, f2):
    # |t| = 1 solved as a quadratic in f^2
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def test_two_pole_margin(table, cli):
    gain, f1, f2 = 1e4, 100.0, 1.2e6
    loop = pole_loop(SWEEP, gain, [f1, f2])
    path = table("loop.dat", "frequency", SWEEP, t=loop, acl=closed_loop(loop))
    result = cli("loop", path)
    assert result.code == 0, result.stderr

    crossover = two_pole_crossover(gain, f1, f2)
    margin = 180 - math.degrees(math.atan(crossover / f1) + math.atan(crossover / f2))
    _, _, bandwidth, _ = analytic(gain, [f1, f2])
    assert 40 < margin < 60
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert result.figures["ugf_hz"] == pytest.approx(crossover, rel=1e-3)
    assert result.figures["bw_khz"] == pytest.approx(bandwidth / 1e3, rel=2e-3)

    # phase never reaches -180, so a lower bound at the top of the sweep
    assert len(result.notes) == 1 and "lower bound" in result.notes[0]
    top = -20 * math.log10(abs(loop[-1]))
    assert result.figures["gm_db"] == pytest.approx(top, abs=1e-3)


def test_second_pole_moves_margin(table, cli):
    # same loop with the second pole at half the frequency loses about 11 deg
    gain, f1 = 1e4, 100.0
    margins = []
    for f2 in (1.2e6, 0.6e6):
        loop = pole_loop(SWEEP, gain, [f1, f2])
        path = table(f"loop_{f2:g}.dat", "frequency", SWEEP, t=loop, acl=closed_loop(loop))
        margins.append(cli("loop", path).figures["pm_deg"])
    for f2, margin in zip((1.2e6, 0.6e6), margins):
        crossover = two_pole_crossover(gain, f1, f2)
        expected = 180 - math.degrees(math.atan(crossover / f1) + math.atan(crossover / f2))
        assert margin == pytest.approx(expected, abs=0.05)
    assert margins[0] - margins[1] > 8


# ---------------------------------------------------------------------------
# Three poles: gain margin at the phase crossover
# ---------------------------------------------------------------------------

def test_three_pole_gain_margin(table, cli):
    gain, poles = 3e3, [300.0, 2e6, 30e6]
    loop = pole_loop(SWEEP, gain, poles)
    path = table("loop.dat", "frequency", SWEEP, t=loop, acl=closed_loop(loop))
    result = cli("loop", path)
    assert result.code == 0, result.stderr
    assert result.notes == []

    crossover, margin, bandwidth, phase = analytic(gain, poles)
    f180 = bisect(lambda f: phase(f) + 180, crossover, 1e12)
    gain_margin = -20 * math.log10(abs(complex(pole_loop(f180, gain, poles))))
    assert gain_margin > 6
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert result.figures["gm_db"] == pytest.approx(gain_margin, abs=0.02)
    assert result.figures["ugf_hz"] == pytest.approx(crossover, rel=1e-3)
    assert result.figures["bw_khz"] == pytest.approx(bandwidth / 1e3, rel=2e-3)


def test_ngspice_loop_table(cases, cli):
    # cases.sp: 1000 with poles at 1 kHz, 2 MHz and 20 MHz, acl = 3 t / (1 + t)
    result = cli("loop", cases / "loop_ac.dat")
    assert result.code == 0, result.stderr
    crossover, margin, bandwidth, phase = analytic(1000, [1e3, 2e6, 20e6])
    f180 = bisect(lambda f: phase(f) + 180, crossover, 1e12)
    gain_margin = -20 * math.log10(abs(complex(pole_loop(f180, 1000, [1e3, 2e6, 20e6]))))
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert result.figures["gm_db"] == pytest.approx(gain_margin, abs=0.05)
    assert result.figures["ugf_hz"] == pytest.approx(crossover, rel=1e-3)
    assert result.figures["bw_khz"] == pytest.approx(bandwidth / 1e3, rel=5e-3)


def test_first_crossover_is_taken(table, cli):
    # a dip takes |t| below 1 from 800 Hz to 1.25 kHz and back above it, so
    # the later crossover near 830 kHz must not be reported
    loop = pole_loop(SWEEP, 1e4, [100.0, 1.2e6])
    loop = loop * np.where((SWEEP > 800) & (SWEEP < 1250), 1e-4, 1.0)
    path = table("loop.dat", "frequency", SWEEP, t=loop, acl=closed_loop(loop))
    result = cli("loop", path)
    assert result.code == 0, result.stderr
    assert 700 < result.figures["ugf_hz"] < 900


# ---------------------------------------------------------------------------
# Integrating loop whose pole lies just right of zero
# ---------------------------------------------------------------------------

def integrator_loop(frequency, gain, pole, second):
    # a real pole at +pole: -gain at DC, as a plain integrator far above it
    s = 1j * np.asarray(frequency, dtype=float)
    return gain / (s / pole - 1) / (1 + s / second)


def test_integrator_right_pole(table, cli):
    gain, pole, second = 4e3, 20.0, 150e3
    loop = integrator_loop(SWEEP, gain, pole, second)
    path = table("loop.dat", "frequency", SWEEP, t=loop, acl=closed_loop(loop))
    cli("loop", path).assert_failed("negative-feedback")

    result = cli("loop", path, "--integrator")
    assert result.code == 0, result.stderr
    crossover = bisect(lambda f: abs(complex(integrator_loop(f, gain, pole, second))) - 1, 1e2, 1e12)
    phase = -180 + math.degrees(math.atan(crossover / pole) - math.atan(crossover / second))
    assert 60 < 180 + phase < 80
    assert result.figures["pm_deg"] == pytest.approx(180 + phase, abs=0.05)
    assert result.figures["ugf_hz"] == pytest.approx(crossover, rel=1e-3)


def test_integrator_left_pole_unchanged(table, cli):
    # with the pole left of zero the option must give the plain figures
    loop = pole_loop(SWEEP, 4e3, [20.0, 6e6])
    path = table("loop.dat", "frequency", SWEEP, t=loop, acl=closed_loop(loop))
    plain = cli("loop", path)
    assert plain.code == 0, plain.stderr
    assert cli("loop", path, "--integrator").figures == plain.figures


def test_integrator_inverted_loop_fails(table, cli):
    loop = pole_loop(SWEEP, 4e3, [20.0, 6e6])
    path = table("loop.dat", "frequency", SWEEP, t=-loop, acl=closed_loop(loop))
    cli("loop", path, "--integrator").assert_failed("integrating loop must lag")


# ---------------------------------------------------------------------------
# Sign, names and failures
# ---------------------------------------------------------------------------

def test_inverted_loop_fails(table, cli):
    loop = pole_loop(SWEEP, 1e4, [100.0, 1.2e6])
    path = table("loop.dat", "frequency", SWEEP, t=-loop, acl=closed_loop(loop))
    cli("loop", path).assert_failed("negative-feedback")


def test_conjugate_loop_fails(table, cli):
    loop = pole_loop(SWEEP, 1e4, [100.0, 1.2e6])
    path = table("loop.dat", "frequency", SWEEP, t=np.conj(loop), acl=closed_loop(loop))
    cli("loop", path).assert_failed("leads by")


def test_reciprocal_loop_fails(table, cli):
    loop = pole_loop(SWEEP, 1e4, [100.0, 1.2e6])
    path = table("loop.dat", "frequency", SWEEP, t=1 / loop, acl=closed_loop(loop))
    cli("loop", path).assert_failed("not above 1")


def test_no_crossover_fails(table, cli):
    frequency = np.logspace(0, 4, 41)
    loop = pole_loop(frequency, 1e4, [100.0, 1.2e6])
    path = table("loop.dat", "frequency", frequency, t=loop, acl=closed_loop(loop))
    cli("loop", path).assert_failed("never falls through 1")


def test_no_bandwidth_fails(table, cli):
    loop = pole_loop(SWEEP, 1e4, [100.0, 1.2e6])
    path = table("loop.dat", "frequency", SWEEP, t=loop, acl=np.full(len(SWEEP), 3 + 0j))
    cli("loop", path).assert_failed("never falls 3 dB")


def test_named_vectors_and_run_folder(table, cli, tmp_path):
    loop = pole_loop(SWEEP, 1e4, [100.0, 1.2e6])
    table("named.dat", "frequency", SWEEP, tian=loop, closed=closed_loop(loop))
    result = cli("loop", "named.dat", "--t", "tian", "--acl", "closed", signoff_dir=tmp_path)
    assert result.code == 0, result.stderr
    assert set(result.figures) == {"pm_deg", "gm_db", "ugf_hz", "bw_khz"}
    assert cli("loop", "$SIGNOFF_DIR/named.dat", "--t", "tian", "--acl", "closed",
               signoff_dir=tmp_path).figures == result.figures
    cli("loop", "named.dat", signoff_dir=tmp_path).assert_failed("no vector t")


def test_missing_file_fails(cli, tmp_path):
    cli("loop", tmp_path / "absent.dat").assert_failed("no such file")


def test_garbled_file_fails(cli, tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" frequency       t               t\n"
                    " 1.0e+00  3.0e+03  0.0e+00\n"
                    " 2.0e+00  2.9e+03 -1.0e+0#\n")
    cli("loop", path).assert_failed("cannot read")


def test_too_few_points_fail(table, cli):
    frequency = np.array([1.0, 1e9])
    loop = pole_loop(frequency, 1e4, [100.0, 1.2e6])
    path = table("loop.dat", "frequency", frequency, t=loop, acl=closed_loop(loop))
    cli("loop", path).assert_failed("at least 3")


def test_unstable_loop_reports_negative_margin(table, cli):
    # phase is past -180 at the crossover, so gm_db is taken there (0 dB)
    gain, poles = 3e4, [300.0, 1e6, 3e6]
    loop = pole_loop(SWEEP, gain, poles)
    path = table("loop.dat", "frequency", SWEEP, t=loop, acl=closed_loop(loop))
    result = cli("loop", path)
    assert result.code == 0, result.stderr
    _, margin, _, _ = analytic(gain, poles)
    assert margin < -5
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert result.figures["gm_db"] == 0
