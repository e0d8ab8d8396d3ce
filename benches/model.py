# ------------------------------------------------------------------------------
# model.py   model fit and its agreement with the transistors
# ------------------------------------------------------------------------------
"""Command bench, run from the project root under signoff, which sets
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and
SIGNOFF_TEMP.
"""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import pnoise as pnoise_bench
from kicked import CYCLES, GATE_RETRY_MV, KICK, KICK_SOURCE, STARTS, measured_run, reruns
from measure import modelfit, netlist, noise
from measure.modelfit import ModelFitError
from measure.waveform import WaveformError, read_columns
from spice import runner

ROOT = Path.cwd()

environment, ngspice = runner("model", measures=True)

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

FIT_LEVELS = (0.3, 0.6, 0.9, 1.2, 1.5)    # V
HELD_OUT   = ((2, 0.45), (4, 1.05), (5, 0.75), (7, 1.35))
SETTLED    = (4, 0.9)                       # amplitude, tail current and tap

POINTS = ([(0, level) for level in FIT_LEVELS] + [(1, level) for level in FIT_LEVELS]
          + list(HELD_OUT) + [SETTLED])
FIT = range(0, 10)
HELD = range(10, 14)
SETTLED_INDEX = 14

# Each point is taken at its measured mean vctrl, so vctrl needs a rerun
# only where it misses by more than this.
TUNE_RETRY_MV = 15.0

# shifts of the first point, as seen at band 4 and 0.9 V at tt
FIRST_GUESS = {"shiftleft": "-0.06", "shiftright": "-0.06", "shifttune": "-0.09"}

# frequency pushing at the settled point: a DC step into the tap, about 7 %
# of the tail current, gives the tap's DC ISF for the tail chain's noise
PUSH = 0.3e-3            # A

ENABLE       = 5e-9      # s
STARTUP_STOP = 125e-9    # s
START_AMPLITUDE = 1e-3   # V
CLOCK_AMPLITUDE = 0.1    # V, not fitted

OFFSET = pnoise_bench.OFFSET
CARRIER = pnoise_bench.WHITE


# The coil alone has its tap on ground, which leaves its differential
# admittance as it is by symmetry. With the tap open it floats at DC, and the
# operating point then loses the initial conditions of the varactor gates.
NOISE_SOURCES = """
itank xvco.xdut.tankp xvco.xdut.tankn dc 0 ac 1
itap  0 xvco.xdut.tap dc {tapdc} ac 1
xcoilalone coilp coiln 0 0 coil
icoil coiln coilp dc 0 ac 1
"""


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def prediction(index):
    """Expression for a point's predicted shift from the points run before it.

    Band 0 holds the shift of the vctrl before, because the vctrl shift
    peaks where the C-V curve is steep and a straight line through two points
    overshoots. Band 1 takes band 0 at the same vctrl, corrected by how the
    two differed at the vctrl before. The held-out and settled points
    interpolate band 1 along vctrl.
    """
    band, level = POINTS[index]
    if index < 5:
        if index == 0:
            return lambda name: FIRST_GUESS[name]
        return lambda name: f"{name}[{index - 1}]"
    if index < 10:
        i = index - 5
        if i == 0:
            return lambda name: f"{name}[0]"
        return lambda name: f"{name}[{i}] + {name}[{index - 1}] - {name}[{i - 1}]"
    lower = max(i for i, value in enumerate(FIT_LEVELS) if value <= level + 1e-9)
    upper = min(lower + 1, len(FIT_LEVELS) - 1)
    weight = 0.0 if upper == lower else (level - FIT_LEVELS[lower]) / (FIT_LEVELS[upper] - FIT_LEVELS[lower])
    return lambda name: (f"{1 - weight:.6f} * {name}[{5 + lower}] + {weight:.6f} * {name}[{5 + upper}]")


