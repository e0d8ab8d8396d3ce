# ------------------------------------------------------------------------------
# startup.py   settled amplitude check and t90 of the start-up
# ------------------------------------------------------------------------------

import numpy as np

from measure.waveform import WaveformError, cycle_amplitude

WINDOW        = 100e-9    # s, averaging window at the end of a run
MIN_AMPLITUDE = 0.7       # V, differential peak
TOLERANCE     = 0.02      # last window against the one before
MIN_RUN       = 600e-9    # s, from enable to the end of the start-up run
MIN_CYCLES    = 10        # per window
FRACTION      = 0.9


class StartupError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Settled amplitude
# ------------------------------------------------------------------------------

def final_amplitude(time, vdiff, window=WINDOW, minimum=MIN_AMPLITUDE, tolerance=TOLERANCE):
    """Mean peak over the last window, checked for level and for settling.

    The mean peak of the last window must be at least minimum and within
    tolerance of the mean over the window before it, else StartupError.
    """
    time = np.asarray(time, dtype=float)
    try:
        centre, amplitude = cycle_amplitude(time, vdiff)
    except WaveformError as error:
        raise StartupError(f"no usable cycles ({error})") from None

    end = time[-1]
    last = amplitude[(centre > end - window) & (centre <= end)]
    before = amplitude[(centre > end - 2 * window) & (centre <= end - window)]
    if last.size < MIN_CYCLES or before.size < MIN_CYCLES:
        raise StartupError(
            f"not oscillating at the end of the run ({last.size} and {before.size} "
            f"cycles in the last two {window * 1e9:.0f} ns windows)")

    final = float(np.mean(last))
    previous = float(np.mean(before))
    if final < minimum:
        raise StartupError(f"final amplitude {final:.3f} V is below {minimum:.3f} V")
    change = (final - previous) / previous
    if abs(change) > tolerance:
        raise StartupError(
            f"not settled: final amplitude {final:.3f} V moved {change * 100:+.1f} % "
            f"from {previous:.3f} V over the last {window * 1e9:.0f} ns")
    return final


# ------------------------------------------------------------------------------
# t90
# ------------------------------------------------------------------------------

def t90(time, startup, enable, settled, settled_time=None, fraction=FRACTION, min_run=MIN_RUN):
    """Seconds from enable until the start-up envelope reaches fraction of final.

    The final amplitude comes from the settled run (same corner, started in
    its running state), and both it and the end of the start-up run must pass
    final_amplitude(). The envelope is the per-cycle peak amplitude, and its
    crossing of the target is interpolated between cycle centres.
    """
    time = np.asarray(time, dtype=float)
    startup = np.asarray(startup, dtype=float)
    settled_time = time if settled_time is None else np.asarray(settled_time, dtype=float)

    if time[-1] - enable < min_run:
        raise StartupError(
            f"run ends {(time[-1] - enable) * 1e9:.0f} ns after enable, "
            f"needs {min_run * 1e9:.0f} ns")

    try:
        reference = final_amplitude(settled_time, settled)
    except StartupError as error:
        raise StartupError(f"settled run: {error}") from None

    running = time >= enable
    try:
        own = final_amplitude(time[running], startup[running])
    except StartupError as error:
        raise StartupError(f"start-up run: {error}") from None

    centre, amplitude = cycle_amplitude(time[running], startup[running])
    target = fraction * reference
    reached = np.nonzero(amplitude >= target)[0]
    if reached.size == 0:
        raise StartupError(
            f"envelope never reaches {target:.3f} V, start-up run ends at {own:.3f} V "
            f"against {reference:.3f} V settled")

    i = reached[0]
    if i == 0:
        crossing = centre[0]
    else:
        t0, t1 = centre[i - 1], centre[i]
        a0, a1 = amplitude[i - 1], amplitude[i]
        crossing = t0 + (target - a0) * (t1 - t0) / (a1 - a0)
    return float(crossing - enable)
