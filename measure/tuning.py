# ------------------------------------------------------------------------------
# tuning.py   band coverage, Kvco and folds of the tuning bench
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

BANDS        = tuple(range(8))
VCTRL        = (0.3, 0.6, 0.9, 1.2, 1.5)    # V
CHANNEL_LOW  = 2400.0                       # MHz
CHANNEL_HIGH = 2483.5                       # MHz
CHANNEL      = 0.5 * (CHANNEL_LOW + CHANNEL_HIGH)
MAX_OFFSET   = 10.0                         # mV, varactor gate against vvar
MAX_TUNE     = 1.0                          # mV, vctrl against its source
MAX_DRIFT    = 1.0                          # %, amplitude over the window

# the deck's tank crossings, whose failed measures mark a point dead
CROSSINGS = ("first", "early", "late", "last")
CROSSING_ERROR  = re.compile(r"error: measure\s+(\w+)\s+when\(when\)\s*:\s*out of interval$")
CROSSING_FAILED = re.compile(r"meas\s+tran\s+(\w+)\s+when\s+tank=0\s.*failed!$")


class TuningError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """One tuning point. A point without oscillation has no figures, only
    its amplitude after the kick and at the end of its run."""
    band: int
    vctrl: float
    freq_mhz: float | None
    vpk_v: float | None
    swing_mvpp: float | None
    gate_offset_mv: float | None
    tune_offset_mv: float | None
    vgs_peak_v: float | None
    drift_pct: float | None
    runs: int
    kicked_v: float | None = None
    remaining_v: float | None = None

    @property
    def oscillates(self):
        return self.freq_mhz is not None


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def parse_point(line, number):
    """A point line: band, vctrl and either the seven figures or 'none' and
    the amplitudes after the kick and at the end, then the run count."""
    fields = line.split()
    dead = fields[3:4] == ["none"]
    if fields[:1] != ["point"] or len(fields) != (7 if dead else 11):
        raise TuningError(f"line {number}: garbled point line: {line.strip()}")
    try:
        band = int(fields[1])
        vctrl = float(fields[2])
        values = [float(field) for field in fields[4 if dead else 3:-1]]
        runs = int(float(fields[-1]))
    except (ValueError, OverflowError):
        raise TuningError(f"line {number}: garbled point line: {line.strip()}") from None
    if not all(math.isfinite(value) for value in [vctrl, *values]):
        raise TuningError(f"line {number}: value that is not finite: {line.strip()}")
    if band not in BANDS:
        raise TuningError(f"line {number}: band {band} outside 0 to 7")
    if runs < 1 or runs != float(fields[-1]):
        raise TuningError(f"line {number}: run count {fields[-1]} is not a whole number of runs")
    if dead and min(values) < 0:
        raise TuningError(f"line {number}: negative amplitude: {line.strip()}")

    nearest = min(VCTRL, key=lambda level: abs(level - vctrl))
    if abs(nearest - vctrl) > 1e-3:
        raise TuningError(f"line {number}: vctrl {vctrl} is not a tuning point")
    if dead:
        return Point(band, nearest, *[None] * 7, runs, *values)
    return Point(band, nearest, *values, runs)


def reasons(point):
    """Why a point has not settled, as short words: none for a settled point."""
    if not point.oscillates:
        return ["no oscillation"]
    found = []
    if abs(point.gate_offset_mv) > MAX_OFFSET:
        found.append("gate offset")
    if abs(point.tune_offset_mv) > MAX_TUNE:
        found.append("vctrl offset")
    if abs(point.drift_pct) > MAX_DRIFT:
        found.append("amplitude drift")
    return found


def status(point):
    found = reasons(point)
    if not found:
        return "settled"
    if not point.oscillates:
        return (f"no oscillation: {1000 * point.kicked_v:.3g} mV after the kick, "
                f"{1000 * point.remaining_v:.3g} mV at the end")
    return "not settled: " + ", ".join(found)


def check_settled(point):
    """Raises at a point without oscillation, or whose varactor gate is more
    than 10 mV off vvar, whose vctrl is more than 1 mV off its source or
    whose amplitude moves by more than 1 % over the window, because it has
    not settled and its figures mean little."""
    where = f"band {point.band} vctrl {point.vctrl}"
    if not point.oscillates:
        raise TuningError(
            f"{where}: no oscillation, the tank dies out from {1000 * point.kicked_v:.3g} mV "
            f"after the kick to {1000 * point.remaining_v:.3g} mV at the end")
    if abs(point.gate_offset_mv) > MAX_OFFSET:
        raise TuningError(
            f"{where}: varactor gate offset {point.gate_offset_mv:.1f} mV exceeds "
            f"{MAX_OFFSET:.0f} mV, point not settled")
    if abs(point.tune_offset_mv) > MAX_TUNE:
        raise TuningError(
            f"{where}: vctrl offset {point.tune_offset_mv:.2f} mV exceeds "
            f"{MAX_TUNE:.0f} mV, point not settled")
    if abs(point.drift_pct) > MAX_DRIFT:
        raise TuningError(
            f"{where}: amplitude moves {point.drift_pct:+.1f} % over the window, against "
            f"at most {MAX_DRIFT:.0f} %, so the oscillation has not settled or dies out")


