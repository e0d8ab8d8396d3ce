# ------------------------------------------------------------------------------
# gate_resistance.py   gate and channel resistance of the merged extraction
# ------------------------------------------------------------------------------
"""Adds to the merged extraction of the core what a capacitance-only extraction
and the kit's quasi-static models both leave out: each MOS's gate poly and
poly contacts in series with its gate, and each varactor's channel in series
with its joined source and drain. Sizes and contacts are read from the drawn
devices, sheet and contact resistance from Magic's technology file, and the
channel's conductance from the kit's own models. Every resistor is a plain
element, so it makes thermal noise, and carries expressions of the kit's
corner parameters, so its value follows the simulated corner."""

import argparse
import math
import re
import subprocess
import sys
import tempfile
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

# Fully inverted varactor: source and drain at the top of the vctrl window,
# the gate at the bias block's vvar and the well on the corner's supply.
INVERSION = {"sd": 1.5, "gate": 0.12}
PROCESSES = {"tt": ("nom", 1.8), "ss": ("high", 1.62), "ff": ("low", 1.98)}
TEMPERATURES = (-40.0, 27.0, 85.0)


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


def channel_resistance(width, length, fingers, strength):
    """Distributed channel of n fingers fed from source and drain, with
    strength mu Cox Vov (A/V) at full inversion."""
    return length / (12 * width * fingers * strength)


# ------------------------------------------------------------------------------
# Channel conductance from the kit's models
# ------------------------------------------------------------------------------

def _kit_parameter(path, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}}",
                      Path(path).read_text(), re.M)
    if not match:
        raise AnnotationError(f"{path} does not set {name}")
    return float(match.group(1)) + float(match.group(2))


def channel_conductances(geometries, kit):
    """Per-finger channel conductance at full inversion of each (model,
    finger w, l), by process and temperature, and each process's oxide."""
    models = Path(kit) / "continuous"
    table, oxide = {}, {}
    for process, (passive, supply) in PROCESSES.items():
        oxide[process] = _kit_parameter(models / f"parameters_fet_{process}.spice", OXIDE)
        devices = "\n".join(f"x{i} sd gate sd well {model} w={width} l={length} nf=1"
                            for i, (model, width, length) in enumerate(geometries))
        probes = "\n".join(f'let g{i} = @m.x{i}.m{model}[gds]\necho "gds {i} $temperature $&g{i}"'
                           for i, (model, _, _) in enumerate(geometries))
        runs = "\n".join(f"option temp={celsius:g}\nset temperature = {celsius:g}\nop\n{probes}\n"
                         "destroy all" for celsius in TEMPERATURES)
        deck = f"""channel conductance at full inversion, {process}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {models}/parameters_fet_{process}.spice
.include {models}/parameters_res_{passive}.spice
.include {models}/parameters_cap_{passive}.spice
.include {models}/models_global.spice
.include {models}/models_fet.spice
vsd   sd   0 {INVERSION['sd']}
vgate gate 0 {INVERSION['gate']}
vwell well 0 {supply}
{devices}
.control
set num_threads=1
{runs}
.endc
.end
"""
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "channel.sp").write_text(deck)
            result = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=folder,
                                    capture_output=True, text=True)
        found = {}
        for line in result.stdout.splitlines():
            fields = line.split()
            if len(fields) == 4 and fields[0] == "gds":
                found[(int(fields[1]), float(fields[2]))] = float(fields[3])
        expected = {(i, celsius) for i in range(len(geometries)) for celsius in TEMPERATURES}
        if result.returncode != 0 or set(found) != expected:
            raise AnnotationError(f"ngspice gave no channel conductance at {process}:\n"
                                  + (result.stdout + result.stderr)[-2000:])
        for (i, celsius), conductance in found.items():
            if not conductance > 0:
                raise AnnotationError(f"{geometries[i][0]} channel conductance {conductance} "
                                      f"at {process} {celsius} C")
            table[(geometries[i], process, celsius)] = conductance
    return table, oxide


