# ------------------------------------------------------------------------------
# test_noise.py   .noise parsing on a resistor ladder of known noise
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.noise import (NoiseError, _device_totals, density_at, input_referred, read_noise,
                           sum_members, thermal_current)

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    shutil.copy(CASES / "noise_ladder.sp", folder)
    run = subprocess.run(["ngspice", "-b", "noise_ladder.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return read_noise(folder / "noise_ladder.dat")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_devices_without_their_parts(ladder):
    assert sorted(ladder.output) == ["r1", "r3", "r4"]


@pytest.mark.parametrize("at", [1e6, 5e8])
def test_input_referred_resistors(ladder, at):
    # R1 sits on the input node, R3 and R4 reach it through 4k in series
    referred = input_referred(ladder)
    assert density_at(ladder.frequency, referred["r1"], at) == pytest.approx(thermal_current(1e3), rel=1e-3, abs=0)
    assert density_at(ladder.frequency, referred["r3"], at) == pytest.approx(thermal_current(8e3), rel=1e-3, abs=0)
    assert density_at(ladder.frequency, referred["r4"], at) == pytest.approx(thermal_current(8e3), rel=1e-3, abs=0)


def test_transfer_falls_with_the_capacitor(ladder):
    # 800 Ohm with 1 pF gives a pole near 199 MHz
    low = density_at(ladder.frequency, ladder.transfer, 1e6)
    high = density_at(ladder.frequency, ladder.transfer, 1e9)
    assert low == pytest.approx(800.0 ** 2, rel=1e-3, abs=0)
    assert high == pytest.approx(800.0 ** 2 / (1 + (1e9 / 198.9e6) ** 2), rel=0.02, abs=0)


def test_frequency_outside_the_run_fails(ladder):
    with pytest.raises(NoiseError):
        density_at(ladder.frequency, ladder.transfer, 10e9)


# ------------------------------------------------------------------------------
# Names and bad files
# ------------------------------------------------------------------------------

def test_kit_device_names():
    # names as ngspice writes them for a kit nfet and a high-poly resistor
    mos = "onoise.m.xm1.msky130_fd_pr__nfet_01v8"
    poly = "onoise_r.xr1.x0.rbody"
    names = [mos, mos + ".1overf", mos + ".id", mos + ".rbdb", poly, poly + "_thermal",
             poly + "_1overf", "onoise_r10", "onoise_r1", "onoise_r1_thermal"]
    assert _device_totals(names) == sorted([mos, poly, "onoise_r10", "onoise_r1"])


@pytest.mark.parametrize("name", ["noise_truncated.dat", "noise_no_input.dat", "noise_absent.dat"])
def test_bad_file_fails(name):
    with pytest.raises(NoiseError):
        read_noise(CASES / name)


def test_tran_file_is_not_noise(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text(" time v(a)\n 0 0\n 1e-9 1\n")
    with pytest.raises(NoiseError, match="frequency"):
        read_noise(path)


def test_negative_density_fails(tmp_path):
    path = tmp_path / "negative.dat"
    path.write_text(" frequency onoise_r1 onoise_spectrum inoise_spectrum\n"
                    " 1e6 -3e-9 3e-9 4e-12\n 1e7 3e-9 3e-9 4e-12\n")
    with pytest.raises(NoiseError, match="negative"):
        read_noise(path)


def test_squared_units(tmp_path):
    path = tmp_path / "squared.dat"
    path.write_text(" frequency onoise_r1 onoise_spectrum inoise_spectrum\n"
                    " 1e6 4e-18 4e-18 1e-23\n 1e7 4e-18 4e-18 1e-23\n")
    result = read_noise(path, squared=True)
    assert np.allclose(input_referred(result)["r1"], 1e-23, rtol=1e-9, atol=0)


# ------------------------------------------------------------------------------
# Groups by a device map
# ------------------------------------------------------------------------------

def test_sum_members(ladder):
    sums = sum_members(ladder, {"r1": "shunt", "r3": "ladder", "r4": "ladder"})
    assert density_at(ladder.frequency, sums["shunt"], 1e6) == pytest.approx(thermal_current(1e3), rel=1e-3, abs=0)
    assert density_at(ladder.frequency, sums["ladder"], 1e6) == pytest.approx(thermal_current(4e3), rel=1e-3, abs=0)


def test_sum_members_device_without_group_fails(ladder):
    with pytest.raises(NoiseError, match="no group"):
        sum_members(ladder, {"r1": "shunt", "r3": "ladder"})


def test_sum_members_group_without_device_fails(ladder):
    with pytest.raises(NoiseError, match="pair"):
        sum_members(ladder, {"r1": "shunt", "r3": "ladder", "r4": "ladder", "m9": "pair"})
