# ------------------------------------------------------------------------------
# test_waveform.py   wrdata reader, crossings and cycle peaks
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import (WaveformError, crossings, cycle_amplitude, cycle_peaks,
                              read_columns, read_wrdata)

CASES = Path(__file__).parent / "cases"
FREQ  = 2.44e9


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_columns_by_name():
    time, falling, rising = read_columns(CASES / "wave_good.dat", ["time", "v(b)", "v(a)"])
    assert np.allclose(time, [0, 1e-10, 2e-10, 3e-10], rtol=1e-9, atol=0)
    assert np.allclose(rising, [0, 0.5, 1.0, 0.5])
    assert np.allclose(falling, [1.0, 0.75, 0.5, 0.25])


def test_repeated_scale_is_dropped(tmp_path):
    path = tmp_path / "repeat.dat"
    path.write_text(" frequency frequency onoise_r1\n 1e5 1e5 3e-9\n 1e6 1e6 3e-9\n")
    assert list(read_wrdata(path)) == ["frequency", "onoise_r1"]


def test_conflicting_repeat_fails(tmp_path):
    path = tmp_path / "repeat.dat"
    path.write_text(" time v(a) v(a)\n 0 1 2\n 1 1 2\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


@pytest.mark.parametrize("name", ["wave_empty.dat", "wave_header_only.dat", "wave_ragged.dat",
                                  "wave_text.dat", "wave_no_names.dat", "wave_absent.dat"])
def test_bad_file_fails(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name)


def test_missing_column_fails():
    with pytest.raises(WaveformError, match="v\\(c\\)"):
        read_columns(CASES / "wave_good.dat", ["time", "v(c)"])


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def sine(step=7e-12, cycles=20, amplitude=0.8, offset=0.1, phase=0.3):
    time = np.arange(0, cycles / FREQ, step)
    return time, offset + amplitude * np.sin(2 * math.pi * FREQ * time + phase)


def test_rising_and_falling_crossings():
    # level at half the amplitude puts the edges 1/3 period apart, not 1/2
    time, value = sine(offset=0.0, phase=0.0)
    period = 1 / FREQ
    rising = crossings(time, value, 0.4, "rising")
    falling = crossings(time, value, 0.4, "falling")
    assert np.allclose(rising[:3], (np.arange(3) + 1 / 12) * period, atol=0.05e-12)
    assert np.allclose(falling[:3], (np.arange(3) + 5 / 12) * period, atol=0.05e-12)
    both = crossings(time, value, 0.4, "both")
    assert np.array_equal(both[:2], [rising[0], falling[0]])


def test_hysteresis_rejects_chatter():
    time = np.linspace(0, 1e-9, 1001)
    value = np.where(time < 0.5e-9, -1.0, 1.0) + 0.02 * np.sin(2 * math.pi * 50e9 * time)
    value[495:505] = 0.01 * (-1) ** np.arange(10)
    assert crossings(time, value, 0.0, "rising").size > 1
    edges = crossings(time, value, 0.0, "rising", hysteresis=0.5)
    assert edges.size == 1
    assert abs(edges[0] - 0.495e-9) < 2e-12


def test_unknown_edge_fails():
    time, value = sine()
    with pytest.raises(WaveformError):
        crossings(time, value, 0.0, "up")


# ------------------------------------------------------------------------------
# Peaks
# ------------------------------------------------------------------------------

def test_cycle_peaks_with_offset():
    # coarse step, so the parabola refinement carries the accuracy
    time, value = sine(step=23e-12, amplitude=0.8, offset=0.1)
    centre, high, low = cycle_peaks(time, value, level=0.1)
    assert high.size == 19
    assert np.allclose(high, 0.9, atol=1e-3)
    assert np.allclose(low, -0.7, atol=1e-3)
    assert np.allclose(np.diff(centre), 1 / FREQ, rtol=1e-3, atol=0)
    _, amplitude = cycle_amplitude(time, value, level=0.1)
    assert np.allclose(amplitude, 0.8, atol=1e-3)


def test_too_few_crossings_gives_no_cycles():
    time = np.linspace(0, 1e-9, 100)
    centre, high, low = cycle_peaks(time, np.zeros_like(time))
    assert centre.size == high.size == low.size == 0