def run_block(index, level):
    return measured_run() + f"""let shiftleft[{index}] = meanleft - $startleft
let shiftright[{index}] = meanright - $startright
let shifttune[{index}] = meantune - $starttune
let gateoffset = 1000 * max(abs(meanleft - $vvar), abs(meanright - $vvar))
let tuneoffset = 1000 * (meantune - {level})
let miss = max(gateoffset / {GATE_RETRY_MV}, abs(tuneoffset) / {TUNE_RETRY_MV})
let meanvctrl = meantune
let tries[{index}] = tries[{index}] + 1
echo "run {index} $startleft $startright $starttune $&meanleft $&meanright $&meantune $&first $&last"
"""


def point_block(index):
    band, level = POINTS[index]
    guess = prediction(index)
    lines = [f"* point {index}: band {band} at {level} V",
             f"alterparam band = {band}",
             f"alterparam tune = {level}"]
    for name in ("shiftleft", "shiftright", "shifttune"):
        lines.append(f"let guess{name[5:]} = {guess(name)}")
    lines += ["let startleft = $vvar - guessleft",
              "let startright = $vvar - guessright",
              f"let starttune = {level} - guesstune",
              "set startleft = $&startleft",
              "set startright = $&startright",
              "set starttune = $&starttune",
              run_block(index, level)]

    # reruns where the prediction missed
    lines += reruns(index, run_block(index, level))

    lines += [f"let frequency = {CYCLES} / (last - first)",
              "meas tran high max tank from=$first to=$last",
              "meas tran low min tank from=$first to=$last",
              "let amplitude = (high - low) / 2",
              "let tailbranch = l.xvco.xdut.xcoil.ls2#branch",
              "meas tran tail avg tailbranch from=$first to=$last",
              "meas tran tapmean avg v(xvco.xdut.tap) from=$first to=$last",
              "let tail = abs(tail)",
              f"let runs = tries[{index}]",
              f'echo "point {index} {band} {level} $&meanvctrl $&frequency $&amplitude '
              '$&gateoffset $&tuneoffset $&tail $&tapmean $&runs"',
              "destroy all", ""]
    return "\n".join(lines)


def push_block(label, current):
    return f"alterparam tapdc = {current:g}\n" + measured_run() + f"""let frequency = {CYCLES} / (last - first)
let meangate = (meanleft + meanright) / 2
echo "push {label} {current:g} $&frequency $&meantune $&meangate"
destroy all
"""


