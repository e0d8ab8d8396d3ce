# ------------------------------------------------------------------------------
# test_modelfit.py   model fit, agreement and package
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import modelfit
from measure.modelfit import ModelFitError, Tank
from measure.noise import BOLTZMANN, thermal_current
from measure.pnoise import Source

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LEVELS = (0.3, 0.6, 0.9, 1.2, 1.5)
HELD_OUT = ((2, 0.45), (4, 1.05), (5, 0.75), (7, 1.35))
TRUTH = Tank(inductance=2.9e-9, fixed=1.1e-12, step=32e-15, mid=0.12e-12, swing=0.12e-12,
             centre=0.85, width=0.45)


def points(tank, weights=(1, 2, 4)):
    """Frequencies of bands 0 and 1, with the bank bits weighted as given."""
    return [(band, level, frequency(tank, band, level, weights)) for band in (0, 1) for level in LEVELS]


def frequency(tank, band, level, weights=(1, 2, 4)):
    units = sum(weight for bit, weight in enumerate(weights) if band >> bit & 1)
    capacitance = tank.capacitance(0, level) + units * tank.step
    return 1 / (2 * math.pi * math.sqrt(tank.inductance * capacitance))


def held_out_errors(fitted, truth, weights):
    return {f"band{band}": modelfit.error_pct(fitted.frequency(band, level),
                                              frequency(truth, band, level, weights))
            for band, level in HELD_OUT}


# ------------------------------------------------------------------------------
# Tank fit
# ------------------------------------------------------------------------------

def test_fit_recovers_known_tank():
    fitted = modelfit.fit_tank(points(TRUTH), TRUTH.inductance)
    assert fitted.step == pytest.approx(TRUTH.step, rel=1e-4)
    assert fitted.swing == pytest.approx(TRUTH.swing, rel=1e-3)
    assert fitted.centre == pytest.approx(TRUTH.centre, abs=1e-3)
    assert fitted.width == pytest.approx(TRUTH.width, rel=1e-3)
    assert fitted.fixed + fitted.mid == pytest.approx(TRUTH.fixed + TRUTH.mid, rel=1e-5)
    errors = held_out_errors(fitted, TRUTH, (1, 2, 4))
    assert max(abs(value) for value in errors.values()) < 1e-3


def test_fit_takes_the_measured_vctrl():
    measured = [(band, level + 0.004 * (-1) ** index, frequency(TRUTH, band, level + 0.004 * (-1) ** index))
                for index, (band, level) in enumerate((b, v) for b in (0, 1) for v in LEVELS)]
    fitted = modelfit.fit_tank(measured, TRUTH.inductance)
    assert fitted.centre == pytest.approx(TRUTH.centre, abs=1e-3)


@pytest.mark.parametrize("weights", [(1, 4, 2), (2, 2, 4), (1, 1, 4)],
                         ids=["b1_b2_swapped", "b0_doubled", "b1_halved"])
def test_bank_out_of_order_shows_at_held_out_points(weights):
    fitted = modelfit.fit_tank(points(TRUTH, weights), TRUTH.inductance)
    _, worst = modelfit.largest_error(held_out_errors(fitted, TRUTH, weights))
    assert abs(worst) > 1.0


def test_fit_needs_bands_0_and_1_alone():
    with pytest.raises(ModelFitError):
        modelfit.fit_tank(points(TRUTH) + [(2, 0.9, frequency(TRUTH, 2, 0.9))], TRUTH.inductance)
    with pytest.raises(ModelFitError):
        modelfit.fit_tank([point for point in points(TRUTH) if point[0] == 0], TRUTH.inductance)
    with pytest.raises(ModelFitError):
        modelfit.fit_tank([point for point in points(TRUTH) if point[1] < 1.0], TRUTH.inductance)


def test_fit_rejects_bad_numbers():
    bad = points(TRUTH)
    bad[3] = (bad[3][0], bad[3][1], float("nan"))
    with pytest.raises(ModelFitError):
        modelfit.fit_tank(bad, TRUTH.inductance)
    with pytest.raises(ModelFitError):
        modelfit.fit_tank(points(TRUTH), 0.0)
    with pytest.raises(ModelFitError):
        modelfit.fit_tank([], TRUTH.inductance)


