# ---------------------------------------------------------------------------
# test_noise.py   Integrated noise against white and 1/f densities
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.noise import band_power

BOLTZMANN = 1.38064852e-23
KELVIN = 300.15


# ---------------------------------------------------------------------------
# Known integrals
# ---------------------------------------------------------------------------

def test_white_density(table, cli):
    # 100 nV/rtHz over 100 Hz to 100 kHz is 31.607 uVrms
    frequency = np.logspace(0, 6, 31)
    path = table("noise.dat", "frequency", frequency, onoise_spectrum=np.full(31, 100e-9))
    result = cli("noise", path)
    assert result.code == 0, result.stderr
    assert result.figures["out_uvrms"] == pytest.approx(100e-9 * math.sqrt(99900) * 1e6, rel=1e-5)
    assert list(result.figures) == ["out_uvrms"]


def test_flicker_density(table, cli):
    # 1 uV/rtHz at 1 Hz falling as 1/sqrt(f), integral 1e-12 ln(1000)
    frequency = np.logspace(0, 6, 13)
    density = 1e-6 / np.sqrt(frequency)
    path = table("noise.dat", "frequency", frequency, onoise_spectrum=density)
    result = cli("noise", path)
    assert result.code == 0, result.stderr
    assert result.figures["out_uvrms"] == pytest.approx(math.sqrt(1e-12 * math.log(1000)) * 1e6, rel=1e-5)


def test_band_edges_between_points(table, cli):
    # points off the band edges, the band given on the command line
    frequency = np.array([3.0, 37.0, 450.0, 5.2e3, 61e3, 3.1e5])
    density = 2e-6 / frequency ** 0.75
    path = table("noise.dat", "frequency", frequency, onoise_spectrum=density)
    result = cli("noise", path, "--fmin", 200, "--fmax", 20e3)
    assert result.code == 0, result.stderr
    # integral of 4e-12 f^-1.5 from 200 Hz to 20 kHz
    power = 4e-12 * 2 * (200 ** -0.5 - 20e3 ** -0.5)
    assert result.figures["out_uvrms"] == pytest.approx(math.sqrt(power) * 1e6, rel=1e-6)


def test_white_plus_flicker(table, cli):
    # 20 nV/rtHz white with a 2 kHz corner on a dense grid
    frequency = np.logspace(1, 6, 251)
    white, corner = 20e-9, 2e3
    density = white * np.sqrt(1 + corner / frequency)
    path = table("noise.dat", "frequency", frequency, onoise_spectrum=density)
    result = cli("noise", path)
    assert result.code == 0, result.stderr
    power = white ** 2 * (99900 + corner * math.log(1000))
    assert result.figures["out_uvrms"] == pytest.approx(math.sqrt(power) * 1e6, rel=1e-4)


def test_zero_density_segment():
    # trapezoid where the density touches zero
    frequency = np.array([100.0, 1e3, 2e3])
    power = np.array([0.0, 4e-14, 4e-14])
    assert band_power(frequency, power, 100.0, 2e3) == pytest.approx(
        0.5 * 4e-14 * 900 + 4e-14 * 1e3, rel=1e-12)


def test_density_is_squared(table, cli):
    # doubling the density doubles the rms, not its square
    frequency = np.logspace(0, 6, 31)
    figures = []
    for density in (50e-9, 100e-9):
        path = table(f"noise{density:g}.dat", "frequency", frequency,
                     onoise_spectrum=np.full(31, density))
        figures.append(cli("noise", path).figures["out_uvrms"])
    assert figures[1] / figures[0] == pytest.approx(2.0, rel=1e-6)


def test_ngspice_rc_table(cases, cli):
    # cases.sp: 10 kOhm thermal noise through a 10 kHz pole
    result = cli("noise", cases / "rc_noise.dat")
    assert result.code == 0, result.stderr
    pole = 1 / (2 * math.pi * 10e3 * 1.5915494e-9)
    power = 4 * BOLTZMANN * KELVIN * 10e3 * pole * (math.atan(100e3 / pole) - math.atan(100 / pole))
    assert result.figures["out_uvrms"] == pytest.approx(math.sqrt(power) * 1e6, rel=1e-3)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop", [(200.0, 1e6), (1.0, 50e3)])
def test_band_not_covered_fails(table, cli, start, stop):
    frequency = np.logspace(math.log10(start), math.log10(stop), 41)
    path = table("noise.dat", "frequency", frequency, onoise_spectrum=np.full(41, 1e-8))
    cli("noise", path).assert_failed("do not cover")


def test_negative_density_fails(table, cli):
    frequency = np.logspace(0, 6, 31)
    density = np.full(31, 1e-8)
    density[12] = -1e-9
    path = table("noise.dat", "frequency", frequency, onoise_spectrum=density)
    cli("noise", path).assert_failed("negative")


def test_reversed_band_fails(table, cli):
    frequency = np.logspace(0, 6, 31)
    path = table("noise.dat", "frequency", frequency, onoise_spectrum=np.full(31, 1e-8))
    cli("noise", path, "--fmin", 1e5, "--fmax", 100).assert_failed("must be above")


def test_wrong_vector_fails(table, cli):
    frequency = np.logspace(0, 6, 31)
    path = table("noise.dat", "frequency", frequency, inoise_spectrum=np.full(31, 1e-8))
    cli("noise", path).assert_failed("no vector onoise_spectrum")