def deck():
    header = environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")
    points = "\n".join(point_block(index) for index in range(len(POINTS)))
    count = len(POINTS)
    return f"""NatTankVCO model bench: fit, held-out and start-up runs
.include {header}
.include {cells}
.include {ROOT / 'circuits/nattankvco.spice'}
.include {ROOT / 'benches/harness.spice'}

.param band=4 tune=0.9 pdhigh=0 kick=0 noiserms=0 tapdc=0 channel_fit=0
.param gateleft=0.2 gateright=0.2 tunestart=0.9
vsupply supply 0 {{vdd}}
vpd     pdsource 0 pwl(0 {{pdhigh}} {(ENABLE - 50e-12) * 1e9:g}n {{pdhigh}} {(ENABLE + 50e-12) * 1e9:g}n 0)
xvco    supply pdsource harness
{NOISE_SOURCES}
* differential kick of the fit and held-out points
{KICK_SOURCE}

* seeded tank noise of the start-up run, sized from .noise as in the osc bench
inoise  xvco.xdut.tankp xvco.xdut.tankn dc 0 trrandom(2 5p 0 {{noiserms}})

{STARTS}

.control
set num_threads=1
set width=100000
listing e
echo "listing_end"
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Noise densities, coil and bias at band 4 and 0.9 V
* ------------------------------------------------------------------------------

noise v(xvco.xdut.tankp, xvco.xdut.tankn) itank lin 2 {OFFSET:g} {CARRIER:g} 1
setplot noise1
wrdata noise_tank.dat all
let density = inoise_spectrum[1]
let rms = density / sqrt(2 * 5e-12)
set rms = $&rms
destroy all
noise v(xvco.xdut.xcore.gatep) itank lin 2 {OFFSET:g} {CARRIER:g} 1
setplot noise1
wrdata noise_gate.dat all
destroy all
noise v(xvco.xdut.tap) itap lin 2 {OFFSET:g} {CARRIER:g} 1
setplot noise1
wrdata noise_tap.dat all
destroy all

ac lin 1 {CARRIER:g} {CARRIER:g}
let admittance = 1 / (v(coilp) - v(coiln))
let conductance = real(admittance)
let susceptance = imag(admittance)
echo "coil_conductance_s = $&conductance"
echo "coil_susceptance_s = $&susceptance"
destroy all

op
let vvar = v(xvco.xdut.vvar)
let volts = v(supply)
set vvar = $&vvar
set volts = $&volts
echo "vvar_v = $vvar"
destroy all

* the varactor channels' transient fit from here on
alterparam channel_fit = 1

* ------------------------------------------------------------------------------
* Fit, held-out and settled points
* ------------------------------------------------------------------------------

setplot const
let shiftleft = vector({count}) * 0
let shiftright = vector({count}) * 0
let shifttune = vector({count}) * 0
let tries = vector({count}) * 0
save v(xvco.xdut.tankp) v(xvco.xdut.tankn) v(xvco.vctrl) v(xvco.xdut.tap)
+    v(xvco.xdut.xcore.gatep) v(xvco.xdut.xcore.gaten) l.xvco.xdut.xcoil.ls2#branch
alterparam kick = {KICK:g}

{points}
* ------------------------------------------------------------------------------
* Frequency pushing at the settled point
* ------------------------------------------------------------------------------

* Both runs start from the settled point's last start values, with and
* without a DC step into the tap.
{push_block("base", 0.0)}
{push_block("pushed", PUSH)}
alterparam tapdc = 0

* ------------------------------------------------------------------------------
* Start-up from enable
* ------------------------------------------------------------------------------

* gates at their power-down level, as in the osc bench
alterparam kick = 0
alterparam band = {SETTLED[0]}
alterparam tune = {SETTLED[1]}
alterparam tunestart = {SETTLED[1]}
alterparam pdhigh = $volts
reset
op
let downleft = v(xvco.xdut.xcore.gatep)
let downright = v(xvco.xdut.xcore.gaten)
set downleft = $&downleft
set downright = $&downright
destroy all
alterparam gateleft = $downleft
alterparam gateright = $downright
alterparam noiserms = $rms
reset
save v(xvco.xdut.tankp) v(xvco.xdut.tankn) v(xvco.xdut.wake) v(supply)
tran 2p {STARTUP_STOP * 1e9:g}n
let startup = v(xvco.xdut.tankp) - v(xvco.xdut.tankn)
let wake = v(xvco.xdut.wake)
let supply = v(supply)
wrdata startup.dat startup wake supply
echo "startup_done"
.endc
.end
"""


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def icarus(folder, package):
    binary = folder / "agreement.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(package),
                          str(ROOT / "model/nattankvco.sv"), str(ROOT / "model/agreement_tb.sv")],
                         capture_output=True, text=True)
    (folder / "iverilog.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not binary.is_file():
        raise SystemExit(f"model: iverilog failed: {run.stderr.strip()[:300]}")

    def simulate(band, level):
        run = subprocess.run(["vvp", "-n", str(binary), f"+band={band}", f"+vctrl={level}"],
                             cwd=folder, capture_output=True, text=True)
        with open(folder / "vvp.log", "a") as log:
            log.write(run.stdout + run.stderr)
        if run.returncode != 0:
            raise SystemExit(f"model: vvp failed at band {band} and {level} V")
        try:
            result = modelfit.read_agreement(run.stdout)
        except ModelFitError as error:
            raise SystemExit(f"model: band {band} at {level} V: {error}") from None
        if result[0] != band or abs(result[1] - level) > 1e-6:
            raise SystemExit(f"model: testbench ran band {result[0]} at {result[1]} V, "
                             f"asked band {band} at {level} V")
        return result

    return simulate


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    celsius = float(environment("SIGNOFF_TEMP"))
    supply = float(environment("SIGNOFF_VDD"))
    (folder / "vvp.log").unlink(missing_ok=True)

    # transistor runs
    output = ngspice(folder, "model", deck())
    if "startup_done" not in output or "listing_end" not in output:
        raise SystemExit("model: the ngspice run stopped early")
    listing = output.split("listing_end", 1)[0]

    try:
        points = modelfit.read_points(output, dict(enumerate(POINTS)))
        conductance = modelfit.read_figure(output, "coil_conductance_s")
        susceptance = modelfit.read_figure(output, "coil_susceptance_s")
        inductance, rp = modelfit.coil_parallel(conductance, susceptance, CARRIER)
        tank = modelfit.fit_tank([(points[i].band, points[i].mean_vctrl, points[i].frequency)
                                  for i in FIT], inductance)
    except ModelFitError as error:
        raise SystemExit(f"model: {error}") from None
    settled = points[SETTLED_INDEX]
    retried = sum(point.tries > 1 for point in points.values())

    # start-up
    try:
        time, startup, wake = read_columns(folder / "startup.dat", ["time", "startup", "wake"])
    except WaveformError as error:
        raise SystemExit(f"model: {error}") from None
    try:
        wake_pulse = modelfit.wake_end(time, wake, supply, ENABLE)
        growth = modelfit.fit_startup(time, startup, ENABLE, wake_pulse, settled.amplitude,
                                      START_AMPLITUDE)
    except ModelFitError as error:
        raise SystemExit(f"model: start-up: {error}") from None

    # reduced phase-noise estimate
    try:
        devices = netlist.read_listing(listing)
        membership, core = pnoise_bench.groups_of(devices)
        gate_net = netlist.gate_beside(core, pnoise_bench.PORTS, pnoise_bench.PORTS.tankp)
        gate_ends = netlist.resistor_ends(core)
    except netlist.NetlistError as error:
        raise SystemExit(f"model: {error}") from None
    if gate_net != "xvco.xdut.xcore.gatep":
        raise SystemExit(f"model: the gate beside tankp is {gate_net}, the noise run took "
                         f"xvco.xdut.xcore.gatep")
    kvco = tank.kvco(settled.band, settled.mean_vctrl)
    try:
        groups = pnoise_bench.densities(
            pnoise_bench.group_spectra(folder / "noise_tank.dat", membership),
            pnoise_bench.TANK_GROUPS)
        tap_groups = pnoise_bench.densities(
            pnoise_bench.group_spectra(folder / "noise_tap.dat", membership),
            pnoise_bench.TAP_GROUPS)
        gate_fm = pnoise_bench.bias_resistor_fm(
            pnoise_bench.bias_resistor_spectrum(folder / "noise_gate.dat", membership, gate_ends,
                                                gate_net), kvco)
    except noise.NoiseError as error:
        raise SystemExit(f"model: {error}") from None
    sources = [pnoise_bench.pnoise.Source(name, "tank", *groups[name])
               for name in pnoise_bench.TANK_GROUPS]
    sources += [pnoise_bench.pnoise.Source(name, "tap", *tap_groups[name])
                for name in pnoise_bench.TAP_GROUPS]
    coil = noise.thermal_current(rp, celsius)
    sources.append(pnoise_bench.pnoise.Source("coil", "tank", coil, coil))
    try:
        pushing = modelfit.read_pushing(output)
        tap = modelfit.tap_isf(pushing["base"], pushing["pushed"], kvco)
        estimate = modelfit.reduced_estimate(
            sources, modelfit.ideal_tank_isf(tank.capacitance(settled.band, settled.mean_vctrl),
                                             settled.amplitude),
            OFFSET, {"varactor_bias_fm": gate_fm}, tap=tap)
        jitter = modelfit.jitter_coefficient(estimate.total, OFFSET, settled.frequency)
    except ModelFitError as error:
        raise SystemExit(f"model: phase noise: {error}") from None

    # package
    values = {
        "INDUCTANCE_H":            tank.inductance,
        "FIXED_CAPACITANCE_F":     tank.fixed,
        "BANK_STEP_F":             tank.step,
        "VARACTOR_MID_F":          tank.mid,
        "VARACTOR_SWING_F":        tank.swing,
        "VARACTOR_CENTRE_V":       tank.centre,
        "VARACTOR_WIDTH_V":        tank.width,
        "TAIL_CURRENT_A":          settled.tail_current,
        "PARALLEL_RESISTANCE_OHM": rp,
        "HEADROOM_V":              2 * settled.tap,
        "WAKE_PULSE_S":            growth.wake_pulse,
        "TAIL_SETTLING_S":         growth.settling,
        "GROWTH_TIME_S":           growth.growth,
        "START_AMPLITUDE_V":       growth.start_amplitude,
        "CLOCK_AMPLITUDE_V":       CLOCK_AMPLITUDE,
        "JITTER_COEFFICIENT_S":    jitter,
    }
    banner = [f"nattankvco_{corner}.sv   model corner {corner}",
              f"Generated by benches/model.py at corner {corner}; do not edit."]
    package = folder / "nattankvco_corner.sv"
    try:
        package.write_text(modelfit.package_text(corner, values, banner))
    except ModelFitError as error:
        raise SystemExit(f"model: package: {error}") from None

    # model against transistors
    simulate = icarus(folder, package)
    held, fitted = {}, {}
    for index, point in points.items():
        _, _, frequency, amplitude, t90 = simulate(point.band, round(point.mean_vctrl, 6))
        error = modelfit.error_pct(frequency, point.frequency)
        if index in HELD:
            held[f"freq_error_band{point.band}_pct"] = error
        elif index in FIT:
            fitted[index] = error
        else:
            amplitude_error = modelfit.error_pct(amplitude, point.amplitude)
            startup_error = (t90 - growth.t90) * 1e9
    _, worst = modelfit.largest_error(held)
    _, worst_fit = modelfit.largest_error({str(key): value for key, value in fitted.items()})

    print("note: figures of the real-number model against the extracted core's transistor runs "
          "at this corner")
    print(f"freq_error_pct = {abs(worst):.4f}")
    for name, value in held.items():
        print(f"{name} = {value:.4f}")
    print(f"fit_error_pct = {abs(worst_fit):.4f}")
    print(f"amplitude_error_pct = {amplitude_error:.2f}")
    print(f"startup_error_ns = {startup_error:.2f}")
    print("note: pn_1mhz_dbc is a reduced estimate, .noise at 1 MHz and the carrier with the "
          "coil's 4kT/Rp under the ISF of an ideal LC tank, the tail chain at the tap under "
          "its DC ISF from frequency pushing (its white term left out) and the bias "
          "resistors' FM through the fitted Kvco")
    print(f"pn_1mhz_dbc = {estimate.total_dbc:.2f}")
    for name in estimate.shares:
        print(f"pn_1mhz_{name}_pct = {estimate.share_pct(name):.1f}")
    print(f"isf_tap_dc = {tap.dc:.4e}")
    print(f"jitter_coefficient_s = {jitter:.4e}")
    for index, point in points.items():
        print(f"transistor point {index}: band {point.band} at {point.vctrl} V, "
              f"{point.frequency / 1e6:.3f} MHz, {point.amplitude:.3f} V, "
              f"gates {point.gate_offset_mv:.1f} mV, vctrl {point.mean_vctrl:.4f} V, "
              f"{point.tries} runs")
    print(f"points rerun = {retried}")
    print(f"transistor_t90_ns = {growth.t90 * 1e9:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    for name, value in values.items():
        print(f"fit {name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