class Watch:
    """Follows a bench log line by line, and raises at the first ngspice
    error, named by the point that it came in.

    A failed tank crossing inside a point is the deck's sign of a tank that
    died out, and stands only if that point is then printed without
    oscillation: a failed measure keeps its old value, so figures printed
    after one would be stale.
    """

    def __init__(self):
        self.where = "before the first point"
        self.begun = None
        self.crossing = None
        self.number = 0

    def line(self, line):
        self.number += 1
        words = line.split()
        if words[:1] == ["begin"] and len(words) == 3:
            self.where = f"band {words[1]} vctrl {words[2]}"
            self.begun = words[1:]
            self.crossing = None
            return None

        # failed tank crossings
        lowered = line.strip().lower()
        crossing = CROSSING_ERROR.match(lowered) or CROSSING_FAILED.match(lowered)
        if crossing and crossing[1] in CROSSINGS and self.begun:
            self.crossing = self.crossing or line.strip()
            return None

        if (lowered.startswith(("error", "doanalyses")) or "timestep too small" in lowered
                or (lowered.startswith("meas") and "failed" in lowered)):
            raise TuningError(f"ngspice failed at {self.where}: {line.strip()}")
        if not line.lstrip().startswith("point"):
            return None

        point = parse_point(line, self.number)
        if self.begun and words[1:3] != self.begun:
            raise TuningError(f"line {self.number}: point band {words[1]} vctrl {words[2]} "
                              f"printed inside {self.where}")
        if self.crossing and point.oscillates:
            raise TuningError(f"{self.where}: the tank crossing failed ({self.crossing}), "
                              "yet the point printed figures, which would be old values")
        return point


def read_points(text):
    """The 40 tuning points of a bench log, sorted by band and vctrl, each
    as printed, settled or not.

    The log must hold no ngspice error, besides the failed tank crossings of
    a point printed without oscillation. Every line that starts with 'point'
    must parse, and each of the 8 bands by 5 vctrl values must appear
    exactly once.
    """
    watch = Watch()
    found = {}
    for line in text.splitlines():
        point = watch.line(line)
        if point is None:
            continue
        key = (point.band, point.vctrl)
        if key in found:
            raise TuningError(f"line {watch.number}: band {key[0]} vctrl {key[1]} given twice")
        found[key] = point

    missing = [(band, level) for band in BANDS for level in VCTRL if (band, level) not in found]
    if missing:
        listed = ", ".join(f"band {band} vctrl {level}" for band, level in missing[:5])
        raise TuningError(f"{len(missing)} tuning points missing ({listed})")
    return [found[(band, level)] for band in BANDS for level in VCTRL]


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def _kvco(points):
    """Largest |df/dVctrl| over the segments of one band that hold the channel."""
    slopes = []
    for first, second in zip(points[:-1], points[1:]):
        low, high = sorted((first.freq_mhz, second.freq_mhz))
        if low <= CHANNEL <= high:
            slopes.append(abs((second.freq_mhz - first.freq_mhz) / (second.vctrl - first.vctrl)))
    return max(slopes) if slopes else None


def _span(points):
    frequencies = [point.freq_mhz for point in points]
    return max(frequencies) - min(frequencies)


def _step(upper, lower):
    """Largest frequency step between two adjacent bands at equal vctrl."""
    return max(abs(high.freq_mhz - low.freq_mhz) for high, low in zip(upper, lower))


def _at(points, band, vctrl):
    for point in points:
        if (point.band, point.vctrl) == (band, vctrl):
            return point.freq_mhz
    raise TuningError(f"band {band} vctrl {vctrl} missing")


def _folds(points):
    steps = np.sign(np.diff([point.freq_mhz for point in points]))
    steps = steps[steps != 0]
    return int(np.count_nonzero(steps[1:] != steps[:-1]))


