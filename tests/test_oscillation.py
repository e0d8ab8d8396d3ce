# ------------------------------------------------------------------------------
# test_oscillation.py   osc bench figures on synthetic waveforms
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.oscillation import (amplitude, coil_resistance, duty_error, frequency, imbalance,
                                 mean_current, tank_resistance)
from measure.waveform import WaveformError

ROOT   = Path(__file__).resolve().parent.parent
FREQ   = 2.4417e9
STEP   = 8e-12
END    = 700e-9
ENABLE = 20e-9
TAIL   = 2.0e-3     # A
COIL   = 1.0e-3     # S at FREQ


def sine(end=40e-9, freq=FREQ, peak=0.9, offset=0.0):
    time = np.arange(0, end, STEP)
    return time, offset + peak * np.sin(2 * math.pi * freq * time)


def buffer(time, duty=0.5, swing_p=0.4, swing_n=0.4, common=1.2):
    """Buffer outputs, each a smoothed square of the given peak-to-peak swing.

    The difference is high for the fraction duty of each cycle.
    """
    shift = math.sin(math.pi * (0.5 - duty))
    edge = np.tanh(8 * (np.sin(2 * math.pi * FREQ * time) - shift))
    low, high = math.tanh(8 * (-1 - shift)), math.tanh(8 * (1 - shift))
    unit = (edge - low) / (high - low) - 0.5
    return common + swing_p * unit, common - swing_n * unit


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_frequency():
    time, voltage = sine()
    assert frequency(time, voltage) == pytest.approx(FREQ, rel=1e-5)
    assert frequency(time, voltage, cycles=10) == pytest.approx(FREQ, rel=1e-5)


def test_frequency_uses_the_last_cycles():
    first, second = 2.3e9, 2.5e9
    time = np.arange(0, 40e-9, STEP)
    phase = 2 * math.pi * np.where(time < 20e-9, first * time,
                                   first * 20e-9 + second * (time - 20e-9))
    voltage = np.sin(phase)
    assert frequency(time, voltage, cycles=20) == pytest.approx(second, rel=1e-4)
    assert frequency(time, voltage, stop=19e-9) == pytest.approx(first, rel=1e-4)


def test_amplitude_is_peak_not_peak_to_peak():
    time, voltage = sine(peak=0.9, offset=0.05)
    assert amplitude(time, voltage) == pytest.approx(0.9, rel=2e-3)


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_duty_error_both_sides(duty):
    time = np.arange(0, 40e-9, STEP)
    outp, outn = buffer(time, duty=duty)
    assert duty_error(time, outp, outn) == pytest.approx(3.0, abs=0.05)
    assert duty_error(time, outn, outp) == pytest.approx(3.0, abs=0.05)


def test_duty_error_of_square():
    time = np.arange(0, 40e-9, STEP)
    outp, outn = buffer(time, duty=0.5)
    assert duty_error(time, outp, outn) < 0.05


@pytest.mark.parametrize("swings", [(0.40, 0.36), (0.36, 0.40)])
def test_imbalance_both_orders(swings):
    time = np.arange(0, 40e-9, STEP)
    outp, outn = buffer(time, swing_p=swings[0], swing_n=swings[1])
    expected = 0.04 / 0.38 * 100
    assert imbalance(time, outp, outn) == pytest.approx(expected, rel=0.01)


def test_too_few_cycles_fail():
    time, voltage = sine(end=1e-9)
    with pytest.raises(WaveformError):
        frequency(time, voltage)
    with pytest.raises(WaveformError):
        amplitude(time, voltage)
    with pytest.raises(WaveformError):
        mean_current(time, np.full_like(time, TAIL), voltage)


# ------------------------------------------------------------------------------
# Tank loss
# ------------------------------------------------------------------------------

def tail_current(time):
    """The tail branch as ngspice signs it, with a ripple at twice the carrier."""
    return -TAIL * (1 + 0.15 * np.sin(4 * math.pi * FREQ * time + 0.3))


def test_mean_current_over_whole_cycles():
    time, voltage = sine(end=40e-9)
    assert mean_current(time, tail_current(time), voltage) == pytest.approx(-TAIL, rel=1e-5)
    assert mean_current(time, tail_current(time), voltage, stop=2.1e-9) == pytest.approx(
        -TAIL, rel=1e-4)