def test_missing_file_fails(cli, tmp_path):
    cli("noise", tmp_path / "absent.dat").assert_failed("no such file")


def test_garbled_file_fails(cli, tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" frequency       onoise_spectrum\n"
                    " 1.00000000e+01  1.28748008e-08\n"
                    " 1.12201845e+01  -nan\n")
    cli("noise", path).assert_failed("non-finite")


# ---------------------------------------------------------------------------
# Contributor list
# ---------------------------------------------------------------------------

# shares of contributors_agree.txt: two pair devices, divider body and
# head, the DAC resistor, and one switch with a nan share
AGREE_UVRMS = math.sqrt(2 * 20.0 ** 2 + 30.0 ** 2 + 2.0 ** 2 + 12.0 ** 2)


@pytest.fixture
def white_table(table):
    frequency = np.logspace(0, 6, 31)
    return table("noise.dat", "frequency", frequency, onoise_spectrum=np.full(31, 100e-9))


def with_total(cases, tmp_path, factor):
    """contributors_agree.txt with ngspice's total scaled by factor."""
    lines = (cases / "contributors_agree.txt").read_text().splitlines()
    for index, line in enumerate(lines):
        name, _, value = line.partition(" = ")
        if name == "onoise_total":
            lines[index] = f"{name} = {float(value) * factor:.10e}"
    path = tmp_path / f"contributors{factor:g}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_shares_agree(white_table, cases, cli):
    result = cli("noise", white_table, "--contributors", cases / "contributors_agree.txt")
    assert result.code == 0, result.stderr
    assert list(result.figures) == ["out_uvrms", "share_uvrms", "nan_shares"]
    assert result.figures["out_uvrms"] == pytest.approx(100e-9 * math.sqrt(99900) * 1e6, rel=1e-5)
    assert result.figures["share_uvrms"] == pytest.approx(AGREE_UVRMS, rel=1e-5)
    assert result.figures["nan_shares"] == 1
    assert result.notes == ["note: nan shares: xdut.xbias.xms4"]


def test_total_below_shares_fails(white_table, cases, cli):
    # a switch on the signal path pulls ngspice's total 3 % below the shares
    result = cli("noise", white_table, "--contributors", cases / "contributors_low.txt")
    result.assert_failed("finite shares add up to 42.99 uVrms")
    assert "+3.09 %" in result.stderr
    assert "xdut.xbias.xms4" in result.stderr


@pytest.mark.parametrize("factor, passes", [(0.991, True), (1.009, True), (0.989, False), (1.011, False)])
def test_share_tolerance(white_table, cases, tmp_path, cli, factor, passes):
    path = with_total(cases, tmp_path, factor)
    result = cli("noise", white_table, "--contributors", path)
    if passes:
        assert result.code == 0, result.stderr
    else:
        result.assert_failed("at most 1 %")


def test_contributors_in_signoff_dir(white_table, cases, cli):
    # the post line's relative names are taken in $SIGNOFF_DIR
    result = cli("noise", white_table, "--contributors", "contributors_agree.txt",
                 signoff_dir=cases)
    assert result.code == 0, result.stderr
    assert result.figures["nan_shares"] == 1


def test_without_contributors_says_so(white_table, cli):
    result = cli("noise", white_table)
    assert result.code == 0, result.stderr
    assert result.notes == ["note: no contributor list given, device shares not checked"]


def test_missing_contributors_fails(white_table, tmp_path, cli):
    result = cli("noise", white_table, "--contributors", tmp_path / "contributors.txt")
    result.assert_failed("no such file")


def test_cut_contributors_fails(white_table, cases, cli):
    # contributors_cut.txt ends in the middle of a name
    result = cli("noise", white_table, "--contributors", cases / "contributors_cut.txt")
    result.assert_failed("contributors_cut.txt:71: not a line of the form name = value")


@pytest.mark.parametrize("text, fragment", [
    ("", "empty file"),
    ("onoise_total = 4e-05\nonoise_rdac = 4e-05 V\n", "cannot read"),
    ("onoise_total = 4e-05\nonoise_total_rdac 4e-05\n", "not a line of the form"),
    ("onoise_total_rdac = 4e-05\n", "no onoise_total"),
    ("onoise_total = 4e-05\n", "no device shares"),
    ("onoise_total = -nan\nonoise_total_rdac = 4e-05\n", "onoise_total is nan"),
    ("onoise_total = 4e-05\nonoise_total_rdac = inf\n", "onoise_total_rdac is inf"),
    ("onoise_total = 4e-05\nonoise_total_rdac = -4e-05\n", "onoise_total_rdac is -4e-05"),
    ("onoise_total = 4e-05\nonoise_total_rdac = 4e-05\nonoise_total_rdac = 4e-05\n", "appears twice"),
    ("onoise_total = 4e-05\nonoise_total_rdac = -nan\n", "finite shares add up to 0 uVrms"),
])
def test_garbled_contributors_fail(white_table, tmp_path, cli, text, fragment):
    path = tmp_path / "contributors.txt"
    path.write_text(text)
    cli("noise", white_table, "--contributors", path).assert_failed(fragment)
