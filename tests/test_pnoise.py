# ------------------------------------------------------------------------------
# test_pnoise.py   ISF and phase-noise estimate against Leeson
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import isf, noise, pnoise
from measure.waveform import cycle_amplitude, read_columns

CASES       = Path(__file__).parent / "cases"
RESISTANCE  = 460.0       # Ohm
CAPACITANCE = 1.42e-12    # F
OFFSET      = 1e6         # Hz
CHARGE      = 14e-15      # C, 1 % of C V
START       = 5e-9        # s, first pulse


class Tank:
    """rlc_tank.sp in its own folder, rerun with a new injection include."""

    def __init__(self, folder):
        self.folder = folder
        for deck in ("rlc_tank.sp", "rlc_noise.sp"):
            shutil.copy(CASES / deck, folder)

    def ngspice(self, deck):
        run = subprocess.run(["ngspice", "-b", deck], cwd=self.folder,
                             capture_output=True, text=True, timeout=120)
        assert run.returncode == 0, run.stdout + run.stderr

    def transient(self, source):
        (self.folder / "rlc_inject.inc").write_text(source)
        self.ngspice("rlc_tank.sp")
        return read_columns(self.folder / "rlc_tank.dat", ["time", "v(tank)"])


@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    return Tank(tmp_path_factory.mktemp("rlc"))


@pytest.fixture(scope="module")
def reference(tank):
    return tank.transient("Iinj 0 tank 0\n")


@pytest.fixture(scope="module")
def resistor(tank):
    tank.ngspice("rlc_noise.sp")
    result = noise.read_noise(tank.folder / "rlc_noise.dat")
    density = noise.sum_members(result, {"r1": "tank"})["tank"]
    white = noise.density_at(result.frequency, density, 50e6)
    at_offset = noise.density_at(result.frequency, density, OFFSET)
    return pnoise.Source("tank", "tank", white, at_offset)


def injected(tank, reference, charge, order=None):
    time, voltage = reference
    plan = isf.plan(time, voltage, START, order=order)
    run = tank.transient(isf.pwl_source("Iinj", "tank", plan.times, charge))
    return plan, run


def leeson(reference):
    # L = kT / (R C^2 V^2 (2 pi offset)^2), V the peak tank amplitude
    time, voltage = reference
    _, amplitude = cycle_amplitude(time, voltage)
    kt = noise.BOLTZMANN * (27 + noise.KELVIN)
    value = kt / (RESISTANCE * CAPACITANCE ** 2 * np.mean(amplitude) ** 2 * (2 * math.pi * OFFSET) ** 2)
    return 10 * math.log10(value)


def estimate_dbc(source, sensitivity):
    return pnoise.estimate([source], {"tank": sensitivity}, OFFSET).total_dbc


# ------------------------------------------------------------------------------
# Against Leeson
# ------------------------------------------------------------------------------

def test_resistor_noise_from_noise_run(resistor):
    assert resistor.white == pytest.approx(noise.thermal_current(RESISTANCE), rel=1e-3, abs=0)
    assert resistor.at_offset == pytest.approx(noise.thermal_current(RESISTANCE), rel=1e-3, abs=0)


def test_isf_shape(tank, reference):
    # a sine tank has s = cos(phase) / (C V) with phase 0 at the rising crossing
    plan, run = injected(tank, reference, CHARGE)
    result = isf.measure(*reference, *run, plan, CHARGE)
    scale = CAPACITANCE * 1.0
    assert np.allclose(result.sensitivity * scale, np.cos(result.phases), atol=0.02)
    assert result.rms * scale == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert abs(result.dc * scale) < 0.01


@pytest.mark.parametrize("charge, order", [
    (CHARGE, None),
    (2 * CHARGE, None),
    (CHARGE, list(reversed(range(16)))),
], ids=["charge", "double_charge", "reversed_phases"])
def test_estimate_matches_leeson(tank, reference, resistor, charge, order):
    plan, run = injected(tank, reference, charge, order)
    result = isf.measure(*reference, *run, plan, charge)
    assert estimate_dbc(resistor, result) == pytest.approx(leeson(reference), abs=0.5)


def test_wrong_charge_disagrees(tank, reference, resistor):
    # the pulses carried CHARGE, but twice that is declared, as if qmax doubled
    plan, run = injected(tank, reference, CHARGE)
    result = isf.measure(*reference, *run, plan, 2 * CHARGE)
    assert abs(estimate_dbc(resistor, result) - leeson(reference)) > 3


def test_flicker_weight_uses_dc():
    # a dc of half the rms splits the weight 3:1 between floor and offset
    sensitivity = isf.Isf(np.zeros(1), np.zeros(1), rms=2e11, dc=1e11)
    white, at_offset = 1e-23, 5e-23
    omega = 2 * math.pi * OFFSET
    expected = ((4e22 - 1e22) * white + 1e22 * at_offset) / (2 * omega ** 2)
    source = pnoise.Source("pair", "tank", white, at_offset)
    assert pnoise.estimate([source], {"tank": sensitivity}, OFFSET).total == pytest.approx(expected, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Shares, printout and bad input
# ------------------------------------------------------------------------------

def test_shares_and_report():
    sensitivity = isf.Isf(np.zeros(1), np.zeros(1), rms=5e11, dc=0.0)
    sources = [pnoise.Source("coil", "tank", 3e-23, 3e-23), pnoise.Source("pair", "tank", 1e-23, 1e-23)]
    result = pnoise.estimate(sources, {"tank": sensitivity}, OFFSET)
    assert result.share_pct("coil") == pytest.approx(75.0)
    assert result.share_pct("pair") == pytest.approx(25.0)
    lines = pnoise.report(result)
    assert lines[0].startswith("note:") and "estimate" in lines[0] and "=" not in lines[0]
    assert f"pn_1mhz_dbc = {result.total_dbc:.2f}" in lines


def test_fm_noise_of_loop_filter_resistor():
    # 200 MHz/V through 10 kOhm gives about -114.8 dBc/Hz at 1 MHz
    value = pnoise.fm_noise(200e6, pnoise.resistor_voltage(10e3), OFFSET)
    assert 10 * math.log10(value) == pytest.approx(-114.8, abs=0.1)


def test_source_without_isf_fails():
    source = pnoise.Source("tail", "tap", 1e-23, 1e-23)
    sensitivity = isf.Isf(np.zeros(1), np.zeros(1), rms=5e11, dc=0.0)
    with pytest.raises(pnoise.PnoiseError, match="tap"):
        pnoise.estimate([source], {"tank": sensitivity}, OFFSET)


def test_plan_needs_a_long_enough_run(reference):
    time, voltage = reference
    keep = time < 100e-9
    with pytest.raises(isf.IsfError):
        isf.plan(time[keep], voltage[keep], START)


def test_plan_spacing_and_phases(reference):
    plan = isf.plan(*reference, START)
    assert np.all(np.diff(plan.times) >= isf.SPACING)
    assert np.allclose(plan.phases, 2 * math.pi * np.arange(16) / 16)
    assert plan.period == pytest.approx(2 * math.pi * math.sqrt(3e-9 * CAPACITANCE), rel=1e-3, abs=0)


def test_flat_injected_run_fails(reference):
    time, voltage = reference
    plan = isf.plan(time, voltage, START)
    with pytest.raises(isf.IsfError):
        isf.measure(time, voltage, time, np.zeros_like(voltage), plan, CHARGE)
