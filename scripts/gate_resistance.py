# ------------------------------------------------------------------------------
# gate_resistance.py   gate and channel resistance of the merged extraction
# ------------------------------------------------------------------------------
"""Adds to the merged extraction of the core what a capacitance-only extraction
and the kit's quasi-static models both leave out: each MOS's gate poly and
poly contacts in series with its gate, and each varactor's channel in series
with its joined source and drain. Sizes and contacts are read from the drawn
devices, sheet and contact resistance from Magic's technology file, and the
channel from the fit of channel_fit.py against the kit's non-quasi-static
model. Every resistor is a plain element, so it makes thermal noise, and
carries expressions of the kit's corner parameters, so its value follows the
simulated corner; a channel's also follows the deck parameters tune (the
vctrl source) and channel_fit (0 small-signal, 1 transient)."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from merge_fingers import MergeError, logical_lines, parse_mos  # noqa: E402

MAG_UNIT = 0.005            # um, Magic's internal unit at magscale 1 2
CHANNEL_LAYERS = re.compile(r"[np]mos\w*$")

# Kit corner parameters that the resistors' expressions read. Each lies in
# every corner's header: poly and contact sheet values in the resistance
# corner's file, their temperature coefficients in the resistor models, and
# the thin oxide, which differs between tt, ss and ff, in the FET corner's.
POLY_NOMINAL    = 48.2      # Ohm per square, sw_rp1 at the typical corner
CONTACT_NOMINAL = 145.0     # Ohm, sw_rcp1 at the typical corner
OXIDE           = "sw_tox_lv_corner"

PROCESSES    = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 85.0)
FITS         = ("small_signal", "transient")
TUNE         = "tune"
SELECTOR     = "channel_fit"

# A channel's value at 27 C divides its temperature terms, so it is held
# just above zero where the fit gives none.
FLOOR = 1e-3        # Ohm a finger


class AnnotationError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Technology:
    poly: float         # Ohm per square
    contact: float      # Ohm per poly contact cut
    cut: float          # um, licon cut size
    spacing: float      # um, licon cut spacing
    border: float       # um


def read_technology(text):
    """Poly sheet and contact resistance and the licon cut grid of Magic's
    technology file, from its first extract style and its CONT layer."""
    extract = text.split("\nextract", 1)
    if len(extract) != 2:
        raise AnnotationError("technology file has no extract section")
    poly = re.search(r"^\s*resist\s+\(allpolynonres\)/active\s+(\d+)", extract[1], re.M)
    contact = re.search(r"^\s*contact\s+pc,xpc\s+(\d+)", extract[1], re.M)
    grid = re.search(r"^\s*layer\s+CONT\s+allcont\s*\n\s*squares-grid\s+(\d+)\s+(\d+)\s+(\d+)",
                     text, re.M)
    if not (poly and contact and grid):
        raise AnnotationError("technology file lacks the poly sheet, poly contact or licon grid")
    border, cut, spacing = (int(value) / 1000 for value in grid.groups())
    return Technology(int(poly.group(1)) / 1000, int(contact.group(1)) / 1000, cut, spacing, border)


def cuts_across(length, technology):
    """Licon cuts that fit along one side of a contact region."""
    count = math.floor((length - 2 * technology.border + technology.spacing + 1e-6)
                       / (technology.cut + technology.spacing))
    if count < 1:
        raise AnnotationError(f"contact region of {length:.3f} um holds no cut")
    return count


# ------------------------------------------------------------------------------
# Drawn devices
# ------------------------------------------------------------------------------

@dataclass(frozen=True, order=True)
class Style:
    ends: int           # finger ends that carry a poly contact, 1 or 2
    cuts: int           # contact cuts of one finger, both ends together


def _overlap(a1, a2, b1, b2):
    return min(a2, b2) > max(a1, b1)


def read_device(text, technology):
    """(model, finger width, length, style) of one generated MOS cell.

    A finger is contacted at an end where a poly contact region lies beyond
    its channel and across its length. Every finger of a cell must share one
    style, and a contact that reaches two fingers is refused.
    """
    model = re.search(r"^string gencell (\S+)", text, re.M)
    parameters = re.search(r"^string parameters (.*)$", text, re.M)
    if not (model and parameters):
        raise AnnotationError("cell has no generator name or parameters")
    fields = parameters.group(1).split()
    values = dict(zip(fields[0::2], fields[1::2]))
    try:
        width, length = float(values["w"]), float(values["l"])
    except (KeyError, ValueError):
        raise AnnotationError(f"{model.group(1)} has no w or l") from None

    channels, contacts, layer = [], [], ""
    for line in text.splitlines():
        heading = re.match(r"<< (\S+) >>", line)
        if heading:
            layer = heading.group(1)
            continue
        box = re.match(r"rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)", line)
        if not box:
            continue
        x1, y1, x2, y2 = (int(value) * MAG_UNIT for value in box.groups())
        if CHANNEL_LAYERS.match(layer):
            channels.append((x1, y1, x2, y2))
        elif layer == "polycont":
            contacts.append((x1, y1, x2, y2))
    if not channels:
        raise AnnotationError(f"{model.group(1)} cell has no channel")

    styles, used = set(), {}
    for x1, y1, x2, y2 in channels:
        if abs((x2 - x1) - length) > 0.006 or abs((y2 - y1) - width) > 0.006:
            raise AnnotationError(f"{model.group(1)} channel {x2 - x1:.3f} by {y2 - y1:.3f} um "
                                  f"is not l {length} by w {width}")
        ends, cuts = 0, 0
        for side in ("top", "bottom"):
            found = [c for c in contacts if _overlap(c[0], c[2], x1, x2)
                     and (c[1] >= y2 if side == "top" else c[3] <= y1)]
            if found:
                ends += 1
            for region in found:
                if region in used:
                    raise AnnotationError(f"{model.group(1)} poly contact at {region[:2]} "
                                          "reaches two fingers")
                used[region] = True
                cuts += (cuts_across(region[2] - region[0], technology)
                         * cuts_across(region[3] - region[1], technology))
        if ends == 0:
            raise AnnotationError(f"{model.group(1)} finger at x {x1:.3f} um has no gate contact")
        styles.add(Style(ends, cuts))
    if len(styles) != 1:
        raise AnnotationError(f"{model.group(1)} fingers differ in gate contacts: {sorted(styles)}")
    return model.group(1), width, length, styles.pop()


def read_layout(folder, technology):
    """Contact style of every drawn MOS geometry, by (model, finger w, l)."""
    table = {}
    for path in sorted(Path(folder).glob("*.mag")):
        text = path.read_text()
        generator = re.search(r"^string gencell (\S+)", text, re.M)
        if not generator or "fet" not in generator.group(1):
            continue
        model, width, length, style = read_device(text, technology)
        key = (model, round(width, 4), round(length, 4))
        if table.get(key, style) != style:
            raise AnnotationError(f"{model} w {width} l {length} is drawn with two contact styles")
        table[key] = style
    if not table:
        raise AnnotationError(f"no generated MOS cell in {folder}")
    return table


# ------------------------------------------------------------------------------
# Resistances at the typical corner
# ------------------------------------------------------------------------------

def poly_resistance(width, length, fingers, ends, sheet=POLY_NOMINAL):
    """Distributed gate poly of n parallel fingers, fed from one or both ends."""
    if ends not in (1, 2):
        raise AnnotationError(f"a finger has 1 or 2 ends, not {ends}")
    return sheet * width / ((12 if ends == 2 else 3) * fingers * length)


def contact_resistance(cuts, fingers, per_cut):
    """Every poly contact cut of n fingers in parallel."""
    return per_cut / (cuts * fingers)


# ------------------------------------------------------------------------------
# Channel expressions
# ------------------------------------------------------------------------------

def temperature_terms(values):
    """c0, c1 and c2 of c0 + c1 dT + c2 dT^2 about 27 C through the three
    temperatures' values."""
    (t1, r1), (t0, r0), (t2, r2) = sorted(values.items())
    if t0 != 27.0:
        raise AnnotationError("temperatures must hold 27 C between two others")
    d1, d2 = t1 - t0, t2 - t0
    c2 = ((r2 - r0) / d2 - (r1 - r0) / d1) / (d2 - d1)
    c1 = (r1 - r0) / d1 - c2 * d1
    return r0, c1, c2


