# ------------------------------------------------------------------------------
# wake.py   start-up run against the settled run, and the wake pulse
# ------------------------------------------------------------------------------

import numpy as np

from measure.waveform import WaveformError, crossings, cycle_amplitude

WINDOW     = 20e-9    # s
MIN_CYCLES = 10       # per window


class WakeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def _check(time, value, reference, start):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WakeError("time and value must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WakeError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise WakeError("time is not ascending")
    if not (np.isfinite(reference) and reference > 0):
        raise WakeError(f"settled reference {reference} is not a positive number")
    if start < time[0]:
        raise WakeError(f"first window at {start * 1e9:.1f} ns precedes the run")
    return time, value


def _windows(time, start, width):
    count = int(np.floor((time[-1] - start) / width + 1e-9))
    if count < 1:
        raise WakeError(
            f"run ends {(time[-1] - start) * 1e9:.1f} ns after the first window's start, "
            f"shorter than one {width * 1e9:.0f} ns window")
    return [(start + i * width, start + (i + 1) * width) for i in range(count)]


def _worst(errors):
    """The error of largest magnitude, with its sign, in percent."""
    errors = np.asarray(errors, dtype=float)
    return float(errors[np.argmax(np.abs(errors))])


# ------------------------------------------------------------------------------
# Distance from the settled run
# ------------------------------------------------------------------------------

def amplitude_error(time, startup, reference, start, width=WINDOW):
    """Worst window of the start-up amplitude against reference, signed, in %.

    Each window averages the per-cycle peak amplitude of the cycles centred in
    it. A window with fewer than MIN_CYCLES cycles raises WakeError.
    """
    time, startup = _check(time, startup, reference, start)
    try:
        centre, amplitude = cycle_amplitude(time, startup)
    except WaveformError as error:
        raise WakeError(f"no usable cycles ({error})") from None

    errors = []
    for lower, upper in _windows(time, start, width):
        inside = amplitude[(centre >= lower) & (centre < upper)]
        if inside.size < MIN_CYCLES:
            raise WakeError(f"{inside.size} cycles between {lower * 1e9:.0f} and "
                            f"{upper * 1e9:.0f} ns, needs {MIN_CYCLES}")
        errors.append((np.mean(inside) / reference - 1) * 100)
    return _worst(errors)


def frequency_error(time, startup, reference, start, width=WINDOW):
    """Worst window of the start-up frequency against reference, signed, in %.

    Each window's frequency spans its first and last rising zero crossings.
    """
    time, startup = _check(time, startup, reference, start)
    edges = crossings(time, startup, 0.0, "rising")

    errors = []
    for lower, upper in _windows(time, start, width):
        inside = edges[(edges >= lower) & (edges < upper)]
        if inside.size < MIN_CYCLES + 1:
            raise WakeError(f"{max(inside.size - 1, 0)} cycles between {lower * 1e9:.0f} "
                            f"and {upper * 1e9:.0f} ns, needs {MIN_CYCLES}")
        measured = (inside.size - 1) / (inside[-1] - inside[0])
        errors.append((measured / reference - 1) * 100)
    return _worst(errors)


# ------------------------------------------------------------------------------
# Wake pulse
# ------------------------------------------------------------------------------

def pulse_width(time, wake, supply):
    """Seconds between the wake line's one rising and one falling crossing of supply / 2."""
    time = np.asarray(time, dtype=float)
    wake = np.asarray(wake, dtype=float)
    if time.ndim != 1 or time.shape != wake.shape or time.size < 2:
        raise WakeError("time and wake must be 1-D arrays of one length")
    if not (np.isfinite(supply) and supply > 0):
        raise WakeError(f"supply {supply} is not a positive number")
    level = 0.5 * supply
    rising = crossings(time, wake, level, "rising")
    falling = crossings(time, wake, level, "falling")
    if rising.size != 1 or falling.size != 1:
        raise WakeError(f"wake line has {rising.size} rising and {falling.size} falling "
                        f"edges, expected one pulse")
    if falling[0] <= rising[0]:
        raise WakeError("wake line falls before it rises")
    return float(falling[0] - rising[0])