def summarize(points):
    """Coverage, spans and steps, band edges, worst amplitude and swing,
    varactor stress, Kvco and folds.

    Raises at a point that has not settled.
    """
    for point in points:
        check_settled(point)

    bands = {}
    for band in BANDS:
        members = [point for point in points if point.band == band]
        frequencies = [point.freq_mhz for point in members]
        margin = min(max(frequencies) - CHANNEL_HIGH, CHANNEL_LOW - min(frequencies))
        bands[band] = (margin, members)

    cover_band = max(BANDS, key=lambda band: bands[band][0])
    folds = {band: _folds(bands[band][1]) for band in BANDS}
    return {
        "cover_margin_mhz": bands[cover_band][0],
        "cover_band": cover_band,
        "vpk_min_v": min(point.vpk_v for point in points),
        "swing_min_mvpp": min(point.swing_mvpp for point in points),
        "kvco_mhz_per_v": _kvco(bands[cover_band][1]),
        "vgs_peak_max_v": max(point.vgs_peak_v for point in points),
        "fold_count": sum(folds.values()),
        "folds": folds,
        "span_min_mhz": min(_span(bands[band][1]) for band in BANDS),
        "step_max_mhz": max(_step(bands[band][1], bands[band + 1][1]) for band in BANDS[:-1]),
        "band0_top_mhz": _at(points, 0, VCTRL[0]),
        "band7_bottom_mhz": _at(points, 7, VCTRL[-1]),
        "band4_mid_mhz": _at(points, 4, VCTRL[2]),
        "gate_offset_max_mv": max(abs(point.gate_offset_mv) for point in points),
        "vctrl_offset_max_mv": max(abs(point.tune_offset_mv) for point in points),
        "point_reruns": sum(point.runs - 1 for point in points),
    }


# ------------------------------------------------------------------------------
# Point table
# ------------------------------------------------------------------------------

COLUMNS = (("band", 4), ("vctrl V", 7), ("freq MHz", 9), ("vpk V", 7), ("swing mVpp", 10),
           ("gate off mV", 11), ("vctrl off mV", 12), ("Vgs peak V", 10), ("drift %", 8),
           ("runs", 4))


def point_lines(points):
    """A header and one line per point, with its status. No line has the
    form 'name = number', so that none reads as a figure."""
    lines = ["  ".join(f"{name:>{width}}" for name, width in COLUMNS) + "  status"]
    for point in points:
        if point.oscillates:
            values = (f"{point.freq_mhz:.2f}", f"{point.vpk_v:.4f}", f"{point.swing_mvpp:.1f}",
                      f"{point.gate_offset_mv:.2f}", f"{point.tune_offset_mv:+.3f}",
                      f"{point.vgs_peak_v:.4f}", f"{point.drift_pct:+.2f}")
        else:
            values = ("-",) * 7
        cells = (str(point.band), f"{point.vctrl:.1f}", *values, str(point.runs))
        lines.append("  ".join(f"{cell:>{width}}" for cell, (_, width) in zip(cells, COLUMNS))
                     + f"  {status(point)}")
    return lines


def shortfall(points):
    """A plain line that counts and names the points that are not settled,
    or None when every point is."""
    failing = [point for point in points if reasons(point)]
    if not failing:
        return None
    dead = sum(not point.oscillates for point in failing)
    named = ", ".join(f"band {point.band} vctrl {point.vctrl} ({', '.join(reasons(point))})"
                      for point in failing)
    return (f"{len(failing)} of {len(points)} points not settled, {dead} of them without "
            f"oscillation, so no tuning figure is given: {named}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tuning")
    parser.add_argument("logfile")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.logfile) as handle:
            points = read_points(handle.read())
    except (OSError, TuningError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    # every point, then the figures only when all of them settled
    for line in point_lines(points):
        print(line)
    sys.stdout.flush()
    missed = shortfall(points)
    if missed:
        print(f"tuning: {missed}", file=sys.stderr)
        return 1
    try:
        summary = summarize(points)
    except TuningError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    print(f"cover_margin_mhz = {summary['cover_margin_mhz']:.2f}")
    print(f"cover_band = {summary['cover_band']}")
    print(f"vpk_min_v = {summary['vpk_min_v']:.4f}")
    print(f"swing_min_mvpp = {summary['swing_min_mvpp']:.1f}")
    print(f"vgs_peak_max_v = {summary['vgs_peak_max_v']:.4f}")
    print(f"fold_count = {summary['fold_count']}")
    print(f"span_min_mhz = {summary['span_min_mhz']:.2f}")
    print(f"step_max_mhz = {summary['step_max_mhz']:.2f}")
    print(f"band0_top_mhz = {summary['band0_top_mhz']:.2f}")
    print(f"band7_bottom_mhz = {summary['band7_bottom_mhz']:.2f}")
    print(f"band4_mid_mhz = {summary['band4_mid_mhz']:.2f}")
    print(f"gate_offset_max_mv = {summary['gate_offset_max_mv']:.2f}")
    print(f"vctrl_offset_max_mv = {summary['vctrl_offset_max_mv']:.3f}")
    print(f"point_reruns = {summary['point_reruns']}")
    for band, count in summary["folds"].items():
        if count:
            print(f"band {band} folds {count} times over vctrl")
    if summary["kvco_mhz_per_v"] is None:
        print(f"tuning: band {summary['cover_band']} does not hold {CHANNEL} MHz, "
              "so Kvco at the channel is not measured", file=sys.stderr)
        return 1
    print(f"kvco_mhz_per_v = {summary['kvco_mhz_per_v']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
