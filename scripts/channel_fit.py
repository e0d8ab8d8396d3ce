# ------------------------------------------------------------------------------
# channel_fit.py   varactor channel loss fitted over the tuning window
# ------------------------------------------------------------------------------
"""Fits the series channel resistance that makes one finger of a kit varactor,
quasi-static as the kit gives it, lose what the same finger loses with BSIM4's
non-quasi-static switches on. Each varactor class (model, finger, gate level)
is fitted at every process and temperature, point by point over the tuning
window with its gate at its own level, once small-signal and once in a
transient at the running gate swing. The tables go to a JSON file that
gate_resistance.py turns into resistor expressions."""

import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from merge_fingers import MergeError, logical_lines, parse_mos  # noqa: E402

# ------------------------------------------------------------------------------
# Fit grid
# ------------------------------------------------------------------------------

WINDOW       = tuple(round(0.30 + 0.05 * step, 2) for step in range(25))   # V, vctrl
FREQUENCY    = 2.44e9                                                      # Hz
SWINGS       = (0.1, 0.2, 0.3, 0.4)                                        # V, gate peak
PROCESSES    = {"tt": ("nom", 1.8), "ss": ("high", 1.62), "ff": ("low", 1.98)}
TEMPERATURES = (-40.0, 27.0, 85.0)
FITS         = ("small_signal", "transient")
RESCAP       = {"nom": "typical", "high": "high", "low": "low"}

# transient fit: whole cycles after the channel's charge has settled
CYCLES  = 4
MEASURE = 2
STEP    = 1e-12         # s

SWITCHES = "acnqsmod=1 trnqsmod=1"


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    """One finger of a varactor class and the kit subcircuit it is drawn as."""
    model: str
    width: float        # um
    length: float       # um


# ------------------------------------------------------------------------------
# Switched copy of a kit device
# ------------------------------------------------------------------------------

def switched_name(model):
    return f"{model}__nqs"


def switched_copy(models_text, model):
    """The kit subcircuit of model under a new name, with BSIM4's
    non-quasi-static switches set on its M line. ngspice ignores a second
    definition of a kit name, so the copy must be renamed."""
    lines = models_text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(model)}\s", line)), None)
    if start is None:
        raise FitError(f"the kit's models hold no subcircuit {model}")
    end = next((index for index in range(start, len(lines)) if lines[index].startswith(".ends")),
               None)
    if end is None:
        raise FitError(f"subcircuit {model} has no .ends")
    block = lines[start:end + 1]
    block[0] = block[0].replace(model, switched_name(model), 1)
    devices = [index for index, line in enumerate(block) if line[:1].lower() == "m"]
    if len(devices) != 1:
        raise FitError(f"subcircuit {model} holds {len(devices)} MOS lines, not one")
    block[devices[0]] += f" {SWITCHES}"
    block[-1] = f".ends {switched_name(model)}"
    return "\n".join(block) + "\n"


# ------------------------------------------------------------------------------
# Corner headers
# ------------------------------------------------------------------------------

def header(kit, process, celsius, full=False):
    """Model includes of one process and temperature, at that process's own
    supply and resistance corner, as the sign-off header gives them. The
    finger decks need only the FET models."""
    passive, supply = PROCESSES[process]
    kit = Path(kit)
    models = kit / "continuous"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
             "mismatch_factor=1",
             f".include {models}/parameters_fet_{process}.spice",
             f".include {models}/parameters_res_{passive}.spice",
             f".include {models}/parameters_cap_{passive}.spice",
             f".include {models}/models_global.spice",
             f".include {models}/models_fet.spice"]
    if full:
        rescap = f"res_{RESCAP[passive]}__cap_{RESCAP[passive]}"
        lines += [f".include {models}/models_{name}.spice"
                  for name in ("bjt", "diodes", "resistors", "capacitors")]
        lines += [f".include {kit}/corners/{process}.spice",
                  f".include {kit}/corners/{process}/specialized_cells.spice",
                  f".include {kit}/rescap/{rescap}.spice",
                  f".include {kit}/rescap/{rescap}__lin.spice"]
    lines += [f".temp {celsius:g}", f".param vdd={supply:g}"]
    return "\n".join(lines) + "\n"


def corners():
    return [(process, celsius) for process in PROCESSES for celsius in TEMPERATURES]


def corner_key(process, celsius):
    return f"{process} {celsius:g}"


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