def lagrange(points, variable):
    """Expression of the parabola through three (x, y) points in variable."""
    terms = []
    for i, (xi, yi) in enumerate(points):
        factors = [f"({variable}-{xj:.6g})/({xi - xj:.6g})" for j, (xj, _) in enumerate(points) if j != i]
        terms.append(f"{yi:.6g}*" + "*".join(factors))
    return "(" + "+".join(terms) + ")"


def temperature_fit(values):
    """tc1 and tc2 about 27 C through the three temperatures' values."""
    (t1, r1), (t0, r0), (t2, r2) = sorted(values.items())
    if t0 != 27.0:
        raise AnnotationError("temperatures must hold 27 C between two others")
    a1, a2 = r1 / r0 - 1, r2 / r0 - 1
    d1, d2 = t1 - t0, t2 - t0
    tc2 = (a2 / d2 - a1 / d1) / (d2 - d1)
    tc1 = a1 / d1 - tc2 * d1
    return tc1, tc2


def channel_expressions(resistances, oxide):
    """Typical value and the scale, tc1 and tc2 expressions of a channel
    resistance given by process and temperature. The processes are told apart
    by the kit's thin oxide, which the corner's header sets."""
    typical = resistances[("tt", 27.0)]
    variable = f"{OXIDE}*1e9"
    scales, first, second = [], [], []
    for process in PROCESSES:
        by_temperature = {celsius: resistances[(process, celsius)] for celsius in TEMPERATURES}
        tc1, tc2 = temperature_fit(by_temperature)
        x = oxide[process] * 1e9
        scales.append((x, by_temperature[27.0] / typical))
        first.append((x, tc1))
        second.append((x, tc2))
    return typical, lagrange(scales, variable), lagrange(first, variable), lagrange(second, variable)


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


def annotate(text, layout, technology, conductance=None):
    """The merged netlist with gate and channel resistors added, and the list
    of what was added. conductance(model, w, l) gives the typical per-finger
    conductance and the channel's corner expressions of a varactor."""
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
            if conductance is None:
                raise AnnotationError(f"{name} is a varactor and no channel conductance is given")
            finger_conductance, scale, tc1, tc2 = conductance(model, width, length)
            channel = channel_resistance(width, length, fingers,
                                         finger_conductance * length / width)
            inner = f"{name}_channel"
            lines.append(f"Rchannel_{name} {drain} {inner} {channel:.6g} "
                         f"scale={{{scale}}} tc1={{{tc1}}} tc2={{{tc2}}}")
            added.append(Added(name, model, "channel", drain, channel,
                               f"{fingers} fingers, {finger_conductance * 1e3:.4g} mS each"))
            drain = source = inner

        sizes = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
        lines.append(f"{name} {drain} {inner_gate} {source} {bulk} {model} {sizes}")
    if not added:
        raise AnnotationError("no MOS instance to annotate")
    return "\n".join(lines) + "\n", added


def channel_lookup(text, kit):
    """conductance(model, w, l) for every varactor geometry of the netlist."""
    geometries = []
    for line in logical_lines(text):
        device = parse_mos(line)
        if device and device[1][0] == device[1][2] != device[1][1]:
            parameters = device[3]
            if "nf" not in parameters:
                raise AnnotationError(f"MOS without nf: {line.strip()}")
            geometry = (device[2], round(parameters["w"] / parameters["nf"], 4),
                        round(parameters["l"], 4))
            if geometry not in geometries:
                geometries.append(geometry)
    if not geometries:
        return None
    table, oxide = channel_conductances(geometries, kit)

    def conductance(model, width, length):
        geometry = (model, round(width, 4), round(length, 4))
        resistances = {(process, celsius): 1 / table[(geometry, process, celsius)]
                       for process in PROCESSES for celsius in TEMPERATURES}
        _, scale, tc1, tc2 = channel_expressions(resistances, oxide)
        return table[(geometry, "tt", 27.0)], scale, tc1, tc2
    return conductance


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
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.source).read_text()
        technology = read_technology(Path(arguments.technology).read_text())
        layout = read_layout(arguments.layout, technology)
        annotated, added = annotate(text, layout, technology, channel_lookup(text, arguments.kit))
    except (OSError, AnnotationError, MergeError) as error:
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