def piecewise(knots, values):
    """Expression of the line through (knot, value) points in tune, flat
    beyond the first and last knots."""
    if len(knots) != len(values) or len(knots) < 2:
        raise AnnotationError("a table needs a value at each of two or more points")
    if any(b <= a for a, b in zip(knots, knots[1:])):
        raise AnnotationError("table points do not rise")
    slopes = [(values[i + 1] - values[i]) / (knots[i + 1] - knots[i])
              for i in range(len(knots) - 1)]
    last = knots[-1]
    terms = [f"{values[0]:.6g}"]
    for i, slope in enumerate(slopes):
        change = slope - (slopes[i - 1] if i else 0.0)
        if change:
            terms.append(f"{change:+.6g}*min(max({TUNE}-{knots[i]:g},0),{last - knots[i]:.6g})")
    return "(" + "".join(terms) + ")"


def channel_terms(fits, knots, oxide, fingers):
    """value, scale, tc1 and tc2 of a channel of n parallel fingers whose
    per-finger resistance is given by fit, then by 'process celsius', over
    the knots.

    The value at each corner is exact at the knots and linear in tune
    between them. Processes are told apart by the kit's thin oxide, which
    the corner's header sets; temperature goes through tc1 and tc2, since a
    resistor whose value names the temperature makes no noise in ngspice.
    """
    for fit in FITS:
        if fit not in fits:
            raise AnnotationError(f"no {fit} fit")
        for process in PROCESSES:
            for celsius in TEMPERATURES:
                row = fits[fit].get(f"{process} {celsius:g}")
                if row is None:
                    raise AnnotationError(f"no {fit} fit at {process} {celsius:g} C")
                if len(row) != len(knots) or not all(math.isfinite(value) and value >= 0
                                                     for value in row):
                    raise AnnotationError(f"the {fit} fit at {process} {celsius:g} C has "
                                          f"{len(row)} points for {len(knots)} in the window, "
                                          "or a value that is not a resistance")

    variable = f"{OXIDE}*1e9"
    value = max(max(fits["small_signal"][f"tt {27:g}"]), FLOOR) / fingers
    selected = {}
    for fit in FITS:
        terms = {0: [], 1: [], 2: []}
        for process in PROCESSES:
            rows = [[max(resistance, FLOOR) / fingers
                     for resistance in fits[fit][f"{process} {celsius:g}"]]
                    for celsius in TEMPERATURES]
            columns = [temperature_terms(dict(zip(TEMPERATURES, column)))
                       for column in zip(*rows)]
            for order in terms:
                terms[order].append(piecewise(knots, [column[order] for column in columns]))
        combined = {}
        for order, expressions in terms.items():
            parts = []
            for i, process in enumerate(PROCESSES):
                others = [other for other in PROCESSES if other != process]
                factors = "*".join(
                    f"({variable}-{oxide[other] * 1e9:.6g})/"
                    f"({(oxide[process] - oxide[other]) * 1e9:.6g})" for other in others)
                parts.append(f"{expressions[i]}*{factors}")
            combined[order] = "(" + "+".join(parts) + ")"
        selected[fit] = (f"{combined[0]}/{value:.6g}", f"{combined[1]}/{combined[0]}",
                         f"{combined[2]}/{combined[0]}")
    scale, tc1, tc2 = (f"({SELECTOR}>0.5?{selected['transient'][k]}:{selected['small_signal'][k]})"
                       for k in range(3))
    return value, scale, tc1, tc2


