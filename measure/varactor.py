# ------------------------------------------------------------------------------
# varactor.py   annotated varactor fingers against the kit's switched model
# ------------------------------------------------------------------------------

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import channel_fit  # noqa: E402
from merge_fingers import MergeError, logical_lines, parse_mos  # noqa: E402

INVERSION = 1.5         # V, vctrl of full inversion


class VaractorError(ValueError):
    pass


@dataclass(frozen=True)
class Resistor:
    """One finger's share of an annotated resistor: the instance's value times
    its fingers, with the instance's scale and temperature terms."""
    ohms: float
    terms: str

    def line(self, name, plus, minus):
        return f"{name} {plus} {minus} {self.ohms:.6g} {self.terms}".rstrip()


@dataclass(frozen=True)
class Device:
    name: str
    gate: str           # gate net of the core
    model: str
    width: float        # um, one finger
    length: float       # um
    fingers: int
    gate_resistor: Resistor
    channel_resistor: Resistor


@dataclass(frozen=True)
class Comparison:
    device: str
    vctrl: float            # V
    loss_small: float       # Re(Y) annotated over switched, small-signal
    cap_small: float        # Im(Y) annotated over switched, small-signal
    swing: float            # V, gate peak of the switched finger's lowest Q
    loss_transient: float   # mean power, annotated over switched
    cap_transient: float    # fundamental capacitance, annotated over switched
    q_switched: float       # whole Q with the gate resistor, small-signal
    q_annotated: float

    @property
    def loss_error_pct(self):
        return max(abs(self.loss_small - 1), abs(self.loss_transient - 1)) * 100

    @property
    def cap_error_pct(self):
        return max(abs(self.cap_small - 1), abs(self.cap_transient - 1)) * 100

    @property
    def loss_fit(self):
        return _fit(self.loss_small, self.loss_transient)

    @property
    def cap_fit(self):
        return _fit(self.cap_small, self.cap_transient)


def _fit(small, transient):
    return "small-signal" if abs(small - 1) >= abs(transient - 1) else "transient"


# ------------------------------------------------------------------------------
# Annotated core
# ------------------------------------------------------------------------------

def cell_lines(text, cell):
    """Logical lines inside .subckt cell, without the ruling lines."""
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise VaractorError(f"the netlist holds no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise VaractorError(f"subcircuit {cell} has no .ends")
    return lines[start + 1:end]


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise VaractorError(f"unparsed value {text!r}: {line[:120]}") from None
    if not math.isfinite(value):
        raise VaractorError(f"value that is not finite: {line[:120]}")
    return value


def _resistor(line, fingers):
    fields = line.split(None, 4)
    if len(fields) < 4:
        raise VaractorError(f"unparsed resistor: {line[:120]}")
    ohms = _number(fields[3], line)
    if not ohms > 0:
        raise VaractorError(f"resistor that is not positive: {line[:120]}")
    return Resistor(ohms * fingers, fields[4] if len(fields) > 4 else "")


def find_devices(text, cell="core", vctrl="vctrl"):
    """Every varactor of the annotated cell: a MOS whose drain and source are
    one net, apart from its gate and its bulk. Each needs its Rgate_ line and
    its Rchannel_ line from vctrl, and each Rchannel_ line a device."""
    lines = cell_lines(text, cell)
    resistors = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1].lower() == "r":
            if len(fields) < 4:
                raise VaractorError(f"unparsed resistor: {line[:120]}")
            resistors[fields[0]] = line

    devices = []
    for line in lines:
        try:
            found = parse_mos(line)
        except MergeError as error:
            raise VaractorError(str(error)) from None
        if not found:
            continue
        name, (drain, gate, source, bulk), model, parameters = found
        if drain != source or gate == drain or bulk == drain:
            continue
        gate_line = resistors.get(f"Rgate_{name}")
        channel_line = resistors.get(f"Rchannel_{name}")
        if gate_line is None or channel_line is None:
            raise VaractorError(f"varactor {name} has no "
                                f"{'Rgate_' if gate_line is None else 'Rchannel_'}{name}")
        gate_nets = gate_line.split()[1:3]
        channel_nets = channel_line.split()[1:3]
        if gate_nets[1] != gate or channel_nets != [vctrl, drain]:
            raise VaractorError(f"{name}'s resistors do not lead to its gate and channel")
        for key in ("w", "l", "nf"):
            if key not in parameters:
                raise VaractorError(f"varactor {name} has no {key}: {line[:120]}")
        fingers = parameters["nf"]
        if fingers < 1 or fingers != int(fingers):
            raise VaractorError(f"varactor {name} has nf={fingers:g}")
        fingers = int(fingers)
        devices.append(Device(name, gate_nets[0], model,
                              round(parameters["w"] / fingers, 4),
                              round(parameters["l"], 4), fingers,
                              _resistor(gate_line, fingers), _resistor(channel_line, fingers)))

    names = {device.name for device in devices}
    orphans = sorted(key[len("Rchannel_"):] for key in resistors
                     if key.startswith("Rchannel_") and key[len("Rchannel_"):] not in names)
    if orphans:
        raise VaractorError(f"channel resistors without a varactor: {', '.join(orphans)}")
    if not devices:
        raise VaractorError(f"subcircuit {cell} holds no varactor")
    return devices


# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------

# Each finger's gate is node g<tag>, driven by source vg<tag> from ground.

def ac_probe(device, point, tags):
    """Control lines that print the gate admittance of each finger, as
    'ac device point' and a real and an imaginary part each."""
    lines, parts = [], []
    for number, tag in enumerate(tags):
        lines += [f"let y{number} = -i(vg{tag})",
                  f"let r{number} = real(y{number})",
                  f"let j{number} = imag(y{number})"]
        parts.append(f"$&r{number} $&j{number}")
    lines.append(f'echo "ac {device} {point} {" ".join(parts)}"')
    return lines


def transient_probe(device, point, pairs, level, frequency, start, stop):
    """Control lines that print, for each (switched, annotated) pair of
    fingers, the mean power into each gate and the current's projection on
    the cosine of the drive, as 'tran device point' and four numbers a pair.
    The drive is a sine about level, so that projection is half the
    fundamental susceptance times the peak."""
    lines, parts = [], []
    omega = 2 * math.pi * frequency
    window = f"from={start:.6g} to={stop:.6g}"
    for number, tags in enumerate(pairs):
        for side, tag in zip("sa", tags):
            lines += [f"let power = -(v(g{tag}) - {level:.6g}) * i(vg{tag})",
                      f"let phase = -i(vg{tag}) * cos({omega:.9g} * time)",
                      f"meas tran p{side}{number} avg power {window}",
                      f"meas tran c{side}{number} avg phase {window}"]
        parts.append(f"$&ps{number} $&cs{number} $&pa{number} $&ca{number}")
    lines.append(f'echo "tran {device} {point} {" ".join(parts)}"')
    return lines


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_rows(output, tag, devices, points, count):
    """Rows of count numbers after 'tag device point', one for every device
    and point, keyed by (device, point)."""
    try:
        found = channel_fit.values(output, tag, count)
    except channel_fit.FitError as error:
        raise VaractorError(str(error)) from None
    missing = [(device, point) for device in range(devices) for point in range(points)
               if (device, point) not in found]
    if missing:
        raise VaractorError(f"no {tag} result for {len(missing)} of {devices * points} points, "
                            f"first device {missing[0][0]} point {missing[0][1]}")
    extra = sorted(set(found) - {(device, point) for device in range(devices)
                                 for point in range(points)})
    if extra:
        raise VaractorError(f"{tag} result for an unknown device or point {extra[0]}")
    return found


