# ------------------------------------------------------------------------------
# modelfit.py   fit of the real-number model from transistor runs
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from measure import isf, pnoise
from measure.wake import WakeError, pulse_width
from measure.waveform import WaveformError, crossings, cycle_amplitude

FIT_BANDS      = (0, 1)
MIN_LEVELS     = 4          # vctrl values a fit band must hold
MAX_GATE_MV    = 10.0       # varactor gate mean against vvar
MAX_TUNE_MV    = 25.0       # vctrl mean against its source
FREQ_RANGE     = (1e9, 5e9)
ENVELOPE_LOW   = 0.05       # of the settled amplitude, envelope fit window
ENVELOPE_HIGH  = 0.8
FRACTION       = 0.9        # t90
ISF_RMS        = 1 / math.sqrt(2)

# Package order and units, as the model imports them
PARAMETERS = (
    ("INDUCTANCE_H",            "coil differential inductance at 2.44 GHz"),
    ("FIXED_CAPACITANCE_F",     "tank capacitance that no control moves"),
    ("BANK_STEP_F",             "one code step, fitted from b0 alone"),
    ("VARACTOR_MID_F",          "varactor pair at the C-V centre, above its floor"),
    ("VARACTOR_SWING_F",        "half the C-V swing"),
    ("VARACTOR_CENTRE_V",       ""),
    ("VARACTOR_WIDTH_V",        ""),
    ("TAIL_CURRENT_A",          ""),
    ("PARALLEL_RESISTANCE_OHM", "coil parallel loss at 2.44 GHz"),
    ("HEADROOM_V",              "twice the running tap voltage"),
    ("WAKE_PULSE_S",            "enable to the end of the wake pulse"),
    ("TAIL_SETTLING_S",         "pulse end to growth, negative if growth starts sooner"),
    ("GROWTH_TIME_S",           "envelope time constant of the growth"),
    ("START_AMPLITUDE_V",       "envelope when growth starts"),
    ("CLOCK_AMPLITUDE_V",       "least amplitude the buffer turns into a clock"),
    ("JITTER_COEFFICIENT_S",    "accumulated jitter variance per second of interval"),
)


class ModelFitError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    index: int
    band: int
    vctrl: float          # V, the source
    mean_vctrl: float     # V, at the varactors over the measured cycles
    frequency: float      # Hz
    amplitude: float      # V, differential peak
    gate_offset_mv: float
    tune_offset_mv: float
    tail_current: float   # A
    tap: float            # V
    tries: int


@dataclass(frozen=True)
class Tank:
    inductance: float     # H
    fixed: float          # F, with the varactor floor
    step: float           # F
    mid: float            # F
    swing: float          # F
    centre: float         # V
    width: float          # V

    def capacitance(self, band, vctrl):
        return (self.fixed + band * self.step + self.mid
                + self.swing * math.tanh((vctrl - self.centre) / self.width))

    def frequency(self, band, vctrl):
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance(band, vctrl)))

    def kvco(self, band, vctrl, step=1e-3):
        """Tuning slope in Hz/V, as a magnitude."""
        return abs(self.frequency(band, vctrl + step) - self.frequency(band, vctrl - step)) / (2 * step)


@dataclass(frozen=True)
class Startup:
    wake_pulse: float     # s, enable to the pulse's end
    settling: float       # s, pulse end to the start of growth
    growth: float         # s
    start_amplitude: float  # V
    t90: float            # s, transistor envelope from enable


def _finite(*values):
    return all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def read_points(text, expected):
    """Point lines of the bench's ngspice run, keyed by index.

    A line reads 'point INDEX BAND VCTRL MEAN_VCTRL FREQ AMP GATE_MV TUNE_MV
    TAIL TAP TRIES'. expected maps each index to its (band, vctrl); every one must
    appear exactly once, and a point whose varactor gates or vctrl missed
    their targets is rejected.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        try:
            if len(fields) != 12:
                raise ValueError
            index, band = int(fields[1]), int(fields[2])
            values = [float(field) for field in fields[3:11]]
            tries = int(float(fields[11]))
        except ValueError:
            raise ModelFitError(f"line {number}: garbled point line: {line.strip()}") from None
        if not _finite(*values):
            raise ModelFitError(f"line {number}: value that is not finite: {line.strip()}")
        if index not in expected:
            raise ModelFitError(f"line {number}: point {index} was not asked for")
        if index in found:
            raise ModelFitError(f"line {number}: point {index} given twice")
        if (band, round(values[0], 6)) != (expected[index][0], round(expected[index][1], 6)):
            raise ModelFitError(f"line {number}: point {index} is band {band} at {values[0]} V, "
                                f"expected band {expected[index][0]} at {expected[index][1]} V")
        point = Point(index, band, *values, tries)
        if not FREQ_RANGE[0] < point.frequency < FREQ_RANGE[1]:
            raise ModelFitError(f"point {index}: frequency {point.frequency:g} Hz out of range")
        if abs(point.gate_offset_mv) > MAX_GATE_MV:
            raise ModelFitError(f"point {index}: varactor gates {point.gate_offset_mv:.1f} mV "
                                f"from vvar, rejected")
        if abs(point.tune_offset_mv) > MAX_TUNE_MV:
            raise ModelFitError(f"point {index}: vctrl {point.tune_offset_mv:.1f} mV "
                                f"from its source, rejected")
        found[index] = point
    missing = sorted(set(expected) - set(found))
    if missing:
        raise ModelFitError(f"{len(missing)} points missing ({', '.join(map(str, missing[:5]))})")
    return found


def read_figure(text, name):
    """The value of the single line 'name = value' of a run's output."""
    values = []
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                values.append(float(parts[1]))
            except ValueError:
                raise ModelFitError(f"garbled {name}: {line.strip()}") from None
    if len(values) != 1 or not math.isfinite(values[0]):
        raise ModelFitError(f"expected one finite {name} in the run's output, found {len(values)}")
    return values[0]