def oxide_by_process(kit):
    models = Path(kit) / "continuous"
    return {process: _kit_parameter(models / f"parameters_fet_{process}.spice", OXIDE)
            for process in PROCESSES}


def _kit_parameter(path, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}}",
                      Path(path).read_text(), re.M)
    if not match:
        raise AnnotationError(f"{path} does not set {name}")
    return float(match.group(1)) + float(match.group(2))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass
class Added:
    device: str
    model: str
    role: str           # gate or channel
    net: str
    ohms: float         # at the typical corner
    detail: str


def annotate(text, layout, technology, channel=None):
    """The merged netlist with gate and channel resistors added, and the list
    of what was added. channel(name, fingers) gives a varactor's value,
    scale, tc1, tc2 and a description."""
    lines, added, nets = [], [], set()
    devices = []
    for line in logical_lines(text):
        try:
            device = parse_mos(line)
        except MergeError as error:
            raise AnnotationError(str(error)) from None
        devices.append((line, device))
        if device:
            nets.update(device[1])
        elif line.strip() and not line.startswith(("*", ".")):
            nets.update(line.split()[1:3])

    for line, device in devices:
        if device is None:
            lines.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if "nf" not in parameters:
            raise AnnotationError(f"MOS without nf: {line.strip()}")
        fingers = int(parameters["nf"])
        width = parameters["w"] / fingers
        length = parameters["l"]
        key = (model, round(width, 4), round(length, 4))
        if key not in layout:
            raise AnnotationError(f"{name} {model} w {width:.4g} l {length:.4g} matches no drawn device")
        style = layout[key]

        poly = poly_resistance(width, length, fingers, style.ends, technology.poly)
        contact = contact_resistance(style.cuts, fingers, technology.contact)
        total = poly + contact
        inner_gate = f"{name}_gate"
        for inner in (inner_gate, f"{name}_channel"):
            if inner in nets:
                raise AnnotationError(f"net {inner} already exists")
        weight_poly = f"{poly:.6g}*sw_rp1/{POLY_NOMINAL:g}"
        weight_contact = f"{contact:.6g}*sw_rcp1/{CONTACT_NOMINAL:g}"
        lines.append(
            f"Rgate_{name} {gate} {inner_gate} {total:.6g} "
            f"scale={{({weight_poly}+{weight_contact})/{total:.6g}}} "
            f"tc1={{({weight_poly}*tc1rsgpu+{weight_contact}*tc1rcgp)/({weight_poly}+{weight_contact})}} "
            f"tc2={{({weight_poly}*tc2rsgpu+{weight_contact}*tc2rcgp)/({weight_poly}+{weight_contact})}}")
        added.append(Added(name, model, "gate", gate, total,
                           f"poly {poly:.4g}, {style.cuts * fingers} contacts {contact:.4g}, "
                           f"{fingers} fingers of {width:.4g} by {length:.4g} um "
                           f"from {'both ends' if style.ends == 2 else 'one end'}"))

        varactor = drain == source and gate != drain
        if varactor:
            if channel is None:
                raise AnnotationError(f"{name} is a varactor and no channel fit is given")
            value, scale, tc1, tc2, detail = channel(name, fingers)
            inner = f"{name}_channel"
            lines.append(f"Rchannel_{name} {drain} {inner} {value:.6g} "
                         f"scale={{{scale}}} tc1={{{tc1}}} tc2={{{tc2}}}")
            added.append(Added(name, model, "channel", drain, value, detail))
            drain = source = inner

        sizes = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
        lines.append(f"{name} {drain} {inner_gate} {source} {bulk} {model} {sizes}")
    if not added:
        raise AnnotationError("no MOS instance to annotate")
    return "\n".join(lines) + "\n", added


