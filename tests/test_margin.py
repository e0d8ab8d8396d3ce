# ------------------------------------------------------------------------------
# test_margin.py   start-up margin on a tank of known admittance
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.margin import (MarginError, Point, least, measure_point, pair_conductance,
                            read_sweep, report, resonance, value_at)

CASES = Path(__file__).parent / "cases"

# rlc_margin.sp
INDUCTANCE  = 3e-9      # H
SERIES      = 3.0       # Ohm
CAPACITANCE = 1.4e-12   # F
PARALLEL    = 1e3       # Ohm
NEGATIVE    = 4e-3      # S


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("margin")
    shutil.copy(CASES / "rlc_margin.sp", folder)
    run = subprocess.run(["ngspice", "-b", "rlc_margin.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return read_sweep(folder / "rlc_margin.dat")


def write_sweep(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_tank_of_known_margin(sweep):
    # The series coil's susceptance cancels C where R^2 + (w L)^2 = L / C,
    # and its conductance there is R C / L.
    omega = math.sqrt(1 / (INDUCTANCE * CAPACITANCE) - (SERIES / INDUCTANCE) ** 2)
    coil = SERIES * CAPACITANCE / INDUCTANCE
    loss = 1 / PARALLEL + coil

    point = measure_point(7, 1.5, sweep, [2 * NEGATIVE, 2 * NEGATIVE])
    assert point.frequency == pytest.approx(omega / (2 * math.pi), rel=1e-5)
    assert point.pair == pytest.approx(NEGATIVE, rel=1e-9)
    assert point.net == pytest.approx(loss - NEGATIVE, rel=1e-4)
    assert point.loss == pytest.approx(loss, rel=1e-4)
    assert point.margin == pytest.approx(NEGATIVE / loss, rel=1e-4)
    assert point.coil == pytest.approx(coil, rel=1e-4)
    assert point.coil_share_pct == pytest.approx(100 * coil / loss, rel=1e-4)


def test_resonance_passes_over_a_pole():
    frequency = np.linspace(1e9, 3e9, 21)
    susceptance = frequency - 2.05e9
    susceptance[frequency > 2.75e9] = -1.0
    assert resonance(frequency, susceptance) == pytest.approx(2.05e9)


@pytest.mark.parametrize("gm", [(8e-3, 8e-3), (6e-3, 10e-3), (10e-3, 6e-3), (4e-3,) * 4])
def test_pair_is_a_quarter_of_the_total_gm(gm):
    assert pair_conductance(gm) == pytest.approx(4e-3)


def test_value_inside_the_sweep_only():
    frequency = np.array([1e9, 2e9, 3e9])
    assert value_at(frequency, [1.0, 3.0, 2.0], 1.5e9) == pytest.approx(2.0)
    with pytest.raises(MarginError):
        value_at(frequency, [1.0, 3.0, 2.0], 3.1e9)


# ------------------------------------------------------------------------------
# Worst point
# ------------------------------------------------------------------------------

LOW  = Point(7, 1.5, 2.13e9, -0.1e-3, 4.5e-3, 3.9e-3)     # margin 1.02, coil 88 %
HIGH = Point(0, 0.3, 2.55e9, -1.3e-3, 4.5e-3, 2.2e-3)     # margin 1.41, coil 69 %


@pytest.mark.parametrize("points", [[LOW, HIGH], [HIGH, LOW]])
def test_least_in_either_order(points):
    assert least(points, lambda point: point.margin) is LOW
    assert least(points, lambda point: point.coil_share_pct) is HIGH
    lines = report(points)
    assert f"startup_margin_min = {LOW.margin:.3f}" in lines
    assert f"startup_coil_share_min_pct = {HIGH.coil_share_pct:.1f}" in lines
    assert "least margin at band 7, vctrl 1.50 V" in lines


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_no_crossing_fails():
    frequency = np.linspace(1e9, 3e9, 21)
    with pytest.raises(MarginError, match="does not rise"):
        resonance(frequency, frequency * 1e-12 + 1e-3)
    with pytest.raises(MarginError, match="does not rise"):
        resonance(frequency, -frequency * 1e-12)


def test_several_crossings_fail():
    frequency = np.linspace(1e9, 3e9, 201)
    with pytest.raises(MarginError, match="3 times"):
        resonance(frequency, np.sin(frequency / 1e8))


def test_sweep_that_misses_resonance_fails(sweep):
    frequency, tank_g, tank_b, coil_g = sweep
    keep = frequency > 2.6e9
    with pytest.raises(MarginError):
        measure_point(0, 0.3, (frequency[keep], tank_g[keep], tank_b[keep], coil_g[keep]),
                      [8e-3, 8e-3])


@pytest.mark.parametrize("gm", [[8e-3], [8e-3, -8e-3], [8e-3, float("nan")], []])
def test_bad_pair_fails(gm):
    with pytest.raises(MarginError):
        pair_conductance(gm)


def test_loss_not_positive_fails(sweep):
    # a pair of 1 mS read where the tank nets -1.6 mS leaves a negative loss
    with pytest.raises(MarginError, match="not positive"):
        measure_point(7, 1.5, sweep, [2e-3, 2e-3])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MarginError, match="no such file"):
        read_sweep(tmp_path / "ac_band0_300mv.dat")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    write_sweep(path, ("frequency", "tank_g", "tank_b"),
                [("1e9", "1e-3", "-1e-3"), ("2e9", "1e-3", "1e-3")])
    with pytest.raises(MarginError, match="coil_g"):
        read_sweep(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    write_sweep(path, ("frequency", "tank_g", "tank_b", "coil_g"),
                [("1e9", "1e-3", "-1e-3", "1e-3"), ("2e9", "1x-3", "1e-3", "1e-3")])
    with pytest.raises(MarginError, match="non-numeric"):
        read_sweep(path)