def read_agreement(text):
    """Frequency, amplitude and t90 that the model testbench printed."""
    pattern = re.compile(r"agreement band=(\d) vctrl=(\S+) frequency_hz=(\S+) "
                         r"amplitude_v=(\S+) t90_s=(\S+)\s*$")
    rows = [pattern.match(line.strip()) for line in text.splitlines()
            if line.strip().startswith("agreement ")]
    if len(rows) != 1 or rows[0] is None:
        raise ModelFitError("the model testbench printed no single agreement line")
    try:
        band = int(rows[0].group(1))
        vctrl, frequency, amplitude, t90 = (float(rows[0].group(i)) for i in range(2, 6))
    except ValueError:
        raise ModelFitError("garbled agreement line") from None
    if not (_finite(vctrl, frequency, amplitude, t90) and frequency > 0):
        raise ModelFitError("agreement line holds a value that is not a positive number")
    return band, vctrl, frequency, amplitude, t90


# ------------------------------------------------------------------------------
# Coil
# ------------------------------------------------------------------------------

def coil_parallel(conductance, susceptance, frequency):
    """Parallel inductance and loss of the coil's differential admittance."""
    if not (_finite(conductance, susceptance, frequency) and conductance > 0
            and susceptance < 0 and frequency > 0):
        raise ModelFitError(f"coil admittance {conductance:g} {susceptance:+g}j S is not "
                            f"a lossy inductor")
    return -1 / (2 * math.pi * frequency * susceptance), 1 / conductance


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def fit_tank(points, inductance):
    """Tank capacitances from (band, vctrl, frequency) points of bands 0 and 1.

    The bank step comes from band 1 against band 0, so b0 alone sets it and
    the binary weighting stays the model's own. The varactor pair's floor
    cannot be told from the fixed capacitance by frequency, so it is counted
    in the fixed part and the mid capacitance equals the swing.
    """
    if not (_finite(inductance) and inductance > 0):
        raise ModelFitError("inductance is not positive")
    data = np.array([(band, vctrl, frequency) for band, vctrl, frequency in points], dtype=float)
    if data.ndim != 2 or data.shape[0] == 0:
        raise ModelFitError("no fit points")
    if not np.all(np.isfinite(data)) or np.any(data[:, 2] <= 0):
        raise ModelFitError("fit point that is not a positive frequency")
    bands = sorted(set(data[:, 0].astype(int)))
    if bands != list(FIT_BANDS):
        raise ModelFitError(f"fit points are of bands {bands}, the fit takes bands 0 and 1 alone")
    levels = [sorted(data[data[:, 0] == band, 1]) for band in FIT_BANDS]
    if min(len(set(np.round(level, 2))) for level in levels) < MIN_LEVELS:
        raise ModelFitError(f"bands 0 and 1 need {MIN_LEVELS} or more distinct vctrl values each")

    band, vctrl, frequency = data.T
    measured = 1 / (inductance * (2 * math.pi * frequency) ** 2)
    low, high = measured[band == 0][np.argsort(vctrl[band == 0])][[0, -1]]
    step = float(np.mean(measured[band == 1]) - np.mean(measured[band == 0]))
    centre = 0.5 * (vctrl.min() + vctrl.max())
    start = [0.5 * (low + high), step, 0.6 * abs(high - low) + 1e-16, centre, 0.5]
    scale = np.array([low, low / 100, low / 10, 1.0, 1.0])

    def residual(x):
        total, step_, swing, centre_, width = x * scale
        model = total + band * step_ + swing * np.tanh((vctrl - centre_) / width)
        return np.sqrt(measured / model) - 1

    result = least_squares(residual, np.array(start) / scale, method="trf",
                           bounds=([0, -np.inf, 0, -1.0, 0.05], [np.inf, np.inf, np.inf, 3.0, 5.0]),
                           x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=20000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ModelFitError(f"tank fit did not converge: {result.message}")
    total, step, swing, centre, width = result.x * scale
    if not swing > 0:
        raise ModelFitError("tank fit found no varactor swing")
    return Tank(inductance, total - swing, step, swing, swing, centre, width)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def wake_end(time, wake, supply, enable):
    """Seconds from enable to the falling edge of the wake pulse."""
    try:
        width = pulse_width(time, wake, supply)
    except WakeError as error:
        raise ModelFitError(f"wake pulse: {error}") from None
    rising = crossings(np.asarray(time, dtype=float), np.asarray(wake, dtype=float),
                       0.5 * supply, "rising")
    if rising[0] < enable:
        raise ModelFitError("wake pulse rises before enable")
    return float(rising[0] + width - enable)


def fit_startup(time, tank, enable, wake_pulse, settled, start_amplitude):
    """Growth of the start-up run's envelope towards the settled amplitude.

    With a = A / sqrt(1 + (A^2 / a0^2 - 1) exp(-2 (t - t0) / tau)), the value
    ln((A / a)^2 - 1) falls along a line of slope -2 / tau, fitted over the
    cycles between ENVELOPE_LOW and ENVELOPE_HIGH of A, with a0 fixed. The
    settling is negative where growth starts before the wake pulse ends.
    """
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    if not (_finite(enable, wake_pulse, settled, start_amplitude) and settled > 0
            and 0 < start_amplitude < settled):
        raise ModelFitError("start-up fit needs a settled amplitude above the start amplitude")
    running = time >= enable
    try:
        centre, amplitude = cycle_amplitude(time[running], tank[running])
    except WaveformError as error:
        raise ModelFitError(f"start-up run: {error}") from None
    if centre.size < 3:
        raise ModelFitError("start-up run holds no oscillation after enable")

    # t90 against the settled run
    target = FRACTION * settled
    reached = np.nonzero(amplitude >= target)[0]
    if reached.size == 0:
        raise ModelFitError(f"start-up envelope never reaches {target:.3f} V "
                            f"(largest {amplitude.max():.3f} V)")
    i = reached[0]
    t90 = centre[i] if i == 0 else np.interp(target, amplitude[i - 1:i + 1], centre[i - 1:i + 1])

    # growth, from the cycles before t90
    early = np.arange(centre.size) <= i
    window = early & (amplitude > ENVELOPE_LOW * settled) & (amplitude < ENVELOPE_HIGH * settled)
    if np.count_nonzero(window) < 4:
        raise ModelFitError("too few growing cycles to fit the envelope")
    slope, intercept = np.polyfit(centre[window], np.log((settled / amplitude[window]) ** 2 - 1), 1)
    if not slope < 0:
        raise ModelFitError("start-up envelope does not grow")
    growth = -2 / slope
    spread = math.log(settled ** 2 / start_amplitude ** 2 - 1)
    start = (intercept - spread) * growth / 2
    if start < enable:
        raise ModelFitError(f"growth would start {(enable - start) * 1e9:.1f} ns before enable")
    return Startup(wake_pulse, start - enable - wake_pulse, growth, start_amplitude,
                   float(t90 - enable))


def final_amplitude(tail_current, resistance, headroom):
    return min(2 / math.pi * tail_current * resistance, headroom)


# ------------------------------------------------------------------------------
# Phase noise and jitter
# ------------------------------------------------------------------------------

def ideal_tank_isf(capacitance, amplitude):
    """ISF of an ideal LC tank in rad/C: Gamma rms 1/sqrt(2), Gamma dc 0, over C A."""
    if not (_finite(capacitance, amplitude) and capacitance > 0 and amplitude > 0):
        raise ModelFitError("tank charge needs a positive capacitance and amplitude")
    qmax = capacitance * amplitude
    return isf.Isf(np.empty(0), np.empty(0), ISF_RMS / qmax, 0.0)


def jitter_coefficient(linear_noise, offset, carrier):
    """Accumulated jitter variance per second, L(offset) offset^2 / f0^3."""
    if not (_finite(linear_noise, offset, carrier) and linear_noise > 0 and offset > 0
            and carrier > 0):
        raise ModelFitError("jitter needs a positive phase noise, offset and carrier")
    return linear_noise * offset ** 2 / carrier ** 3


@dataclass(frozen=True)
class PushRun:
    current: float        # A, into the tap
    frequency: float      # Hz
    mean_vctrl: float     # V
    mean_gate: float      # V, both varactor gates


def read_pushing(text):
    """Base and pushed runs of the frequency-pushing step, keyed by label.

    A line reads 'push LABEL CURRENT FREQ MEAN_VCTRL MEAN_GATE' with LABEL
    base or pushed, each exactly once.
    """
    runs = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "push":
            continue
        try:
            if len(fields) != 6 or fields[1] not in ("base", "pushed"):
                raise ValueError
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise ModelFitError(f"line {number}: garbled push line: {line.strip()}") from None
        if not _finite(*values):
            raise ModelFitError(f"line {number}: value that is not finite: {line.strip()}")
        if fields[1] in runs:
            raise ModelFitError(f"line {number}: push run {fields[1]} given twice")
        runs[fields[1]] = PushRun(*values)
    missing = sorted({"base", "pushed"} - set(runs))
    if missing:
        raise ModelFitError(f"push run missing: {', '.join(missing)}")
    return runs


def tap_isf(base, pushed, kvco):
    """DC ISF of the tap in rad/C, from frequency pushing.

    A slow current I into the tap moves the phase at s_dc I rad/s, so
    s_dc = 2 pi df / dI. At offsets near 1 MHz the varactor gates hold their
    charge, so the shift of their mean with the amplitude is part of the
    pushing and stays in. vctrl is held through the loop filter's 10 kOhm
    and recovers within tens of ns, so its dip during the short run is not:
    the frequency falls by kvco (Hz/V, a magnitude) for each volt that vctrl
    rises, and that share is taken out. Only the DC part is known, so rms is
    set equal to it and the tap's white term drops out.
    """
    if not (_finite(base.current, pushed.current, kvco) and kvco > 0):
        raise ModelFitError("pushing needs finite currents and a positive kvco")
    step = pushed.current - base.current
    if not abs(step) > 0:
        raise ModelFitError("push runs hold the same tap current")
    shift = (pushed.frequency - base.frequency) + kvco * (pushed.mean_vctrl - base.mean_vctrl)
    sensitivity = abs(2 * math.pi * shift / step)
    if not sensitivity > 0:
        raise ModelFitError("the tap current does not move the frequency")
    return isf.Isf(np.empty(0), np.empty(0), sensitivity, sensitivity)


def reduced_estimate(sources, tank_isf, offset, extra=None, tap=None):
    """Estimate of tank-node sources under the ideal ISF, tap sources under
    the tap's DC ISF where one is given, plus FM shares."""
    isfs = {"tank": tank_isf}
    if tap is not None:
        isfs["tap"] = tap
    try:
        estimate = pnoise.estimate(sources, isfs, offset)
    except pnoise.PnoiseError as error:
        raise ModelFitError(str(error)) from None
    shares = dict(estimate.shares, **(extra or {}))
    return pnoise.Estimate(offset, sum(shares.values()), shares)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def error_pct(model, transistors):
    if not (_finite(model, transistors) and transistors != 0):
        raise ModelFitError("error against a transistor value that is zero or not finite")
    return 100 * (model / transistors - 1)


def largest_error(errors):
    """Name and signed value of the error of largest magnitude."""
    if not errors:
        raise ModelFitError("no errors to compare")
    if not all(_finite(value) for value in errors.values()):
        raise ModelFitError("an error that is not finite")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


# ------------------------------------------------------------------------------
# Package
# ------------------------------------------------------------------------------

def package_text(corner, values, banner):
    """The nattankvco_corner package with one localparam a parameter."""
    if not re.fullmatch(r"[a-z0-9_]+", corner):
        raise ModelFitError(f"corner name {corner!r} is not a plain identifier")
    missing = [name for name, _ in PARAMETERS if name not in values]
    extra = sorted(set(values) - {name for name, _ in PARAMETERS})
    if missing or extra:
        raise ModelFitError(f"package parameters missing {missing} or unknown {extra}")
    for name, _ in PARAMETERS:
        if not _finite(values[name]) or (values[name] <= 0 and name != "TAIL_SETTLING_S"):
            raise ModelFitError(f"{name} = {values[name]} is not a positive number")
    rule = "// " + "-" * 78
    lines = [rule] + [f"// {line}".rstrip() for line in banner] + [rule, "",
             "`timescale 1ns/1fs", "", "package nattankvco_corner;",
             f'  localparam string CORNER                  = "{corner}";']
    for name, comment in PARAMETERS:
        text = f"  localparam real   {name:<23} = {values[name]:.6e};"
        lines.append(f"{text}  // {comment}" if comment else text)
    lines.append("endpackage")
    return "\n".join(lines) + "\n"