def channel_lookup(tables, oxide):
    """channel(name, fingers) of every varactor in the channel fit's tables."""
    by_device = {}
    for entry in tables["classes"]:
        for name in entry["devices"]:
            by_device[name] = entry

    def channel(name, fingers):
        entry = by_device.get(name)
        if entry is None:
            raise AnnotationError(f"the channel fit holds no varactor {name}")
        if entry["devices"][name]["fingers"] != fingers:
            raise AnnotationError(f"{name} has {fingers} fingers, and the channel fit "
                                  f"{entry['devices'][name]['fingers']}")
        value, scale, tc1, tc2 = channel_terms(entry["fits"], entry["window"], oxide, fingers)
        worst = max(entry["fits"]["transient"]["tt 27"])
        return value, scale, tc1, tc2, (
            f"{fingers} fingers, at tt {value * fingers:.4g} Ohm a finger small-signal at its "
            f"highest, {worst:.4g} Ohm transient at its highest, gate level "
            f"{entry['levels']['tt 27']:.4g} V")
    return channel


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/gate_resistance.py")
    parser.add_argument("source", help="merged extraction")
    parser.add_argument("target", help="annotated netlist")
    parser.add_argument("--layout", required=True, help="folder of the drawn core's cells")
    parser.add_argument("--technology", required=True, help="Magic's technology file")
    parser.add_argument("--kit", required=True, help="the kit's combined model folder")
    parser.add_argument("--channel", required=True, help="tables of the channel fit")
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.source).read_text()
        technology = read_technology(Path(arguments.technology).read_text())
        layout = read_layout(arguments.layout, technology)
        tables = json.loads(Path(arguments.channel).read_text())
        channel = channel_lookup(tables, oxide_by_process(arguments.kit))
        annotated, added = annotate(text, layout, technology, channel)
    except (OSError, ValueError, KeyError, AnnotationError, MergeError) as error:
        print(f"gate_resistance: {error}", file=sys.stderr)
        return 1

    header = (f"* generated by scripts/gate_resistance.py from {Path(arguments.source).name}: "
              f"gate and channel resistance of {len({item.device for item in added})} MOS instances\n")
    Path(arguments.target).write_text(header + annotated)
    for item in added:
        print(f"gate_resistance: {item.device} {item.model} {item.role} on {item.net}: "
              f"{item.ohms:.4g} Ohm at tt ({item.detail})")
    largest = {}
    for item in added:
        group = (item.model, item.role)
        if item.ohms > largest.get(group, (0, ""))[0]:
            largest[group] = (item.ohms, item.device)
    for (model, role), (ohms, device) in sorted(largest.items()):
        print(f"gate_resistance: largest {role} resistance of {model}: {ohms:.4g} Ohm ({device})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
