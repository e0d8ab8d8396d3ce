# ------------------------------------------------------------------------------
# test_wake.py   start-up against settled run, and the wake pulse
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.wake import WakeError, amplitude_error, frequency_error, pulse_width

FREQ   = 2.44e9
STEP   = 4e-12
END    = 620e-9
ENABLE = 20e-9
FINAL  = 1.2       # V


def carrier(envelope, frequency=lambda time: np.full_like(time, FREQ)):
    """A sine with the given envelope and instantaneous frequency."""
    time = np.arange(0, END, STEP)
    phase = 2 * math.pi * np.cumsum(frequency(time)) * STEP
    return time, envelope(time) * np.sin(phase)


def step(before, after, at):
    return lambda time: np.where(time < at, before, after)


# ------------------------------------------------------------------------------
# Amplitude
# ------------------------------------------------------------------------------

def test_amplitude_on_the_settled_level():
    time, startup = carrier(step(0.5 * FINAL, FINAL, 100e-9))
    assert abs(amplitude_error(time, startup, FINAL, 120e-9)) < 0.05


@pytest.mark.parametrize("scale", [0.96, 1.04])
def test_amplitude_error_keeps_its_sign(scale):
    # 4 % off from 300 ns on, exact before
    time, startup = carrier(step(FINAL, scale * FINAL, 300e-9))
    error = amplitude_error(time, startup, FINAL, 120e-9)
    assert error == pytest.approx((scale - 1) * 100, abs=0.05)


def test_amplitude_worst_window_wins_in_both_orders():
    early = lambda time: np.where(time < 300e-9, 1.02 * FINAL, 0.95 * FINAL)
    late = lambda time: np.where(time < 300e-9, 0.95 * FINAL, 1.02 * FINAL)
    for envelope in (early, late):
        time, startup = carrier(envelope)
        assert amplitude_error(time, startup, FINAL, 120e-9) == pytest.approx(-5.0, abs=0.05)


def test_amplitude_before_the_first_window_is_ignored():
    # far off until 110 ns, exact after; windows start at 120 ns
    time, startup = carrier(step(0.6 * FINAL, FINAL, 110e-9))
    assert abs(amplitude_error(time, startup, FINAL, 120e-9)) < 0.05
    assert amplitude_error(time, startup, FINAL, 100e-9) < -15


def test_dead_window_fails():
    time, startup = carrier(lambda time: np.where((time > 400e-9) & (time < 430e-9), 0.0, FINAL))
    with pytest.raises(WakeError, match="cycles between"):
        amplitude_error(time, startup, FINAL, 120e-9)


# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

def test_frequency_on_the_settled_value():
    time, startup = carrier(lambda time: np.full_like(time, FINAL))
    assert abs(frequency_error(time, startup, FREQ, 220e-9)) < 2e-4


@pytest.mark.parametrize("scale", [0.998, 1.002])
def test_frequency_error_keeps_its_sign(scale):
    time, startup = carrier(lambda time: np.full_like(time, FINAL),
                            step(FREQ, scale * FREQ, 400e-9))
    error = frequency_error(time, startup, FREQ, 220e-9)
    assert error == pytest.approx((scale - 1) * 100, abs=2e-3)


def test_frequency_error_against_a_lower_reference():
    # start-up 0.1 % above a reference, a factor of 2 or a swapped ratio shows
    time, startup = carrier(lambda time: np.full_like(time, FINAL))
    error = frequency_error(time, startup, FREQ / 1.001, 220e-9)
    assert error == pytest.approx(0.1, abs=2e-3)


def test_frequency_of_a_flat_line_fails():
    time = np.arange(0, END, STEP)
    with pytest.raises(WakeError, match="cycles between"):
        frequency_error(time, np.zeros_like(time), FREQ, 220e-9)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reference", [0.0, -1.2, float("nan")])
def test_bad_reference_fails(reference):
    time, startup = carrier(lambda time: np.full_like(time, FINAL))
    with pytest.raises(WakeError, match="reference"):
        amplitude_error(time, startup, reference, 120e-9)
    with pytest.raises(WakeError, match="reference"):
        frequency_error(time, startup, reference, 220e-9)


def test_run_shorter_than_a_window_fails():
    time, startup = carrier(lambda time: np.full_like(time, FINAL))
    keep = time < 130e-9
    with pytest.raises(WakeError, match="shorter than one"):
        amplitude_error(time[keep], startup[keep], FINAL, 120e-9)


def test_garbled_waveform_fails():
    time, startup = carrier(lambda time: np.full_like(time, FINAL))
    garbled = startup.copy()
    garbled[1000] = np.nan
    with pytest.raises(WakeError, match="not finite"):
        amplitude_error(time, garbled, FINAL, 120e-9)
    with pytest.raises(WakeError, match="one length"):
        frequency_error(time[:-5], startup, FREQ, 220e-9)
    with pytest.raises(WakeError, match="ascending"):
        frequency_error(time[::-1], startup, FREQ, 220e-9)


# ------------------------------------------------------------------------------
# Wake pulse
# ------------------------------------------------------------------------------

def test_pulse_width():
    time = np.arange(0, 200e-9, 0.1e-9)
    wake = np.where((time > 20e-9) & (time < 80e-9), 1.8, 0.0)
    assert pulse_width(time, wake, 1.8) == pytest.approx(60e-9, abs=0.2e-9)


@pytest.mark.parametrize("wake", [
    lambda time: np.zeros_like(time),                                   # never rises
    lambda time: np.where(time > 20e-9, 1.8, 0.0),                      # never falls
    lambda time: np.where(time < 50e-9, 1.8, 0.0),                      # falls first
    lambda time: np.where(np.sin(time * 1e8) > 0, 1.8, 0.0),            # two pulses
], ids=["flat", "stuck", "falling", "twice"])
def test_pulse_that_is_not_one_pulse_fails(wake):
    time = np.arange(0, 200e-9, 0.1e-9)
    with pytest.raises(WakeError):
        pulse_width(time, wake(time), 1.8)
