# ------------------------------------------------------------------------------
# test_coil.py   differential reduction of coil Touchstone files
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import touchstone

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
F0 = 2.44e9


def case(name):
    return os.path.join(CASES, name)


def write_s2p(path, frequency, s, z0=50.0):
    rows = ["# Hz S RI R %g" % z0]
    for f, matrix in zip(frequency, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        rows.append("%.6e " % f + " ".join("%.12e %.12e" % (v.real, v.imag) for v in values))
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return str(path)


def two_port(frequency, series, shunt1=None, z0=50.0):
    # series impedance between the ports, optional shunt admittance at port 1
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    for index, f in enumerate(frequency):
        z = series(f)
        y1 = shunt1(f) if shunt1 else 0.0
        abcd = np.array([[1, z], [y1, 1 + y1 * z]])
        a, b, c, d = abcd.ravel()
        denominator = a + b / z0 + c * z0 + d
        s[index] = np.array([[a + b / z0 - c * z0 - d, 2 * (a * d - b * c)],
                             [2, -a + b / z0 - c * z0 + d]]) / denominator
    return s


def series_rl(f):
    return 2.0 + 1j * 2 * math.pi * f * 3e-9


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_series_rl_case():
    figures = touchstone.coil_figures(touchstone.read_network(case("coil_series_rl.s2p")), F0)
    reactance = 2 * math.pi * F0 * 3e-9
    assert figures["ldiff"] == pytest.approx(3e-9, rel=1e-6)
    assert figures["q_diff"] == pytest.approx(reactance / 2.0, rel=1e-6)
    assert figures["rp"] == pytest.approx((4.0 + reactance ** 2) / 2.0, rel=1e-6)
    assert figures["srf"] is None


def test_interpolates_between_points(tmp_path):
    frequency = np.linspace(1e9, 4e9, 7)
    path = write_s2p(tmp_path / "coarse.s2p", frequency, two_port(frequency, series_rl))
    figures = touchstone.coil_figures(touchstone.read_network(path), F0)
    assert figures["ldiff"] == pytest.approx(3e-9, rel=1e-6)
    assert figures["q_diff"] == pytest.approx(2 * math.pi * F0 * 3e-9 / 2.0, rel=1e-6)


def test_other_reference_impedance(tmp_path):
    frequency = np.linspace(1e9, 4e9, 7)
    path = write_s2p(tmp_path / "z75.s2p", frequency, two_port(frequency, series_rl, z0=75.0), z0=75.0)
    figures = touchstone.coil_figures(touchstone.read_network(path), F0)
    assert figures["ldiff"] == pytest.approx(3e-9, rel=1e-6)


def test_self_resonance_and_capacitance(tmp_path):
    inductance, resistance, capacitance = 3e-9, 2.0, 100e-15

    def tank(f):
        omega = 2 * math.pi * f
        branch = resistance + 1j * omega * inductance
        return 1 / (1 / branch + 1j * omega * capacitance)

    frequency = np.linspace(0.1e9, 20e9, 1991)
    path = write_s2p(tmp_path / "tank.s2p", frequency, two_port(frequency, tank))
    figures = touchstone.coil_figures(touchstone.read_network(path), F0)
    expected = math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * math.pi)
    assert figures["srf"] == pytest.approx(expected, rel=2e-3)
    assert figures["cdiff"] == pytest.approx(capacitance, rel=0.03)
    assert figures["ldiff"] == pytest.approx(inductance / (1 - (2 * math.pi * F0) ** 2 * inductance * capacitance),
                                             rel=0.01)


# ------------------------------------------------------------------------------
# Port order
# ------------------------------------------------------------------------------

def test_swapped_ports_agree(tmp_path):
    frequency = np.linspace(0.5e9, 10e9, 96)

    def shunt(f):
        return 1j * 2 * math.pi * f * 200e-15

    s = two_port(frequency, series_rl, shunt1=shunt)
    swapped = s[:, ::-1, ::-1]
    assert not np.allclose(s[:, 0, 0], s[:, 1, 1])

    direct = touchstone.coil_figures(touchstone.read_network(write_s2p(tmp_path / "a.s2p", frequency, s)), F0)
    reverse = touchstone.coil_figures(touchstone.read_network(write_s2p(tmp_path / "b.s2p", frequency, swapped)), F0)
    for key in ("ldiff", "q_diff", "rp", "cdiff"):
        assert direct[key] == pytest.approx(reverse[key], rel=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["coil_truncated.s2p", "coil_garbled.s2p", "coil_missing.s2p"])
def test_bad_file_raises(name):
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.read_network(case(name))


def test_not_two_port(tmp_path):
    one_port = tmp_path / "one.s1p"
    one_port.write_text("# Hz S RI R 50\n1e9 0.1 0.2\n2e9 0.2 0.3\n")
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.read_network(str(one_port))

    three_port = tmp_path / "three.s3p"
    row = " ".join(["0.1 0.0"] * 3)
    three_port.write_text("# Hz S RI R 50\n" + "".join(f"{f} {row}\n{row}\n{row}\n" for f in (1e9, 2e9)))
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.read_network(str(three_port))


def test_frequency_outside_span():
    network = touchstone.read_network(case("coil_series_rl.s2p"))
    for freq in (0.4e9, 10.5e9):
        with pytest.raises(touchstone.TouchstoneError):
            touchstone.coil_figures(network, freq)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.touchstone", *args],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_figures():
    result = run_cli(case("coil_series_rl.s2p"), "--freq", "2.44e9")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ldiff_nh"]) == pytest.approx(3.0, abs=1e-3)
    assert float(figures["q_diff"]) == pytest.approx(22.9965, abs=1e-3)
    assert float(figures["srf_min_ghz"]) == pytest.approx(10.0)
    assert "srf_ghz" not in figures


@pytest.mark.parametrize("name", ["coil_truncated.s2p", "coil_garbled.s2p", "coil_missing.s2p"])
def test_cli_fails_on_bad_file(name):
    result = run_cli(case(name), "--freq", "2.44e9")
    assert result.returncode != 0
    assert "ldiff_nh" not in result.stdout


def test_cli_fails_outside_span():
    result = run_cli(case("coil_series_rl.s2p"), "--freq", "20e9")
    assert result.returncode != 0