def test_tank_resistance_of_a_switched_tail():
    # 1.1 V from a 2 mA tail: 1.1 / (2 / pi * 2 mA)
    assert tank_resistance(1.1, -TAIL) == pytest.approx(863.94, abs=0.01)
    assert tank_resistance(1.1, TAIL) == pytest.approx(863.94, abs=0.01)
    with pytest.raises(WaveformError):
        tank_resistance(1.1, 0.0)
    with pytest.raises(WaveformError):
        tank_resistance(0.0, TAIL)


def test_coil_resistance_at_the_frequency():
    sweep = np.linspace(2e9, 3e9, 11)
    conductance = 1e-3 * sweep / 2e9
    assert coil_resistance(sweep, conductance, 2.45e9) == pytest.approx(2e9 / 2.45e9 * 1e3)
    with pytest.raises(WaveformError, match="outside"):
        coil_resistance(sweep, conductance, 1.9e9)
    with pytest.raises(WaveformError, match="not positive"):
        coil_resistance(sweep, -conductance, 2.45e9)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_bench(directory, start_middle=80e-9,
                settled_columns=("time", "settled", "outp", "outn", "tail"),
                startup_columns=("time", "startup", "wake", "supply"), startup_scale=1.0,
                startup_frequency=FREQ, coil_sweep=(1.5e9, 3.5e9), tail_scale=1.0):
    """The files of the osc bench: a settled run of 260 ns, the coil's sweep
    and a start-up run."""
    time = np.arange(0, 260e-9, STEP)
    outp, outn = buffer(time, duty=0.52, swing_p=0.42, swing_n=0.40)
    table = {"time": time, "settled": 1.1 * np.sin(2 * math.pi * FREQ * time),
             "outp": outp, "outn": outn, "tail": tail_scale * tail_current(time)}
    data = np.column_stack([table[name] for name in settled_columns])
    np.savetxt(directory / "settled.dat", data, fmt="%.8e", header=" ".join(settled_columns),
               comments=" ")

    # the coil's conductance rises as f squared, so a wrong frequency shows
    sweep = np.linspace(*coil_sweep, 401)
    data = np.column_stack([sweep, COIL * (sweep / FREQ) ** 2])
    np.savetxt(directory / "coil.dat", data, fmt="%.8e", header="frequency coil_g", comments=" ")

    time = np.arange(0, END, STEP)
    carrier = np.sin(2 * math.pi * startup_frequency * time)
    envelope = np.where(time < ENABLE, 0.0,
                        1.1 * startup_scale / (1 + np.exp(-(time - start_middle) / 8e-9)))
    wake = np.where((time > ENABLE) & (time < ENABLE + 65e-9), 1.8, 0.0)
    table = {"time": time, "startup": envelope * carrier, "wake": wake,
             "supply": np.full_like(time, 1.8)}
    data = np.column_stack([table[name] for name in startup_columns])
    np.savetxt(directory / "startup.dat", data, fmt="%.8e", header=" ".join(startup_columns),
               comments=" ")


