# ------------------------------------------------------------------------------
# margin.py   start-up margin of the tank at resonance
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from measure.waveform import WaveformError, read_columns

COLUMNS = ("frequency", "tank_g", "tank_b", "coil_g")


class MarginError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    band: int
    vctrl: float      # V
    frequency: float  # Hz, where the tank's susceptance crosses zero
    net: float        # S, Re(Y) of the tank there
    pair: float       # S, the pair's negative conductance, gm / 2
    coil: float       # S, the coil's own differential conductance there

    @property
    def loss(self):
        return self.net + self.pair

    @property
    def margin(self):
        return self.pair / self.loss

    @property
    def coil_share_pct(self):
        return 100 * self.coil / self.loss


# ------------------------------------------------------------------------------
# Resonance
# ------------------------------------------------------------------------------

def _checked(frequency, *columns):
    frequency = np.asarray(frequency, dtype=float)
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if frequency.ndim != 1 or frequency.size < 2:
        raise MarginError("a sweep needs at least two frequencies")
    for array in arrays:
        if array.shape != frequency.shape:
            raise MarginError("sweep columns differ in length")
    if not all(np.all(np.isfinite(array)) for array in [frequency] + arrays):
        raise MarginError("sweep holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MarginError("sweep frequencies do not rise")
    return frequency, arrays


def resonance(frequency, susceptance):
    """Frequency where the susceptance rises through zero, interpolated.

    A parallel tank turns from inductive to capacitive there. A fall through
    zero is a pole of the admittance and is passed over. No rising crossing,
    or more than one, raises.
    """
    frequency, (susceptance,) = _checked(frequency, susceptance)
    before, after = susceptance[:-1], susceptance[1:]
    index = np.nonzero((before < 0) & (after >= 0))[0]
    if index.size == 0:
        raise MarginError(f"the susceptance does not rise through zero from "
                          f"{frequency[0] / 1e6:.1f} to {frequency[-1] / 1e6:.1f} MHz")
    if index.size > 1:
        found = ", ".join(f"{frequency[i] / 1e6:.1f}" for i in index)
        raise MarginError(f"the susceptance rises through zero {index.size} times "
                          f"(near {found} MHz)")
    i = index[0]
    return float(frequency[i] - before[i] * (frequency[i + 1] - frequency[i])
                 / (after[i] - before[i]))


def value_at(frequency, values, at):
    """Linear interpolation of a swept value, inside the sweep only."""
    frequency, (values,) = _checked(frequency, values)
    if not frequency[0] <= at <= frequency[-1]:
        raise MarginError(f"{at / 1e6:.3f} MHz lies outside the sweep "
                          f"({frequency[0] / 1e6:.1f} to {frequency[-1] / 1e6:.1f} MHz)")
    return float(np.interp(at, frequency, values))


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def pair_conductance(gm):
    """Differential negative conductance of a cross-coupled pair.

    Each device injects gm times the far node's voltage, so a pair of total
    transconductance gm_p (drains on one node) and gm_n (the other) gives
    (gm_p + gm_n) / 4 across the tank: gm / 2 for two equal devices. The
    sum holds however the devices are split into fingers.
    """
    values = [float(value) for value in gm]
    if len(values) < 2:
        raise MarginError(f"a cross-coupled pair needs at least two devices, got {len(values)}")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MarginError(f"pair gm not positive: {values}")
    return sum(values) / 4


def read_sweep(path):
    """Frequency, tank conductance and susceptance and coil conductance."""
    try:
        return read_columns(path, COLUMNS)
    except WaveformError as error:
        raise MarginError(str(error)) from None


def measure_point(band, vctrl, sweep, gm):
    """One point from its AC sweep and the pair's gm at the operating point."""
    frequency, tank_g, tank_b, coil_g = sweep
    centre = resonance(frequency, tank_b)
    point = Point(band, vctrl, centre, value_at(frequency, tank_g, centre),
                  pair_conductance(gm), value_at(frequency, coil_g, centre))
    if not point.loss > 0:
        raise MarginError(f"band {band} at {vctrl} V: tank loss {point.loss * 1e3:.3f} mS "
                          f"is not positive")
    if not point.coil > 0:
        raise MarginError(f"band {band} at {vctrl} V: coil conductance "
                          f"{point.coil * 1e3:.3f} mS is not positive")
    return point


def least(points, key):
    """The point with the smallest key, of at least one."""
    points = list(points)
    if not points:
        raise MarginError("no points")
    return min(points, key=key)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

HEADER = (f"{'band':>4} {'vctrl_v':>8} {'resonance_mhz':>14} {'g_net_ms':>9} "
          f"{'g_pair_ms':>10} {'g_loss_ms':>10} {'margin':>7} {'coil_pct':>9}")


def report(points):
    """A table of every point, then the figures and where each worst lies."""
    points = list(points)
    worst = least(points, lambda point: point.margin)
    coil = least(points, lambda point: point.coil_share_pct)
    lines = [HEADER]
    for point in points:
        lines.append(f"{point.band:>4} {point.vctrl:>8.2f} {point.frequency / 1e6:>14.2f} "
                     f"{point.net * 1e3:>9.3f} {point.pair * 1e3:>10.3f} "
                     f"{point.loss * 1e3:>10.3f} {point.margin:>7.3f} "
                     f"{point.coil_share_pct:>9.1f}")
    lines += [
        f"least margin at band {worst.band}, vctrl {worst.vctrl:.2f} V",
        f"least coil share at band {coil.band}, vctrl {coil.vctrl:.2f} V",
        f"startup_margin_min = {worst.margin:.3f}",
        f"startup_coil_share_min_pct = {coil.coil_share_pct:.1f}",
    ]
    return lines