def admittances(numbers):
    return [complex(numbers[2 * k], numbers[2 * k + 1]) for k in range(len(numbers) // 2)]


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def _ratio(annotated, switched, what):
    if not switched > 0:
        raise VaractorError(f"switched finger's {what} {switched:.4g} is not positive")
    return annotated / switched


def quality(admittance):
    """Im(Y) / Re(Y) of a loss and a capacitance."""
    if not admittance.real > 0 or not admittance.imag > 0:
        raise VaractorError(f"admittance {admittance:.4g} is not a lossy capacitance")
    return admittance.imag / admittance.real


def small_signal(switched, annotated):
    """Loss and capacitance of the annotated finger over the switched one's."""
    return (_ratio(annotated.real, switched.real, "Re(Y)"),
            _ratio(annotated.imag, switched.imag, "Im(Y)"))


def transient(swings, numbers):
    """Swing of the switched finger's lowest Q, and there the mean power and
    fundamental capacitance of the annotated finger over the switched one's.
    numbers holds the probe's four numbers for each swing."""
    if len(numbers) != 4 * len(swings):
        raise VaractorError(f"{len(numbers)} transient numbers for {len(swings)} swings")
    rows = [numbers[4 * k:4 * k + 4] for k in range(len(swings))]
    for swing, (power, phase, _, _) in zip(swings, rows):
        if not power > 0 or not phase > 0:
            raise VaractorError(f"switched finger at {swing:g} V swing: power {power:.4g} W "
                                f"and quadrature {phase:.4g} A are not a lossy capacitance")
    # Q = (omega C A^2 / 2) / P, with the projection equal to omega C A / 2
    lowest = min(range(len(swings)), key=lambda k: rows[k][1] * swings[k] / rows[k][0])
    power, phase, annotated_power, annotated_phase = rows[lowest]
    return (swings[lowest], _ratio(annotated_power, power, "power"),
            _ratio(annotated_phase, phase, "quadrature current"))


def compare(device, vctrl, small, swings, numbers):
    """One point of one device. small holds the admittances of the switched
    and the annotated finger, then of each with its gate resistor."""
    if len(small) != 4:
        raise VaractorError(f"{len(small)} small-signal admittances, not 4")
    switched, annotated, switched_whole, annotated_whole = small
    loss_small, cap_small = small_signal(switched, annotated)
    swing, loss_transient, cap_transient = transient(swings, numbers)
    return Comparison(device, vctrl, loss_small, cap_small, swing, loss_transient,
                      cap_transient, quality(switched_whole), quality(annotated_whole))


# ------------------------------------------------------------------------------
# Worst points
# ------------------------------------------------------------------------------

def largest(rows, key):
    rows = list(rows)
    if not rows:
        raise VaractorError("no points")
    return max(rows, key=key)


def least(rows, key):
    rows = list(rows)
    if not rows:
        raise VaractorError("no points")
    return min(rows, key=key)


def at_inversion(rows):
    found = [row for row in rows if math.isclose(row.vctrl, INVERSION, abs_tol=1e-6)]
    if not found:
        raise VaractorError(f"no point at {INVERSION:g} V")
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

HEADER = (f"{'device':<10} {'vctrl_v':>7} {'ss_loss':>8} {'ss_cap':>7} {'swing_v':>7} "
          f"{'tr_loss':>8} {'tr_cap':>7} {'q_switched':>10} {'q_annotated':>11}")


def report(rows):
    """A table of every device and point, then the figures and where each
    worst lies."""
    rows = list(rows)
    loss = largest(rows, lambda row: row.loss_error_pct)
    cap = largest(rows, lambda row: row.cap_error_pct)
    inversion = least(at_inversion(rows), lambda row: row.q_switched)
    worst = least(rows, lambda row: row.q_switched)
    lines = [HEADER]
    for row in rows:
        lines.append(f"{row.device:<10} {row.vctrl:>7.3f} {row.loss_small:>8.3f} "
                     f"{row.cap_small:>7.3f} {row.swing:>7.2f} {row.loss_transient:>8.3f} "
                     f"{row.cap_transient:>7.3f} {row.q_switched:>10.2f} "
                     f"{row.q_annotated:>11.2f}")
    lines += [
        f"largest loss error: {loss.device} at vctrl {loss.vctrl:.3f} V, "
        f"{loss.loss_fit}",
        f"largest capacitance error: {cap.device} at vctrl {cap.vctrl:.3f} V, "
        f"{cap.cap_fit}",
        f"least whole Q at {INVERSION:.2f} V: {inversion.device}, "
        f"annotated finger {inversion.q_annotated:.2f}",
        f"least whole Q: {worst.device} at vctrl {worst.vctrl:.3f} V, "
        f"annotated finger {worst.q_annotated:.2f}",
        f"channel_loss_error_pct = {loss.loss_error_pct:.2f}",
        f"channel_cap_error_pct = {cap.cap_error_pct:.2f}",
        f"q_inversion_min = {inversion.q_switched:.3f}",
        f"q_inversion_annotated = {inversion.q_annotated:.3f}",
        f"q_worst_min = {worst.q_switched:.3f}",
        f"q_worst_annotated = {worst.q_annotated:.3f}",
    ]
    return lines
