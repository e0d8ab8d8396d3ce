# ------------------------------------------------------------------------------
# isf.py   impulse sensitivity from charge injection runs
# ------------------------------------------------------------------------------
#
# s(phase) = delta_phase / delta_q in rad/C, which is Gamma / qmax in the terms
# of Hajimiri and Lee, "A general theory of phase noise in electrical
# oscillators". Phase 0 is the rising zero crossing of the observed voltage,
# and a positive step means that the injected run leads the reference.

import math
from dataclasses import dataclass

import numpy as np

from measure.waveform import WaveformError, crossings, cycle_amplitude

PHASES   = 16
SPACING  = 10e-9     # s, least time between pulses
WIDTH    = 10e-12    # s, base of each triangular pulse
SETTLE   = 5e-9      # s, amplitude transient after a pulse
AVERAGE  = 3e-9      # s, window of crossings averaged on each side
GUARD    = 0.2e-9    # s, kept clear before a pulse


class IsfError(ValueError):
    pass


@dataclass
class Plan:
    times: np.ndarray     # s, pulse centres in time order
    phases: np.ndarray    # rad, planned phase of each pulse
    period: float         # s, from the reference run


@dataclass
class Isf:
    phases: np.ndarray         # rad, sorted
    sensitivity: np.ndarray    # rad/C
    rms: float
    dc: float


# ------------------------------------------------------------------------------
# Planning and stimulus
# ------------------------------------------------------------------------------

def plan(time, voltage, start, count=PHASES, spacing=SPACING, order=None):
    """Pulse times at phases k/count of the reference cycle, spacing apart.

    Each time is a reference rising crossing plus k/count of the local
    period, so a slow drift of the reference frequency does not skew the
    phases. order lists the phase indices in the order they are injected
    (time order), by default 0 to count-1.
    """
    order = list(range(count)) if order is None else list(order)
    if sorted(order) != list(range(count)):
        raise IsfError(f"order must be a permutation of 0 to {count - 1}")

    edges = crossings(time, voltage, 0.0, "rising")
    edges = edges[edges >= start]
    if edges.size < 4:
        raise IsfError("reference run holds too few cycles after the start")
    period = float(np.mean(np.diff(edges)))

    local = np.diff(edges)
    times, phases = [], []
    earliest = start
    for k in order:
        offsets = edges[:-1] + k / count * local
        candidates = np.nonzero(offsets >= earliest)[0]
        if candidates.size == 0:
            raise IsfError(f"reference run too short for {count} pulses {spacing * 1e9:.0f} ns apart")
        pulse = offsets[candidates[0]]
        times.append(pulse)
        phases.append(2 * math.pi * k / count)
        earliest = pulse + spacing

    last = times[-1] + SETTLE + AVERAGE
    if last > np.asarray(time)[-1]:
        raise IsfError(f"reference run ends before the last pulse settles ({last * 1e9:.1f} ns)")
    return Plan(np.array(times), np.array(phases), period)