def test_kvco_sign_and_size():
    step = 1e-3
    slope = (TRUTH.frequency(4, 0.9 + step) - TRUTH.frequency(4, 0.9 - step)) / (2 * step)
    assert slope < 0
    assert TRUTH.kvco(4, 0.9) == pytest.approx(-slope, rel=1e-6)


# ------------------------------------------------------------------------------
# Coil
# ------------------------------------------------------------------------------

def test_coil_parallel_of_known_rl():
    omega = 2 * math.pi * 2.44e9
    inductance, resistance = modelfit.coil_parallel(1 / 460.0, -1 / (omega * 3e-9), 2.44e9)
    assert inductance == pytest.approx(3e-9)
    assert resistance == pytest.approx(460.0)


@pytest.mark.parametrize("conductance, susceptance", [(1e-3, 1e-2), (-1e-3, -1e-2), (float("nan"), -1e-2)])
def test_coil_parallel_rejects_what_is_no_inductor(conductance, susceptance):
    with pytest.raises(ModelFitError):
        modelfit.coil_parallel(conductance, susceptance, 2.44e9)


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

EXPECTED = dict(enumerate([(0, level) for level in LEVELS] + [(1, level) for level in LEVELS]
                          + list(HELD_OUT) + [(4, 0.9)]))


def log():
    return (CASES / "model_points.log").read_text()


def replace(text, prefix, line):
    lines = text.splitlines()
    index = [i for i, old in enumerate(lines) if old.startswith(prefix + " ")]
    assert len(index) == 1
    if line is None:
        del lines[index[0]]
    else:
        lines[index[0]] = line
    return "\n".join(lines) + "\n"


def test_points_of_a_bench_log():
    found = modelfit.read_points(log(), EXPECTED)
    assert sorted(found) == list(range(15))
    assert found[14].band == 4 and found[14].vctrl == pytest.approx(0.9)
    assert all(2e9 < point.frequency < 3e9 for point in found.values())


@pytest.mark.parametrize("line", [
    None,
    "point 3 0 1.2 1.2 2.4e9 1.4",
    "point 3 0 1.2 1.2 2.4e9 1.4 abc 0.1 0.0044 0.9 1",
    "point 3 0 1.2 1.2 nan 1.4 0.1 0.1 0.0044 0.9 1",
    "point 3 1 1.2 1.2 2.4e9 1.4 0.1 0.1 0.0044 0.9 1",
    "point 3 0 1.2 1.2 2.4e9 1.4 12.0 0.1 0.0044 0.9 1",
    "point 3 0 1.2 1.2 2.4e9 1.4 0.1 -26.0 0.0044 0.9 1",
    "point 3 0 1.2 1.2 2.4e5 1.4 0.1 0.1 0.0044 0.9 1",
], ids=["missing", "short", "garbled", "not_finite", "wrong_band", "gate_off", "vctrl_off",
        "no_oscillation"])
def test_points_that_fail(line):
    with pytest.raises(ModelFitError):
        modelfit.read_points(replace(log(), "point 3", line), EXPECTED)


def test_point_given_twice_fails():
    text = log()
    first = next(line for line in text.splitlines() if line.startswith("point 3 "))
    with pytest.raises(ModelFitError):
        modelfit.read_points(text + first + "\n", EXPECTED)


def test_figure_once_and_finite():
    assert modelfit.read_figure("a = 1\ncoil_conductance_s = 2e-3\n", "coil_conductance_s") == 2e-3
    for text in ("", "coil_conductance_s = x", "coil_conductance_s = 1\ncoil_conductance_s = 2"):
        with pytest.raises(ModelFitError):
            modelfit.read_figure(text, "coil_conductance_s")


def test_agreement_line():
    text = ("agreement band=4 vctrl=0.900000 frequency_hz=2.4e9 amplitude_v=1.2 t90_s=4e-8\n"
            "agreement_tb.sv:106: $finish called\n")
    assert modelfit.read_agreement(text) == (4, 0.9, 2.4e9, 1.2, 4e-8)
    for bad in ("", "agreement band=4 vctrl=0.9 frequency_hz=nan amplitude_v=1 t90_s=1",
                "agreement band=4 vctrl=0.9 frequency_hz=2e9\n",
                text + text):
        with pytest.raises(ModelFitError):
            modelfit.read_agreement(bad)


