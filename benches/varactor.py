# ------------------------------------------------------------------------------
# varactor.py   annotated varactor channel against the kit's NQS model
# ------------------------------------------------------------------------------
"""Command bench, run from the project root under signoff, which sets
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel_fit
from measure import varactor
from spice import runner

ROOT     = Path.cwd()
TOPS     = (ROOT / "circuits/nattankvco.spice", ROOT / "benches/harness.spice")
INSTANCE = "xvco.xdut.xcore"
KIT_FETS = "sky130A/libs.tech/combined/continuous/models_fet.spice"

# the fit's knots and the points halfway between, where it interpolates
HALFWAY = tuple(round((low + high) / 2, 3)
                for low, high in zip(channel_fit.WINDOW, channel_fit.WINDOW[1:]))
POINTS  = tuple(sorted(channel_fit.WINDOW + HALFWAY))       # V, vctrl
SWINGS  = channel_fit.SWINGS                                # V, gate peak
PERIOD  = 1 / channel_fit.FREQUENCY                         # s
START   = (channel_fit.CYCLES - channel_fit.MEASURE) * PERIOD
STOP    = channel_fit.CYCLES * PERIOD

environment, ngspice = runner("varactor", measures=True)


def fail(error):
    raise SystemExit(f"varactor: {error}") from None


# ------------------------------------------------------------------------------
# Gate levels
# ------------------------------------------------------------------------------

def gate_levels(folder, devices):
    """Level of every varactor gate net in the whole oscillator at band 4 and
    vctrl 0.9 V."""
    gates = sorted({device.gate for device in devices})
    text = channel_fit.level_deck(f".include {environment('SIGNOFF_HEADER')}",
                                  environment("SIGNOFF_NETLIST"), TOPS, INSTANCE, gates)
    try:
        return channel_fit.read_levels(ngspice(folder, "levels", text), gates)
    except channel_fit.FitError as error:
        fail(error)


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def switched_models(folder, devices):
    """The kit subcircuits of the varactors with BSIM4's non-quasi-static
    switches on, written into the run's folder."""
    text = (Path(environment("PDK_ROOT")) / KIT_FETS).read_text()
    paths = []
    for model in sorted({device.model for device in devices}):
        path = folder / f"{channel_fit.switched_name(model)}.spice"
        try:
            path.write_text(channel_fit.switched_copy(text, model))
        except channel_fit.FitError as error:
            fail(error)
        paths.append(path)
    return paths


def finger(tag, level, drive, drain, gate_node, model, size):
    return [f"vg{tag} g{tag} 0 dc {level:.6g} ac 1 {drive}".rstrip(),
            f"x{tag} {drain} {gate_node} {drain} well {model} {size}"]


def device_lines(index, device, level):
    """Per swing a switched and an annotated finger driven by a sine about
    the gate's level, then each with its gate resistor for the whole Q."""
    size = f"w={device.width:g} l={device.length:g} nf=1"
    switched = channel_fit.switched_name(device.model)
    lines = [f"* {device.name}, {device.model} on {device.gate} at {level:.4f} V"]
    for swing_index, swing in enumerate(SWINGS):
        drive = f"sin({level:.6g} {swing:g} {channel_fit.FREQUENCY:g})"
        tag = f"{index}_{swing_index}"
        lines += finger(f"s{tag}", level, drive, "vctrl", f"gs{tag}", switched, size)
        lines += finger(f"a{tag}", level, drive, f"ca{tag}", f"ga{tag}", device.model, size)
        lines.append(device.channel_resistor.line(f"rca{tag}", "vctrl", f"ca{tag}"))
    lines += finger(f"ws{index}", level, "", "vctrl", f"iws{index}", switched, size)
    lines.append(device.gate_resistor.line(f"rgws{index}", f"gws{index}", f"iws{index}"))
    lines += finger(f"wa{index}", level, "", f"cwa{index}", f"iwa{index}", device.model, size)
    lines.append(device.gate_resistor.line(f"rgwa{index}", f"gwa{index}", f"iwa{index}"))
    lines.append(device.channel_resistor.line(f"rcwa{index}", "vctrl", f"cwa{index}"))
    return lines


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def point_block(point, tune, devices, levels):
    """Small-signal with the channels' small-signal fit, then the transient
    with their transient fit, at one vctrl."""
    lines = [f"* point {point}: {tune:g} V",
             f"alterparam tune = {tune:g}",
             "alterparam channel_fit = 0",
             "reset",
             f"ac lin 1 {channel_fit.FREQUENCY:g} {channel_fit.FREQUENCY:g}"]
    for index in range(len(devices)):
        lines += varactor.ac_probe(index, point, [f"s{index}_0", f"a{index}_0",
                                                  f"ws{index}", f"wa{index}"])
    lines += ["destroy all",
              "alterparam channel_fit = 1",
              "reset",
              f"tran {channel_fit.STEP:g} {STOP:.6g} 0 {channel_fit.STEP:g}"]
    for index, device in enumerate(devices):
        pairs = [(f"s{index}_{k}", f"a{index}_{k}") for k in range(len(SWINGS))]
        lines += varactor.transient_probe(index, point, pairs, levels[device.gate],
                                          channel_fit.FREQUENCY, START, STOP)
    lines += ["destroy all", ""]
    return lines


def comparison_deck(devices, levels, models):
    lines = ["Varactor bench: annotated and switched fingers over vctrl",
             f".include {environment('SIGNOFF_HEADER')}"]
    lines += [f".include {path}" for path in models]
    lines += [f".param tune={POINTS[0]:g} channel_fit=0",
              "vctrl vctrl 0 {tune}",
              "vwell well  0 {vdd}",
              ""]
    for index, device in enumerate(devices):
        lines += device_lines(index, device, levels[device.gate]) + [""]
    lines += [".control", "set num_threads=1", ""]
    for point, tune in enumerate(POINTS):
        lines += point_block(point, tune, devices, levels)
    lines += ['echo "varactor_done"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = Path(environment("SIGNOFF_NETLIST"))

    try:
        devices = varactor.find_devices(netlist.read_text())
    except (OSError, varactor.VaractorError) as error:
        fail(error)
    levels = gate_levels(folder, devices)
    for device in devices:
        print(f"{device.name}: {device.model} {device.fingers} x {device.width:g} x "
              f"{device.length:g} um on {device.gate} at {levels[device.gate]:.4f} V; "
              f"a finger's resistors before scale: gate {device.gate_resistor.ohms:.4g} Ohm, "
              f"channel {device.channel_resistor.ohms:.4g} Ohm")

    output = ngspice(folder, "fingers", comparison_deck(devices, levels,
                                                        switched_models(folder, devices)))
    if "varactor_done" not in output:
        fail("the finger run stopped early")

    rows = []
    try:
        small = varactor.read_rows(output, "ac", len(devices), len(POINTS), 8)
        large = varactor.read_rows(output, "tran", len(devices), len(POINTS), 4 * len(SWINGS))
        for index, device in enumerate(devices):
            for point, tune in enumerate(POINTS):
                rows.append(varactor.compare(device.name, tune,
                                             varactor.admittances(small[index, point]),
                                             SWINGS, large[index, point]))
        lines = varactor.report(rows)
    except varactor.VaractorError as error:
        fail(error)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
