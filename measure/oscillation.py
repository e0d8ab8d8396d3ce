# ------------------------------------------------------------------------------
# oscillation.py   frequency, amplitude and symmetry of the osc bench
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from measure import wake
from measure.margin import MarginError, value_at
from measure.startup import StartupError, t90
from measure.wake import WakeError
from measure.waveform import WaveformError, crossings, cycle_peaks, read_columns

MIN_CYCLES     = 3
AMPLITUDE_FROM = 100e-9    # s after enable, start-up amplitude against settled
FREQUENCY_FROM = 200e-9    # s after enable, start-up frequency against settled


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _span(time, start, stop):
    time = np.asarray(time, dtype=float)
    lower = time[0] if start is None else start
    upper = time[-1] if stop is None else stop
    return (time >= lower) & (time <= upper)


def frequency(time, vdiff, start=None, stop=None, cycles=None):
    """Mean frequency in Hz from interpolated rising zero crossings.

    Uses every whole cycle between start and stop, or the last cycles of them.
    """
    keep = _span(time, start, stop)
    edges = crossings(np.asarray(time)[keep], np.asarray(vdiff)[keep], 0.0, "rising")
    if cycles is not None:
        edges = edges[-(cycles + 1):]
    if edges.size < MIN_CYCLES + 1:
        raise WaveformError(f"only {max(edges.size - 1, 0)} whole cycles for the frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def amplitude(time, vdiff, start=None, stop=None):
    """Mean differential peak amplitude, half of max minus min per cycle."""
    keep = _span(time, start, stop)
    _, high, low = cycle_peaks(np.asarray(time)[keep], np.asarray(vdiff)[keep])
    if high.size < MIN_CYCLES:
        raise WaveformError(f"only {high.size} whole cycles for the amplitude")
    return float(np.mean(0.5 * (high - low)))


def duty_error(time, outp, outn, start=None, stop=None):
    """Distance of the differential output's high fraction from 50 %, in percent."""
    keep = _span(time, start, stop)
    time = np.asarray(time, dtype=float)[keep]
    difference = np.asarray(outp, dtype=float)[keep] - np.asarray(outn, dtype=float)[keep]
    rising = crossings(time, difference, 0.0, "rising")
    falling = crossings(time, difference, 0.0, "falling")

    fractions = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise WaveformError(f"cycle at {begin:.4g} s has {inside.size} falling edges")
        fractions.append((inside[0] - begin) / (end - begin))
    if len(fractions) < MIN_CYCLES:
        raise WaveformError(f"only {len(fractions)} whole cycles for the duty cycle")
    return abs(float(np.mean(fractions)) - 0.5) * 100


def imbalance(time, outp, outn, start=None, stop=None):
    """|A(outp) - A(outn)| over their mean in percent, A the mean peak-to-peak.

    Cycles are cut at the rising crossings of outp - outn, so both outputs
    are averaged over exactly the same cycles.
    """
    keep = _span(time, start, stop)
    time = np.asarray(time, dtype=float)[keep]
    positive = np.asarray(outp, dtype=float)[keep]
    negative = np.asarray(outn, dtype=float)[keep]
    edges = crossings(time, positive - negative, 0.0, "rising")
    if edges.size < MIN_CYCLES + 1:
        raise WaveformError(f"only {max(edges.size - 1, 0)} whole cycles for the imbalance")

    bounds = np.searchsorted(time, edges)
    swings = {"outp": [], "outn": []}
    for begin, end in zip(bounds[:-1], bounds[1:]):
        for name, trace in (("outp", positive), ("outn", negative)):
            segment = trace[begin:end]
            swings[name].append(segment.max() - segment.min())
    plus = float(np.mean(swings["outp"]))
    minus = float(np.mean(swings["outn"]))
    return abs(plus - minus) / (0.5 * (plus + minus)) * 100


# ------------------------------------------------------------------------------
# Tank loss
# ------------------------------------------------------------------------------

def mean_current(time, current, vdiff, start=None, stop=None):
    """Time average of a current over the whole cycles of vdiff in the window."""
    keep = _span(time, start, stop)
    time = np.asarray(time, dtype=float)[keep]
    current = np.asarray(current, dtype=float)[keep]
    edges = crossings(time, np.asarray(vdiff, dtype=float)[keep], 0.0, "rising")
    if edges.size < MIN_CYCLES + 1:
        raise WaveformError(f"only {max(edges.size - 1, 0)} whole cycles for the mean current")

    first, last = edges[0], edges[-1]
    inside = (time > first) & (time < last)
    grid = np.concatenate([[first], time[inside], [last]])
    return float(np.trapezoid(np.interp(grid, time, current), grid) / (last - first))


def tank_resistance(amplitude, tail_current):
    """Effective differential parallel resistance of a running tank.

    The pair switches the tail current fully, so the fundamental of the
    differential current is (2 / pi) of it and the tank's peak amplitude is
    that times the resistance.
    """
    if not amplitude > 0:
        raise WaveformError(f"amplitude {amplitude} V is not positive")
    if not abs(tail_current) > 0:
        raise WaveformError("no tail current")
    return amplitude / (2 / np.pi * abs(tail_current))


def coil_resistance(frequency, conductance, at):
    """The coil's own differential parallel resistance at a frequency."""
    try:
        value = value_at(frequency, conductance, at)
    except MarginError as error:
        raise WaveformError(f"coil sweep: {error}") from None
    if not value > 0:
        raise WaveformError(f"coil conductance {value} S at {at / 1e6:.3f} MHz is not positive")
    return 1 / value


# ------------------------------------------------------------------------------
# Bench summary
# ------------------------------------------------------------------------------

def summarize(directory, enable, window=100e-9):
    """Figures of the osc bench's files in DIR as (lines, failures).

    Frequency, amplitude, symmetry and the tank's loss come from the last
    window of the settled run, and the coil's own loss from coil.dat at that
    frequency. The start-up run gives t90 and its distance from the settled
    run, and each figure that it cannot give is left out with its reason in
    failures.
    """
    settled_time, settled, outp, outn, tail = read_columns(
        os.path.join(directory, "settled.dat"), ["time", "settled", "outp", "outn", "tail"])
    coil_frequency, coil_conductance = read_columns(
        os.path.join(directory, "coil.dat"), ["frequency", "coil_g"])
    time, startup, wake_line, supply = read_columns(
        os.path.join(directory, "startup.dat"), ["time", "startup", "wake", "supply"])
    start = settled_time[-1] - window

    settled_frequency = frequency(settled_time, settled, start)
    settled_amplitude = amplitude(settled_time, settled, start)
    tail_current = mean_current(settled_time, tail, settled, start)
    tank_rp = tank_resistance(settled_amplitude, tail_current)
    coil_rp = coil_resistance(coil_frequency, coil_conductance, settled_frequency)
    lines = [
        f"freq_mhz = {settled_frequency / 1e6:.3f}",
        f"vpk_v = {settled_amplitude:.4f}",
        f"duty_error_pct = {duty_error(settled_time, outp, outn, start):.3f}",
        f"imbalance_pct = {imbalance(settled_time, outp, outn, start):.3f}",
        f"note: tank_rp_ohm is the amplitude over 2 / pi of the mean tail current, "
        f"{abs(tail_current) * 1e3:.4f} mA",
        f"tank_rp_ohm = {tank_rp:.1f}",
        f"coil_rp_ohm = {coil_rp:.1f}",
        f"coil_share_pct = {100 * tank_rp / coil_rp:.1f}",
    ]
    failures = []
    checks = [
        ("t90_ns", 1e9, 2,
         lambda: t90(time, startup, enable, settled, settled_time)),
        ("wake_error_pct", 1, 3,
         lambda: abs(wake.amplitude_error(time, startup, settled_amplitude,
                                          enable + AMPLITUDE_FROM))),
        ("wake_freq_error_pct", 1, 4,
         lambda: abs(wake.frequency_error(time, startup, settled_frequency,
                                          enable + FREQUENCY_FROM))),
        ("wake_pulse_ns", 1e9, 2,
         lambda: wake.pulse_width(time, wake_line, float(supply[0]))),
    ]
    for name, scale, digits, figure in checks:
        try:
            value = figure()
        except (StartupError, WakeError) as error:
            failures.append(f"{name} failed: {str(error).replace('=', ' ')}")
            continue
        lines.append(f"{name} = {value * scale:.{digits}f}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.oscillation")
    parser.add_argument("directory")
    parser.add_argument("--enable-ns", type=float, required=True)
    parser.add_argument("--window-ns", type=float, default=100.0)
    arguments = parser.parse_args(argv)

    try:
        lines, failures = summarize(arguments.directory, arguments.enable_ns * 1e-9,
                                    arguments.window_ns * 1e-9)
    except (WaveformError, ValueError) as error:
        print(f"oscillation: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines + failures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