# ------------------------------------------------------------------------------
# Worst pick
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors, name", [
    ({"band2": 0.4, "band4": -1.3}, "band4"),
    ({"band4": -1.3, "band2": 0.4}, "band4"),
    ({"band2": 1.3, "band4": -0.4}, "band2"),
    ({"band4": -0.4, "band2": 1.3}, "band2"),
])
def test_largest_error_in_both_orders(errors, name):
    assert modelfit.largest_error(errors) == (name, errors[name])


def test_largest_error_needs_finite_values():
    for errors in ({}, {"band2": float("nan")}):
        with pytest.raises(ModelFitError):
            modelfit.largest_error(errors)


def test_error_sign():
    assert modelfit.error_pct(101.0, 100.0) == pytest.approx(1.0)
    assert modelfit.error_pct(99.0, 100.0) == pytest.approx(-1.0)
    with pytest.raises(ModelFitError):
        modelfit.error_pct(1.0, 0.0)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

ENABLE   = 5e-9
PULSE    = 60e-9
SETTLING = 8e-9
GROWTH   = 3e-9
SETTLED  = 1.3
START    = 1e-3


def startup_run(settling=SETTLING, stop=200e-9):
    time = np.arange(0, stop, 2e-12)
    start = ENABLE + PULSE + settling
    growing = np.clip(time - start, 0, None)
    envelope = SETTLED / np.sqrt(1 + (SETTLED ** 2 / START ** 2 - 1) * np.exp(-2 * growing / GROWTH))
    envelope[time < start] = START
    return time, envelope * np.sin(2 * math.pi * 2.4e9 * time + 0.3)


def test_startup_fit_recovers_growth():
    time, tank = startup_run()
    fit = modelfit.fit_startup(time, tank, ENABLE, PULSE, SETTLED, START)
    assert fit.growth == pytest.approx(GROWTH, rel=0.03)
    assert fit.settling == pytest.approx(SETTLING, abs=0.3e-9)
    analytic = PULSE + SETTLING + GROWTH / 2 * math.log((SETTLED ** 2 / START ** 2 - 1) / (1 / 0.81 - 1))
    assert fit.t90 == pytest.approx(analytic, abs=0.3e-9)


def test_startup_inside_the_pulse_has_negative_settling():
    time, tank = startup_run(settling=-25e-9)
    fit = modelfit.fit_startup(time, tank, ENABLE, PULSE, SETTLED, START)
    assert fit.settling == pytest.approx(-25e-9, abs=0.3e-9)
    assert fit.growth == pytest.approx(GROWTH, rel=0.03)
    with pytest.raises(ModelFitError):
        modelfit.fit_startup(time, tank, ENABLE, PULSE, SETTLED, 1e-9)


def test_startup_dead_or_short_fails():
    time, tank = startup_run()
    with pytest.raises(ModelFitError):
        modelfit.fit_startup(time, tank * 0, ENABLE, PULSE, SETTLED, START)
    with pytest.raises(ModelFitError):
        modelfit.fit_startup(*startup_run(stop=90e-9), ENABLE, PULSE, SETTLED, START)


def test_wake_end_from_enable():
    time = np.linspace(0, 100e-9, 10001)
    wake = np.where((time > 6e-9) & (time < 66e-9), 1.8, 0.0)
    assert modelfit.wake_end(time, wake, 1.8, ENABLE) == pytest.approx(61e-9, abs=0.02e-9)
    with pytest.raises(ModelFitError):
        modelfit.wake_end(time, wake * 0, 1.8, ENABLE)


# ------------------------------------------------------------------------------
# Phase noise and jitter
# ------------------------------------------------------------------------------

def test_ideal_tank_against_leeson():
    resistance, capacitance, amplitude, offset = 460.0, 1.42e-12, 1.3, 1e6
    density = thermal_current(resistance, 27.0)
    estimate = modelfit.reduced_estimate([Source("tank", "tank", density, density)],
                                         modelfit.ideal_tank_isf(capacitance, amplitude), offset)
    leeson = BOLTZMANN * 300.15 / (resistance * capacitance ** 2 * amplitude ** 2
                                   * (2 * math.pi * offset) ** 2)
    assert estimate.total == pytest.approx(leeson, rel=1e-9)