def pwl_source(name, node, times, charge, width=WIDTH, ground="0"):
    """A SPICE current source of triangular pulses, each carrying charge into node."""
    times = np.asarray(times, dtype=float)
    if np.any(np.diff(times) <= width):
        raise IsfError("pulses overlap, spacing must exceed the pulse width")
    if times[0] - width / 2 <= 0:
        raise IsfError("first pulse starts before time zero")
    peak = 2 * charge / width

    points = ["0 0"]
    for centre in times:
        points += [f"{centre - width / 2:.9e} 0", f"{centre:.9e} {peak:.6e}",
                   f"{centre + width / 2:.9e} 0"]
    lines = [f"{name} {ground} {node} pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Phase steps
# ------------------------------------------------------------------------------

def _offsets(time_ref, v_ref, time_inj, v_inj, period):
    """Crossing times of the injected run and their phase lead on the reference."""
    at, lead = [], []
    for edge in ("rising", "falling"):
        reference = crossings(time_ref, v_ref, 0.0, edge)
        injected = crossings(time_inj, v_inj, 0.0, edge)
        if reference.size < 2 or injected.size < 2:
            raise IsfError(f"too few {edge} crossings to compare the runs")
        index = np.clip(np.searchsorted(reference, injected), 1, reference.size - 1)
        nearest = np.where(np.abs(reference[index - 1] - injected) < np.abs(reference[index] - injected),
                           index - 1, index)
        delay = injected - reference[nearest]
        at.append(injected)
        lead.append(-2 * math.pi * delay / period)
    at = np.concatenate(at)
    lead = np.concatenate(lead)
    keep = np.argsort(at)
    return at[keep], lead[keep]


def _amplitude(time, voltage, start, stop):
    # widened backwards only, to hold whole cycles without reaching the pulse
    keep = (time >= start - 1e-9) & (time <= stop)
    _, amplitude = cycle_amplitude(time[keep], voltage[keep])
    if amplitude.size < 2:
        raise IsfError(f"too few cycles for the amplitude near {start * 1e9:.2f} ns")
    return float(np.mean(amplitude))


def phase_steps(time_ref, v_ref, time_inj, v_inj, plan_, settle=SETTLE, average=AVERAGE, guard=GUARD):
    """Phase step of each planned pulse, in the plan's time order.

    Returns (step, lead, ratio) per pulse. step (rad) is the mean phase lead
    of the injected run over its crossings from settle to settle + average
    after the pulse, less the mean lead over the average window that ends
    guard before it. lead is that earlier mean, so the pulse really lands at
    the planned phase plus lead. ratio is the injected run's amplitude over
    the reference's in the same window.
    """
    time_ref, v_ref = np.asarray(time_ref, dtype=float), np.asarray(v_ref, dtype=float)
    time_inj, v_inj = np.asarray(time_inj, dtype=float), np.asarray(v_inj, dtype=float)
    times = plan_.times
    if np.any(times[1:] - average - guard < times[:-1] + settle):
        raise IsfError("pulses too close for the settle and averaging windows")

    at, lead = _offsets(time_ref, v_ref, time_inj, v_inj, plan_.period)
    if np.max(np.abs(lead)) > math.pi / 2:
        raise IsfError("injected run drifts more than a quarter cycle, charge too large")

    steps, leads, ratios = [], [], []
    for centre in times:
        begin, end = centre - guard - average, centre - guard
        before = lead[(at >= begin) & (at <= end)]
        after = lead[(at >= centre + settle) & (at <= centre + settle + average)]
        if before.size < 3 or after.size < 3:
            raise IsfError(f"too few crossings around the pulse at {centre * 1e9:.2f} ns")
        steps.append(np.mean(after) - np.mean(before))
        leads.append(np.mean(before))
        ratios.append(_amplitude(time_inj, v_inj, begin, end) / _amplitude(time_ref, v_ref, begin, end))
    return np.array(steps), np.array(leads), np.array(ratios)


def sensitivity(plan_, steps, charge, leads=None, ratios=None):
    """s(phase) = delta_phase / delta_q with its rms and mean over the cycle.

    Each sample is placed at its true phase (planned plus lead) and scaled to
    the reference amplitude, because s goes as 1 / amplitude. rms and mean
    come from a least-squares Fourier series of count / 2 - 1 harmonics, so
    phases a little off the uniform grid cost no accuracy.
    """
    count = plan_.phases.size
    leads = np.zeros(count) if leads is None else np.asarray(leads, dtype=float)
    ratios = np.ones(count) if ratios is None else np.asarray(ratios, dtype=float)
    phases = np.mod(plan_.phases + leads, 2 * math.pi)
    values = np.asarray(steps, dtype=float) / charge * ratios

    harmonics = max(count // 2 - 1, 0)
    columns = [np.ones(count)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise IsfError("injection phases too uneven for the Fourier fit")
    dc = float(coefficients[0])
    rms = math.sqrt(dc ** 2 + 0.5 * float(np.sum(coefficients[1:] ** 2)))

    order = np.argsort(phases)
    return Isf(phases[order], values[order], rms, dc)


def measure(time_ref, v_ref, time_inj, v_inj, plan_, charge, **windows):
    """Isf of one node from its reference and injected runs."""
    try:
        steps, leads, ratios = phase_steps(time_ref, v_ref, time_inj, v_inj, plan_, **windows)
    except WaveformError as error:
        raise IsfError(str(error)) from None
    return sensitivity(plan_, steps, charge, leads, ratios)
