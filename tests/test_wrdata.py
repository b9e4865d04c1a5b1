# ---------------------------------------------------------------------------
# test_wrdata.py   Reader checks on ngspice and hand-made tables
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import MeasureError
from measure import wrdata

BOLTZMANN = 1.38064852e-23
KELVIN = 300.15


def three_pole_loop(frequency):
    s = 1j * frequency
    return 1000 / ((1 + s / 1e3) * (1 + s / 2e6) * (1 + s / 20e6))


# ---------------------------------------------------------------------------
# Tables written by ngspice
# ---------------------------------------------------------------------------

def test_ac_table_pairs_complex_columns(cases):
    data = wrdata.read(str(cases / "loop_ac.dat"))
    assert list(data) == ["frequency", "t", "acl", "mag"]
    assert np.iscomplexobj(data["t"]) and np.iscomplexobj(data["acl"])
    assert not np.iscomplexobj(data["mag"]) and not np.iscomplexobj(data["frequency"])
    assert len(data["frequency"]) == 201

    expected = three_pole_loop(data["frequency"])
    assert np.allclose(data["t"], expected, rtol=1e-6, atol=0)
    assert np.allclose(data["acl"], 3 * expected / (1 + expected), rtol=1e-6, atol=0)
    assert np.allclose(data["mag"], np.abs(data["t"]), rtol=1e-7, atol=0)


def test_tran_table(cases):
    data = wrdata.read(str(cases / "sine_tran.dat"))
    assert list(data) == ["time", "v(out)"]
    time = data["time"]
    omega = 6283.1853
    expected = (np.sin(omega * time) + 0.01 * np.sin(2 * omega * time)
                + 0.003 * np.sin(3 * omega * time + 0.5))
    assert time[0] == 0 and time[-1] == pytest.approx(3e-3)
    assert np.allclose(data["v(out)"], expected, rtol=0, atol=1e-7)
    assert wrdata.vector(data, "out", "sine_tran.dat") is data["v(out)"]


def test_noise_table(cases):
    data = wrdata.read(str(cases / "rc_noise.dat"))
    assert list(data) == ["frequency", "onoise_spectrum"]
    frequency = data["frequency"]
    pole = 1 / (2 * math.pi * 10e3 * 1.5915494e-9)
    expected = math.sqrt(4 * BOLTZMANN * KELVIN * 10e3) / np.abs(1 + 1j * frequency / pole)
    assert np.allclose(data["onoise_spectrum"], expected, rtol=1e-5, atol=0)


# ---------------------------------------------------------------------------
# Hand-made tables
# ---------------------------------------------------------------------------

def test_complex_then_real_order(table):
    frequency = np.array([1.0, 2.0, 3.0])
    path = table("mixed.dat", "frequency", frequency,
                 a=np.array([1 + 2j, 3 - 4j, -5 + 6j]), b=np.array([7.0, 8.0, 9.0]),
                 c=np.array([0.5j, -0.25j, 1 + 0j]))
    data = wrdata.read(str(path))
    assert list(data) == ["frequency", "a", "b", "c"]
    assert np.array_equal(data["a"], [1 + 2j, 3 - 4j, -5 + 6j])
    assert np.array_equal(data["b"], [7.0, 8.0, 9.0])
    assert np.array_equal(data["c"], [0.5j, -0.25j, 1 + 0j])


def test_long_names_and_trailing_blank_line(tmp_path):
    path = tmp_path / "long.dat"
    path.write_text(
        " frequency       v(really_long_node_name_here) v(really_long_node_name_here) acl            \n"
        " 1.00000000e+01  4.99507006e-01 -1.56924754e-02  1.49852102e+00 \n"
        " 1.00000000e+02  4.55084919e-01 -1.42969144e-01  1.36525476e+00 \n\n")
    data = wrdata.read(str(path))
    assert data["v(really_long_node_name_here)"][1] == pytest.approx(0.455084919 - 0.142969144j)
    assert data["acl"][0] == pytest.approx(1.49852102)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wrdata.read(str(tmp_path / "absent.dat"))


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n\n", "empty file"),
    (" time            v(out)\n", "no data"),
    (" 0.0  1.0\n 1.0  2.0\n", "wr_vecnames"),
    (" time  v(out)\n 0.0  1.0\n 1.0\n", "1 fields"),
    (" time  v(out)\n 0.0  1.0\n 1.0  2.0  3.0\n", "3 fields"),
    (" time  v(out)\n 0.0  1.0\n 1.0  2.0x\n", "cannot read"),
    (" time  v(out)\n 0.0  1.0\n\n 1.0  2.0\n", "0 fields"),
    (" time  v(out)\n 0.0  nan\n", "non-finite"),
    (" time  v(out)\n 0.0  inf\n", "non-finite"),
    (" frequency  t  t  frequency  m\n 1 2 3 1 4\n", "appears twice"),
    (" time  v(out) * 2  v(in)\n 0.0  1.0  2.0\n", "fields"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message.replace("(", r"\(").replace("*", r"\*")):
        wrdata.read(str(path))


def test_scale_checks(table):
    path = table("scale.dat", "time", [0.0, 1.0, 1.0, 2.0], out=[0.0, 1.0, 2.0, 3.0])
    data = wrdata.read(str(path))
    with pytest.raises(MeasureError, match="does not increase"):
        wrdata.scale(data, "time", str(path))
    with pytest.raises(MeasureError, match="frequency is needed"):
        wrdata.scale(data, "frequency", str(path))
    with pytest.raises(MeasureError, match="at least 9"):
        wrdata.scale(data, "time", str(path), minimum_points=9)


def test_vector_lookup(table):
    path = table("look.dat", "frequency", [1.0, 2.0], t=[1 + 1j, 2 + 2j], m=[1.0, 2.0])
    data = wrdata.read(str(path))
    assert wrdata.vector(data, "t", "x", complex_expected=True) is data["t"]
    with pytest.raises(MeasureError, match="is real"):
        wrdata.vector(data, "m", "x", complex_expected=True)
    with pytest.raises(MeasureError, match="is complex"):
        wrdata.vector(data, "t", "x")
    with pytest.raises(MeasureError, match="no vector acl"):
        wrdata.vector(data, "acl", "x")
    with pytest.raises(MeasureError, match="no vector frequency"):
        wrdata.vector(data, "frequency", "x")