def test_estimate_adds_fm_share():
    isf = modelfit.ideal_tank_isf(1.42e-12, 1.3)
    base = modelfit.reduced_estimate([Source("tank", "tank", 1e-23, 1e-23)], isf, 1e6)
    more = modelfit.reduced_estimate([Source("tank", "tank", 1e-23, 1e-23)], isf, 1e6,
                                     {"varactor_bias_fm": base.total})
    assert more.total == pytest.approx(2 * base.total)


PUSH_LINES = """push base 0 2.4193e9 0.9045 0.1210
push pushed 0.0003 2.4223e9 0.9045 0.1210
"""


def test_pushing_lines_and_known_isf():
    runs = modelfit.read_pushing(PUSH_LINES)
    tap = modelfit.tap_isf(runs["base"], runs["pushed"], 270e6)
    # 3 MHz for 0.3 mA at a fixed bias: 2 pi 1e10 rad/C
    assert tap.dc == pytest.approx(2 * math.pi * 1e10, rel=1e-6)
    assert tap.rms == tap.dc


def test_pushing_takes_out_the_vctrl_dip_only():
    # vctrl 2 mV down at the pushed run raises it by 0.54 MHz, which is taken out
    base = modelfit.PushRun(0.0, 2.4193e9, 0.9045, 0.1210)
    pushed = modelfit.PushRun(3e-4, 2.4223e9 + 0.54e6, 0.9025, 0.1210)
    assert modelfit.tap_isf(base, pushed, 270e6).dc == pytest.approx(2 * math.pi * 1e10, rel=1e-6)
    # the gates' shift with the amplitude is part of the pushing and stays in
    pushed = modelfit.PushRun(3e-4, 2.4223e9, 0.9045, 0.1265)
    assert modelfit.tap_isf(base, pushed, 270e6).dc == pytest.approx(2 * math.pi * 1e10, rel=1e-6)


def test_pushing_in_either_order_and_sign():
    base = modelfit.PushRun(0.0, 2.4193e9, 0.9, 0.12)
    down = modelfit.PushRun(-3e-4, 2.4163e9, 0.9, 0.12)
    up = modelfit.PushRun(3e-4, 2.4223e9, 0.9, 0.12)
    assert modelfit.tap_isf(base, down, 270e6).dc == pytest.approx(
        modelfit.tap_isf(up, base, 270e6).dc, rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "push base 0 2.4193e9 0.9045 0.1210\n",
    "push base 0 2.4193e9 0.9045\npush pushed 0.0003 2.4223e9 0.9045 0.1210\n",
    "push base 0 nan 0.9045 0.1210\npush pushed 0.0003 2.4223e9 0.9045 0.1210\n",
    PUSH_LINES + "push base 0 2.4193e9 0.9045 0.1210\n",
    "push other 0 2.4193e9 0.9045 0.1210\npush pushed 0.0003 2.4223e9 0.9045 0.1210\n",
])
def test_pushing_lines_that_fail(text):
    with pytest.raises(ModelFitError):
        modelfit.read_pushing(text)


def test_pushing_with_no_step_or_shift_fails():
    base = modelfit.PushRun(0.0, 2.4193e9, 0.9, 0.12)
    with pytest.raises(ModelFitError):
        modelfit.tap_isf(base, base, 270e6)
    with pytest.raises(ModelFitError):
        modelfit.tap_isf(base, modelfit.PushRun(3e-4, 2.4193e9, 0.9, 0.12), 270e6)


def test_tap_sources_enter_under_the_tap_isf():
    tank = modelfit.ideal_tank_isf(1.42e-12, 1.3)
    tap = modelfit.tap_isf(modelfit.PushRun(0.0, 2.4193e9, 0.9, 0.12),
                           modelfit.PushRun(3e-4, 2.4223e9, 0.9, 0.12), 270e6)
    sources = [Source("tank", "tank", 1e-23, 1e-23), Source("tail", "tap", 1e-25, 4e-24)]
    estimate = modelfit.reduced_estimate(sources, tank, 1e6, tap=tap)
    # only the density at the offset counts at the tap
    assert estimate.shares["tail"] == pytest.approx(
        tap.dc ** 2 * 4e-24 / (2 * (2 * math.pi * 1e6) ** 2), rel=1e-9)
    with pytest.raises(ModelFitError):
        modelfit.reduced_estimate(sources, tank, 1e6)


