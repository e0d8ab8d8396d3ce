# ------------------------------------------------------------------------------
# test_startup.py   settled check and t90 on analytic envelopes
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.startup import StartupError, final_amplitude, t90

FREQ   = 2.44e9
STEP   = 8e-12
END    = 700e-9
ENABLE = 20e-9
FINAL  = 1.1       # V
MIDDLE = 80e-9     # s, logistic envelope half-way point
TAU    = 8e-9      # s


def carrier(envelope):
    time = np.arange(0, END, STEP)
    return time, envelope(time) * np.sin(2 * math.pi * FREQ * time)


def logistic(final=FINAL, middle=MIDDLE, tau=TAU):
    return lambda time: np.where(time < ENABLE, 0.0, final / (1 + np.exp(-(time - middle) / tau)))


def settled():
    return carrier(lambda time: np.full_like(time, FINAL))


# ------------------------------------------------------------------------------
# Settled check
# ------------------------------------------------------------------------------

def test_final_amplitude_of_settled_run():
    time, voltage = settled()
    assert final_amplitude(time, voltage) == pytest.approx(FINAL, rel=1e-3)


@pytest.mark.parametrize("envelope", [
    lambda time: np.full_like(time, 1e-3),                      # dead
    lambda time: np.full_like(time, 0.65),                      # settled but small
    lambda time: 0.8 + 0.4 * time / END,                        # still rising
    lambda time: 1.2 - 0.4 * time / END,                        # still falling
], ids=["dead", "small", "rising", "falling"])
def test_final_amplitude_fails(envelope):
    time, voltage = carrier(envelope)
    with pytest.raises(StartupError):
        final_amplitude(time, voltage)


def test_flat_line_fails():
    time = np.arange(0, END, STEP)
    with pytest.raises(StartupError, match="not oscillating"):
        final_amplitude(time, np.zeros_like(time))


# ------------------------------------------------------------------------------
# t90
# ------------------------------------------------------------------------------

def test_t90_of_logistic_start():
    # envelope reaches 0.9 of final at MIDDLE + TAU ln 9
    time, startup = carrier(logistic())
    _, reference = settled()
    expected = MIDDLE + TAU * math.log(9) - ENABLE
    assert t90(time, startup, ENABLE, reference) == pytest.approx(expected, abs=0.5e-9)


def test_t90_moves_with_the_envelope():
    time, slow = carrier(logistic(middle=2 * MIDDLE, tau=2 * TAU))
    _, reference = settled()
    expected = 2 * MIDDLE + 2 * TAU * math.log(9) - ENABLE
    assert t90(time, slow, ENABLE, reference) == pytest.approx(expected, abs=0.5e-9)


def test_dead_start_fails():
    time, startup = carrier(lambda time: np.full_like(time, 1e-3))
    _, reference = settled()
    with pytest.raises(StartupError, match="start-up run"):
        t90(time, startup, ENABLE, reference)


def test_still_rising_start_fails():
    time, startup = carrier(logistic(middle=600e-9, tau=60e-9))
    _, reference = settled()
    with pytest.raises(StartupError, match="start-up run"):
        t90(time, startup, ENABLE, reference)


def test_dead_reference_fails():
    time, startup = carrier(logistic())
    _, reference = carrier(lambda time: np.full_like(time, 1e-3))
    with pytest.raises(StartupError, match="settled run"):
        t90(time, startup, ENABLE, reference)


def test_start_that_ends_low_fails():
    # settled on its own at 70 % of the reference, so its own end passes
    time, startup = carrier(logistic(final=0.7 * FINAL + 0.01))
    _, reference = settled()
    with pytest.raises(StartupError, match="never reaches"):
        t90(time, startup, ENABLE, reference)


def test_late_second_rise_gives_the_later_t90():
    # a shelf at 70 % of final, then a second rise to the settled amplitude;
    # t90 against its own early level would be near 90 ns
    shelf = 0.7 * FINAL
    second = 300e-9

    def envelope(time):
        first = logistic(final=shelf)(time)
        rise = (FINAL - shelf) / (1 + np.exp(-(time - second) / TAU))
        return np.where(time < ENABLE, 0.0, first + rise)

    time, startup = carrier(envelope)
    _, reference = settled()
    fraction = (0.9 * FINAL - shelf) / (FINAL - shelf)
    expected = second + TAU * math.log(fraction / (1 - fraction)) - ENABLE
    assert t90(time, startup, ENABLE, reference) == pytest.approx(expected, abs=1e-9)


def test_short_run_fails():
    time, startup = carrier(logistic())
    _, reference = settled()
    keep = time < ENABLE + 500e-9
    with pytest.raises(StartupError, match="after enable"):
        t90(time[keep], startup[keep], ENABLE, reference[keep])