def run(directory, *extra):
    return subprocess.run([sys.executable, "-m", "measure.oscillation", str(directory), *extra],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    pairs = [line.split("=") for line in stdout.splitlines() if "=" in line]
    return {name.strip(): float(value) for name, value in pairs}


def test_cli_prints_every_figure(tmp_path):
    write_bench(tmp_path)
    result = run(tmp_path, "--enable-ns", "20")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["freq_mhz"] == pytest.approx(FREQ / 1e6, abs=0.05)
    assert values["vpk_v"] == pytest.approx(1.1, rel=2e-3)
    assert values["duty_error_pct"] == pytest.approx(2.0, abs=0.05)
    assert values["imbalance_pct"] == pytest.approx(0.02 / 0.41 * 100, rel=0.01)
    assert values["t90_ns"] == pytest.approx(80 + 8 * math.log(9) - 20, abs=0.5)
    # the logistic envelope's first window, 120 to 140 ns, averages 0.247 % low
    assert values["wake_error_pct"] == pytest.approx(0.247, abs=0.01)
    assert values["wake_freq_error_pct"] < 0.002
    assert values["wake_pulse_ns"] == pytest.approx(65, abs=0.1)
    assert values["tank_rp_ohm"] == pytest.approx(863.9, abs=1.5)
    assert values["coil_rp_ohm"] == pytest.approx(1 / COIL, abs=0.15)
    assert values["coil_share_pct"] == pytest.approx(86.39, abs=0.15)


@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_cli_wake_error_either_side(tmp_path, scale):
    write_bench(tmp_path, start_middle=50e-9, startup_scale=scale)
    values = figures(run(tmp_path, "--enable-ns", "20").stdout)
    assert values["wake_error_pct"] == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("ratio", [0.998, 1.002])
def test_cli_wake_frequency_error_either_side(tmp_path, ratio):
    write_bench(tmp_path, start_middle=50e-9, startup_frequency=ratio * FREQ)
    values = figures(run(tmp_path, "--enable-ns", "20").stdout)
    assert values["wake_freq_error_pct"] == pytest.approx(0.2, abs=0.005)


def test_cli_reports_failed_startup(tmp_path):
    # envelope half-way at 650 ns, still rising at the end of the run
    write_bench(tmp_path, start_middle=650e-9)
    result = run(tmp_path, "--enable-ns", "20")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "t90_ns" not in values
    assert "freq_mhz" in values
    assert values["wake_error_pct"] > 99
    failure = [line for line in result.stdout.splitlines() if line.startswith("t90_ns failed:")]
    assert len(failure) == 1 and "=" not in failure[0]


def test_cli_reports_a_missing_pulse(tmp_path):
    write_bench(tmp_path, startup_columns=("time", "startup", "supply", "wake"))
    path = tmp_path / "startup.dat"
    table = np.loadtxt(path, skiprows=1)
    table[:, 3] = 0.0
    np.savetxt(path, table, fmt="%.8e", header="time startup supply wake", comments=" ")
    result = run(tmp_path, "--enable-ns", "20")
    assert result.returncode == 0, result.stderr
    assert "wake_pulse_ns" not in figures(result.stdout)
    assert any(line.startswith("wake_pulse_ns failed:") for line in result.stdout.splitlines())


def test_cli_missing_file_fails(tmp_path):
    result = run(tmp_path, "--enable-ns", "20")
    assert result.returncode != 0


def test_cli_missing_startup_file_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "startup.dat").unlink()
    result = run(tmp_path, "--enable-ns", "20")
    assert result.returncode != 0
    assert "startup.dat" in result.stderr


def test_cli_missing_column_fails(tmp_path):
    write_bench(tmp_path, settled_columns=("time", "settled", "outp"))
    result = run(tmp_path, "--enable-ns", "20")
    assert result.returncode != 0
    assert "outn" in result.stderr


def test_cli_garbled_startup_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path, "--enable-ns", "20")
    assert result.returncode != 0


def test_cli_missing_coil_file_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "coil.dat").unlink()
    result = run(tmp_path, "--enable-ns", "20")
    assert result.returncode != 0
    assert "coil.dat" in result.stderr


def test_cli_missing_tail_column_fails(tmp_path):
    write_bench(tmp_path, settled_columns=("time", "settled", "outp", "outn"))
    result = run(tmp_path, "--enable-ns", "20")
    assert result.returncode != 0
    assert "tail" in result.stderr


def test_cli_no_tail_current_fails(tmp_path):
    write_bench(tmp_path, tail_scale=0.0)
    result = run(tmp_path, "--enable-ns", "20")
    assert result.returncode != 0
    assert "tail current" in result.stderr


def test_cli_coil_sweep_off_the_frequency_fails(tmp_path):
    write_bench(tmp_path, coil_sweep=(2.5e9, 3.5e9))
    result = run(tmp_path, "--enable-ns", "20")
    assert result.returncode != 0
    assert "outside" in result.stderr


def test_cli_garbled_coil_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "coil.dat"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].split()[0]
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path, "--enable-ns", "20")
    assert result.returncode != 0
    assert "coil.dat" in result.stderr