def test_jitter_coefficient():
    assert modelfit.jitter_coefficient(1e-12, 1e6, 2e9) == pytest.approx(1e-12 * 1e12 / 8e27)
    with pytest.raises(ModelFitError):
        modelfit.jitter_coefficient(0.0, 1e6, 2e9)


# ------------------------------------------------------------------------------
# Package and testbench
# ------------------------------------------------------------------------------

VALUES = {
    "INDUCTANCE_H": 2.8e-9, "FIXED_CAPACITANCE_F": 0.9e-12, "BANK_STEP_F": 30e-15,
    "VARACTOR_MID_F": 0.45e-12, "VARACTOR_SWING_F": 0.15e-12, "VARACTOR_CENTRE_V": 0.9,
    "VARACTOR_WIDTH_V": 0.5, "TAIL_CURRENT_A": 4e-3, "PARALLEL_RESISTANCE_OHM": 460.0,
    "HEADROOM_V": 1.35, "WAKE_PULSE_S": 10e-9, "TAIL_SETTLING_S": 5e-9, "GROWTH_TIME_S": 3e-9,
    "START_AMPLITUDE_V": 1e-3, "CLOCK_AMPLITUDE_V": 0.1, "JITTER_COEFFICIENT_S": 1.2e-28,
}


def test_package_holds_every_parameter():
    text = modelfit.package_text("tt", VALUES, ["nattankvco_tt.sv   model corner tt"])
    assert 'localparam string CORNER                  = "tt";' in text
    for name, value in VALUES.items():
        line = next(line for line in text.splitlines() if f" {name} " in line)
        assert float(line.split("=")[1].split(";")[0]) == pytest.approx(value, rel=1e-6)


def test_package_refuses_missing_or_bad_values():
    for values in ({key: value for key, value in VALUES.items() if key != "BANK_STEP_F"},
                   dict(VALUES, BANK_STEP_F=float("nan")), dict(VALUES, GROWTH_TIME_S=-1.0),
                   dict(VALUES, EXTRA=1.0)):
        with pytest.raises(ModelFitError):
            modelfit.package_text("tt", values, ["x"])
    with pytest.raises(ModelFitError):
        modelfit.package_text("tt corner", VALUES, ["x"])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_testbench_frequency_and_t90(tmp_path):
    package = tmp_path / "corner.sv"
    package.write_text(modelfit.package_text("tt", VALUES, ["test corner"]))
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(package),
                    str(ROOT / "model/nattankvco.sv"), str(ROOT / "model/agreement_tb.sv")],
                   check=True, capture_output=True, text=True)
    tank = Tank(2.8e-9, 0.9e-12, 30e-15, 0.45e-12, 0.15e-12, 0.9, 0.5)
    for band, level in ((2, 0.45), (5, 1.2)):
        run = subprocess.run(["vvp", "-n", str(binary), f"+band={band}", f"+vctrl={level}"],
                             capture_output=True, text=True, cwd=tmp_path, timeout=60)
        assert run.returncode == 0, run.stdout + run.stderr
        _, _, frequency_hz, amplitude, t90 = modelfit.read_agreement(run.stdout)
        assert frequency_hz == pytest.approx(tank.frequency(band, level), rel=1e-6)
        assert amplitude == pytest.approx(modelfit.final_amplitude(4e-3, 460.0, 1.35), rel=1e-3)
        growth = 15e-9 + 1.5e-9 * math.log((amplitude ** 2 / 1e-6 - 1) / (1 / 0.81 - 1))
        assert t90 == pytest.approx(growth, abs=0.25e-9)
    run = subprocess.run(["vvp", "-n", str(binary), "+band=2"], capture_output=True, text=True,
                         cwd=tmp_path, timeout=60)
    with pytest.raises(ModelFitError):
        modelfit.read_agreement(run.stdout)