# the kit's own ngspice settings, which the sign-off runs use too: with
# hsa, w is a device's whole width across its fingers
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    failed = [line for line in output.splitlines()
              if line.lower().lstrip().startswith(("error", "doanalyses"))
              or ("meas" in line.lower() and "fail" in line.lower())]
    if result.returncode != 0 or failed:
        raise FitError(f"ngspice failed on {folder / name}.sp: {' | '.join(failed[:3])}")
    return result.stdout


def values(output, tag, count):
    """Rows of count numbers after each line's tag word, by their first two
    fields (class and point); a repeated pair fails."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != [tag]:
            continue
        if len(fields) != 3 + count:
            raise FitError(f"unparsed {tag} line: {line.strip()[:120]}")
        try:
            key = (int(fields[1]), int(fields[2]))
            numbers = [float(field) for field in fields[3:]]
        except ValueError:
            raise FitError(f"unparsed {tag} line: {line.strip()[:120]}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise FitError(f"value that is not finite: {line.strip()[:120]}")
        if key in found:
            raise FitError(f"{tag} line repeated for {key[0]} {key[1]}")
        found[key] = numbers
    return found


# ------------------------------------------------------------------------------
# Small-signal fit
# ------------------------------------------------------------------------------

def annotated_admittance(y, resistance):
    """Gate admittance of the quasi-static finger with a resistance in series
    with its joined source and drain, from its two-port y parameters (gate,
    source and drain)."""
    gg, gs, sg, ss = y
    return gg - resistance * gs * sg / (1 + resistance * ss)


def fit_small_signal(y, target):
    """Least series resistance whose annotated loss Re(Y) equals the target's,
    and whether the target lies beyond the most that a series resistance can
    give (then the resistance of that most is returned)."""
    def loss(resistance):
        return annotated_admittance(y, resistance).real

    # Re(Y) rises from the quasi-static loss to a peak near 1 / (omega C) of
    # the channel, then falls: search the rising branch only.
    reach = 1.0 / max(abs(y[3]), 1e-30)
    grid = [reach * 10 ** (exponent / 20) for exponent in range(-120, 41)]
    peak = max(grid, key=loss)
    low, high = 0.0, peak
    if target <= loss(0.0):
        return 0.0, False
    if target >= loss(peak):
        return peak, True
    for _ in range(200):
        middle = 0.5 * (low + high)
        if loss(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high), False


def finger_head(name, head, models):
    """Title, corner, switched models and the well on the supply."""
    return ([f"channel fit: {name}", head] + [f".include {path}" for path in models]
            + ["vwell well 0 {vdd}"])


def small_signal_deck(head, classes, models):
    """Two quasi-static copies (gate driven, then source and drain driven) and
    one switched copy of a finger of every class at every point."""
    lines = finger_head("small-signal", head, models)
    probes = []
    for index, (finger, level) in enumerate(classes):
        size = f"w={finger.width:g} l={finger.length:g} nf=1"
        for point, tune in enumerate(WINDOW):
            tag = f"{index}_{point}"
            lines += [
                f"vgn{tag} gn{tag} 0 dc {level:.6g} ac 1",
                f"vsn{tag} sn{tag} 0 dc {tune:g}",
                f"xn{tag} sn{tag} gn{tag} sn{tag} well {switched_name(finger.model)} {size}",
                f"vga{tag} ga{tag} 0 dc {level:.6g} ac 1",
                f"vsa{tag} sa{tag} 0 dc {tune:g}",
                f"xa{tag} sa{tag} ga{tag} sa{tag} well {finger.model} {size}",
                f"vgb{tag} gb{tag} 0 dc {level:.6g}",
                f"vsb{tag} sb{tag} 0 dc {tune:g} ac 1",
                f"xb{tag} sb{tag} gb{tag} sb{tag} well {finger.model} {size}"]
            names = [f"vgn{tag}", f"vga{tag}", f"vsa{tag}", f"vgb{tag}", f"vsb{tag}"]
            probes += [f"let y{index}_{point}_{number} = -i({name})"
                       for number, name in enumerate(names)]
            parts = " ".join(f"$&r{index}_{point}_{number} $&j{index}_{point}_{number}"
                             for number in range(len(names)))
            probes += [f"let r{index}_{point}_{number} = real(y{index}_{point}_{number})\n"
                       f"let j{index}_{point}_{number} = imag(y{index}_{point}_{number})"
                       for number in range(len(names))]
            probes.append(f'echo "ac {index} {point} {parts}"')
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += probes
    lines += ["echo fit_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_small_signal(output, classes):
    found = values(output, "ac", 10)
    if "fit_done" not in output:
        raise FitError("the small-signal fit run stopped early")
    table = {}
    for index in range(len(classes)):
        for point in range(len(WINDOW)):
            if (index, point) not in found:
                raise FitError(f"small-signal fit has no point {WINDOW[point]} V of class {index}")
            numbers = found[(index, point)]
            switched, gg, sg, gs, ss = (complex(numbers[2 * k], numbers[2 * k + 1])
                                        for k in range(5))
            table[(index, point)] = (switched, (gg, gs, sg, ss))
    return table


# ------------------------------------------------------------------------------
# Transient fit
# ------------------------------------------------------------------------------

def transient_deck(head, classes, models, resistances):
    """A switched and an annotated copy of a finger of every class at every
    point and swing, the gate driven by a sine about its level. The annotated
    copy carries the resistance given for it."""
    period = 1 / FREQUENCY
    start, stop = (CYCLES - MEASURE) * period, CYCLES * period
    omega = 2 * math.pi * FREQUENCY
    lines = finger_head("transient", head, models)
    probes = []
    for index, (finger, level) in enumerate(classes):
        size = f"w={finger.width:g} l={finger.length:g} nf=1"
        for point, tune in enumerate(WINDOW):
            for swing_index, swing in enumerate(SWINGS):
                tag = f"{index}_{point}_{swing_index}"
                source = f"dc {level:.6g} sin({level:.6g} {swing:g} {FREQUENCY:g})"
                resistance = max(resistances[(index, point, swing_index)], 1e-3)
                lines += [
                    f"vgn{tag} gn{tag} 0 {source}",
                    f"vsn{tag} sn{tag} 0 dc {tune:g}",
                    f"xn{tag} sn{tag} gn{tag} sn{tag} well {switched_name(finger.model)} {size}",
                    f"vgq{tag} gq{tag} 0 {source}",
                    f"vsq{tag} sr{tag} 0 dc {tune:g}",
                    f"rq{tag} sq{tag} sr{tag} {resistance:.6g}",
                    f"xq{tag} sq{tag} gq{tag} sq{tag} well {finger.model} {size}"]
                probes += [
                    f"let pn = -(v(gn{tag}) - {level:.6g}) * i(vgn{tag})",
                    f"let cn = -i(vgn{tag}) * cos({omega:.9g} * time)",
                    f"let pq = -(v(gq{tag}) - {level:.6g}) * i(vgq{tag})",
                    f"let cq = -i(vgq{tag}) * cos({omega:.9g} * time)",
                    f"let sq = i(vsq{tag}) * i(vsq{tag})",
                    f"meas tran mpn avg pn from={start:.6g} to={stop:.6g}",
                    f"meas tran mcn avg cn from={start:.6g} to={stop:.6g}",
                    f"meas tran mpq avg pq from={start:.6g} to={stop:.6g}",
                    f"meas tran mcq avg cq from={start:.6g} to={stop:.6g}",
                    f"meas tran msq avg sq from={start:.6g} to={stop:.6g}",
                    f'echo "tran {index} {point} {swing_index} $&mpn $&mcn $&mpq $&mcq $&msq"']
    lines += [".control", "set num_threads=1",
              f"tran {STEP:g} {stop:.6g} 0 {STEP:g}"]
    lines += probes
    lines += ["echo fit_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_transient(output, classes):
    if "fit_done" not in output:
        raise FitError("the transient fit run stopped early")
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["tran"]:
            continue
        try:
            key = tuple(int(field) for field in fields[1:4])
            numbers = [float(field) for field in fields[4:]]
        except ValueError:
            raise FitError(f"unparsed tran line: {line.strip()}") from None
        if len(numbers) != 5 or not all(math.isfinite(number) for number in numbers):
            raise FitError(f"unparsed tran line: {line.strip()}")
        found[key] = numbers
    expected = [(index, point, swing) for index in range(len(classes))
                for point in range(len(WINDOW)) for swing in range(len(SWINGS))]
    missing = [key for key in expected if key not in found]
    if missing:
        raise FitError(f"transient fit has no result for {len(missing)} points, "
                       f"first class {missing[0][0]} at {WINDOW[missing[0][1]]} V")
    return found


def switched_q(measured, swing):
    """Q of the switched finger in a transient: reactive over mean power.

    The quadrature mean of the gate current is omega C A / 2, so the
    reactive power omega C A^2 / 2 is that mean times the swing A.
    """
    power, quadrature = measured[0], measured[1]
    return quadrature * swing / power if power > 0 else math.inf


def fit_transient(run_deck, classes, ceilings):
    """Series resistance per class and point at the swing of the larger loss,
    the swing where the switched finger's Q is least.

    The first run has no resistance: the switched finger's extra power over
    the quasi-static one, over the mean square channel current, gives a first
    value; the second run with it corrects it by one Newton step. Each value
    stays within the small-signal fit's ceiling, the resistance of the most
    loss that a series element can give.
    """
    zero = {key: 0.0 for key in ((index, point, swing) for index in range(len(classes))
                                 for point in range(len(WINDOW)) for swing in range(len(SWINGS)))}
    first = run_deck(zero)
    guess = {}
    for key, (switched, _, base, _, square) in first.items():
        if square <= 0:
            raise FitError(f"no channel current in the transient fit at {key}")
        guess[key] = min(max((switched - base) / square, 0.0), ceilings[key[:2]])
    second = run_deck(guess)
    fitted = {}
    for key, (switched, _, annotated, _, square) in second.items():
        fitted[key] = min(max(guess[key] + (switched - annotated) / square, 0.0),
                          ceilings[key[:2]])
    table = {}
    for index in range(len(classes)):
        for point in range(len(WINDOW)):
            swing = min(range(len(SWINGS)),
                        key=lambda s: switched_q(first[(index, point, s)], SWINGS[s]))
            table[(index, point)] = (fitted[(index, point, swing)], SWINGS[swing])
    return table


# ------------------------------------------------------------------------------
# Gate levels
# ------------------------------------------------------------------------------

def varactors(text):
    """Every varactor of a netlist: (name, gate net, finger, fingers)."""
    found = []
    for line in logical_lines(text):
        device = parse_mos(line)
        if not device:
            continue
        name, (drain, gate, source, _), model, parameters = device
        if drain != source or gate == drain:
            continue
        if "nf" not in parameters:
            raise FitError(f"varactor without nf: {line.strip()}")
        fingers = int(parameters["nf"])
        finger = Finger(model, round(parameters["w"] / fingers, 4), round(parameters["l"], 4))
        found.append((name, gate, finger, fingers))
    return found


def level_deck(head, netlist, tops, instance, gates):
    lines = ["channel fit: gate levels", head, f".include {netlist}"]
    lines += [f".include {path}" for path in tops]
    lines += [".param band=4 tune=0.9 channel_fit=0",
              "vsupply supply 0 {vdd}",
              "vpd     pdlow  0 0",
              "xvco    supply pdlow harness",
              ".control", "set num_threads=1", "op"]
    for index, gate in enumerate(gates):
        lines += [f"let level{index} = v({instance}.{gate})",
                  f'echo "level {index} 0 $&level{index}"']
    lines += ["echo fit_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def gate_levels(folder, kit, process, celsius, netlist, tops, instance, gates):
    """Operating level of every varactor gate net in the whole oscillator."""
    text = level_deck(header(kit, process, celsius, full=True), netlist, tops, instance, gates)
    return read_levels(run(folder, "levels", text), gates)


def read_levels(output, gates):
    """Level of each gate net from the output of level_deck."""
    if "fit_done" not in output:
        raise FitError("the operating point run stopped early")
    found = values(output, "level", 1)
    missing = [gate for index, gate in enumerate(gates) if (index, 0) not in found]
    if missing:
        raise FitError(f"no operating level for the gates {', '.join(missing)}")
    return {gate: found[(index, 0)][0] for index, gate in enumerate(gates)}


def fit_corner(folder, head, classes, models):
    """Small-signal and transient tables of every class, (finger, gate
    level), at the corner of head."""
    small = read_small_signal(run(folder, "small_signal", small_signal_deck(head, classes, models)),
                              classes)
    fitted, ceilings = {}, {}
    for key, (switched, y) in small.items():
        resistance, saturated = fit_small_signal(y, switched.real)
        ceilings[key] = fit_small_signal(y, math.inf)[0]
        fitted[key] = (resistance, saturated)

    attempt = [0]

    def run_deck(resistances):
        attempt[0] += 1
        text = transient_deck(head, classes, models, resistances)
        return read_transient(run(folder, f"transient{attempt[0]}", text), classes)

    return fitted, fit_transient(run_deck, classes, ceilings)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def tables(netlist_path, kit, tops, instance, folder, jobs=1, corner_list=None):
    """Per varactor class, a finger and its gate levels at every corner: its
    devices and, for each fit and corner, the per-finger resistance over the
    window."""
    netlist = Path(netlist_path).resolve()
    devices = varactors(netlist.read_text())
    if not devices:
        raise FitError(f"{netlist_path} holds no varactor")
    gates = sorted({gate for _, gate, _, _ in devices})
    kit, folder = Path(kit), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tops = [Path(path).resolve() for path in tops]
    wanted = list(corner_list or corners())

    # switched copies of the kit's subcircuits
    models = []
    models_text = (kit / "continuous" / "models_fet.spice").read_text()
    for model in sorted({finger.model for _, _, finger, _ in devices}):
        path = folder / f"{switched_name(model)}.spice"
        path.write_text("* generated by scripts/channel_fit.py from the kit's models_fet.spice\n"
                        + switched_copy(models_text, model))
        models.append(path.resolve())

    def subfolder(corner):
        return folder / f"{corner[0]}_{corner[1]:g}"

    # gate levels, then one class for each finger and set of levels
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        levels = dict(zip(wanted, pool.map(
            lambda corner: gate_levels(subfolder(corner), kit, *corner, netlist, tops, instance,
                                       gates), wanted)))
    members = {}
    for name, gate, finger, fingers in devices:
        key = (finger, tuple(round(levels[corner][gate], 4) for corner in wanted))
        members.setdefault(key, {})[name] = (gate, fingers)
    keys = sorted(members, key=lambda key: (key[0].model, key[0].width, key[0].length, key[1]))

    def one(corner):
        classes = [(finger, levels_of[wanted.index(corner)]) for finger, levels_of in keys]
        return fit_corner(subfolder(corner), header(kit, *corner), classes, models)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = dict(zip(wanted, pool.map(one, wanted)))

    classes = []
    for index, (finger, levels_of) in enumerate(keys):
        entry = {"model": finger.model, "width": finger.width, "length": finger.length,
                 "devices": {name: {"gate": gate, "fingers": fingers}
                             for name, (gate, fingers) in members[(finger, levels_of)].items()},
                 "window": list(WINDOW), "fits": {fit: {} for fit in FITS},
                 "levels": {}, "swings": {}, "saturated": {}}
        for position, corner in enumerate(wanted):
            small, transient = results[corner]
            key = corner_key(*corner)
            entry["levels"][key] = levels_of[position]
            entry["fits"]["small_signal"][key] = [small[(index, point)][0]
                                                  for point in range(len(WINDOW))]
            entry["fits"]["transient"][key] = [transient[(index, point)][0]
                                               for point in range(len(WINDOW))]
            entry["swings"][key] = [transient[(index, point)][1] for point in range(len(WINDOW))]
            entry["saturated"][key] = [WINDOW[point] for point in range(len(WINDOW))
                                       if small[(index, point)][1]]
        classes.append(entry)
    return {"frequency": FREQUENCY, "swings": list(SWINGS), "classes": classes}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def gates_of(entry):
    return ", ".join(sorted({device["gate"] for device in entry["devices"].values()}))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/channel_fit.py")
    parser.add_argument("netlist", help="merged extraction of the core")
    parser.add_argument("target", help="JSON tables")
    parser.add_argument("--kit", required=True, help="the kit's combined model folder")
    parser.add_argument("--top", action="append", default=[],
                        help="file that completes the oscillator around the core")
    parser.add_argument("--instance", required=True, help="path of the core in the harness")
    parser.add_argument("--work", required=True, help="folder of the fit runs")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        result = tables(arguments.netlist, arguments.kit, arguments.top, arguments.instance,
                        arguments.work, arguments.jobs)
    except (OSError, FitError, MergeError) as error:
        print(f"channel_fit: {error}", file=sys.stderr)
        return 1
    Path(arguments.target).write_text(json.dumps(result, indent=1) + "\n")
    for entry in result["classes"]:
        for fit in FITS:
            for key, row in entry["fits"][fit].items():
                worst = max(range(len(row)), key=lambda point: row[point])
                print(f"channel_fit: {entry['model']} {entry['width']:g} x {entry['length']:g} um "
                      f"on {gates_of(entry)} at {key} C, level {entry['levels'][key]:.4f} V: "
                      f"{fit} largest {row[worst]:.4g} Ohm a finger at {WINDOW[worst]:g} V, "
                      f"{row[-1]:.4g} Ohm at {WINDOW[-1]:g} V")
        for key, points in entry["saturated"].items():
            if points:
                print(f"channel_fit: {entry['model']} on {gates_of(entry)} at {key} C: the switched "
                      f"loss exceeds what a series resistance can give at "
                      f"{', '.join(f'{point:g}' for point in points)} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
