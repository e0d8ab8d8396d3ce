# ------------------------------------------------------------------------------
# pnoise.py   phase-noise estimate at band 4 and vctrl 0.9 V
# ------------------------------------------------------------------------------
"""Command bench: .noise at the bias point, a coil AC run, a reference
transient and one with 32 charge injections, then the estimate of measure.pnoise.

Run from the project root under signoff, which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP.
"""

import fnmatch
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import isf, noise, oscillation, pnoise
from measure.waveform import read_wrdata

OFFSET  = 1e6       # Hz
WHITE   = 2.44e9    # Hz, where the white floor is read
CHARGE  = 18e-15    # C, about 1 % of the tank's peak charge
START   = 60e-9     # s, first pulse after the run has settled
STOP    = 400e-9    # s
KVCO_STEP = 0.05    # V, second vctrl point for the loop-filter figure
LOOP_FILTER = 10e3  # Ohm

# Devices by source. The coil's resistors are left out of the .noise sums
# because its loss enters once, as 4kT/Rp from the AC run.
TANK_GROUPS = {
    "pair":          ["*xcore.xpair.*"],
    "varactor":      ["*xcore.xtank.xvar*"],
    "varactor_bias": ["*xcore.xtank.xbias*"],
    "bank":          ["*xcore.xtank.xsw*", "*xcore.xtank.xup*"],
    "buffer":        ["*xdut.xbuffer.*"],
}
GATE_RESISTOR = "*xcore.xtank.xbiasp*"
TAP_GROUPS = {
    "tail_chain":    ["*xcore.xtail.*", "*xdut.xbias.*"],
}

ROOT = Path.cwd()


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"pnoise: {name} is not set")
    return value


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def preamble(title, tune=0.9):
    return "\n".join([
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'circuits/core.spice'}",
        f".include {ROOT / 'circuits/nattankvco.spice'}",
        f".include {ROOT / 'benches/harness.spice'}",
        f".param band=4 tune={tune}",
        "vsupply supply 0 {vdd}",
        "vpd     pdlow  0 0",
        "xvco    supply pdlow harness",
        "",
    ])


def noise_deck():
    return preamble("pnoise bench: noise densities and coil loss") + """
itank xvco.xdut.tankp xvco.xdut.tankn dc 0 ac 1
itap  0 xvco.xdut.tap dc 0 ac 1

* coil alone, for its parallel loss
xcoilalone coilp coiln coiltap 0 coil
icoil coiln coilp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xvco.xdut.tankp, xvco.xdut.tankn) itank dec 10 1e5 1e10 1
setplot noise1
wrdata noise_tank.dat all
destroy all
noise v(xvco.xdut.tap) itap dec 10 1e5 1e10 1
setplot noise1
wrdata noise_tap.dat all
destroy all
noise v(xvco.xdut.xcore.xtank.gatep) itank dec 10 1e5 1e10 1
setplot noise1
wrdata noise_gate.dat all
destroy all
ac lin 1 2.44e9 2.44e9
let admittance = 1 / (v(coilp) - v(coiln))
let rp = 1 / real(admittance)
echo "coil_rp_ohm = $&rp"
.endc
.end
"""


def transient_deck(name, injection="", tune=0.9, stop=STOP):
    return preamble(f"pnoise bench: {name} transient", tune) + f"""
* same start kick in every run, so the runs differ only by the injections
ikick xvco.xdut.tankn xvco.xdut.tankp pwl(0 0 0.5n 0 0.6n 100u 0.8n 100u 0.9n 0)
{injection}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xvco.xdut.tankp) v(xvco.xdut.tankn)
tran 1p {stop * 1e9:.0f}n 0 1p
let tank = v(xvco.xdut.tankp) - v(xvco.xdut.tankn)
wrdata {name}.dat tank
.endc
.end
"""


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                         capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    failed = [line for line in (run.stdout + run.stderr).splitlines()
              if line.lower().startswith(("error", "doanalyses"))]
    if run.returncode != 0 or failed:
        raise SystemExit(f"pnoise: ngspice failed on {name}: {' | '.join(failed[:3])}")
    return run.stdout


def figure(text, name):
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1])
    raise SystemExit(f"pnoise: no {name} in the run's output")


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    celsius = float(environment("SIGNOFF_TEMP"))

    # densities and coil loss
    output = ngspice(folder, "noise", noise_deck())
    rp = figure(output, "coil_rp_ohm")
    if not rp > 0:
        raise SystemExit("pnoise: coil loss is not positive")
    tank = noise.read_noise(folder / "noise_tank.dat")
    tap = noise.read_noise(folder / "noise_tap.dat")
    tank_groups = {name: (noise.density_at(tank.frequency, values, WHITE),
                          noise.density_at(tank.frequency, values, OFFSET))
                   for name, values in noise.group(tank, TANK_GROUPS, rest="elsewhere")[0].items()}
    tap_groups = {name: (noise.density_at(tap.frequency, values, WHITE),
                         noise.density_at(tap.frequency, values, OFFSET))
                  for name, values in noise.group(tap, TAP_GROUPS, rest="elsewhere")[0].items()}

    sources = [pnoise.Source(name, "tank", *tank_groups[name]) for name in TANK_GROUPS]
    sources += [pnoise.Source(name, "tap", *tap_groups[name]) for name in TAP_GROUPS]
    coil = noise.thermal_current(rp, celsius)
    sources.append(pnoise.Source("coil", "tank", coil, coil))

    # reference run and injection plan
    ngspice(folder, "reference", transient_deck("reference"))
    reference = read_wrdata(folder / "reference.dat")
    time, voltage = reference["time"], reference["tank"]
    plan_tank = isf.plan(time, voltage, START)
    plan_tap = isf.plan(time, voltage, plan_tank.times[-1] + isf.SPACING)
    injection = (isf.pwl_source("itankinject", "xvco.xdut.tankp", plan_tank.times, CHARGE,
                                ground="xvco.xdut.tankn")
                 + isf.pwl_source("itapinject", "xvco.xdut.tap", plan_tap.times, CHARGE))
    ngspice(folder, "injected", transient_deck("injected", injection))
    injected = read_wrdata(folder / "injected.dat")
    isfs = {
        "tank": isf.measure(time, voltage, injected["time"], injected["tank"], plan_tank, CHARGE),
        "tap":  isf.measure(time, voltage, injected["time"], injected["tank"], plan_tap, CHARGE),
    }
    estimate = pnoise.estimate(sources, isfs, OFFSET)

    # loop-filter resistance through Kvco, printed beside the row
    ngspice(folder, "kvco", transient_deck("kvco", tune=0.9 + KVCO_STEP, stop=80e-9))
    stepped = read_wrdata(folder / "kvco.dat")
    low = oscillation.frequency(time, voltage, 40e-9, 80e-9)
    high = oscillation.frequency(stepped["time"], stepped["tank"], 40e-9, 80e-9)
    kvco = abs(high - low) / KVCO_STEP
    loop = pnoise.fm_noise(kvco, pnoise.resistor_voltage(LOOP_FILTER, celsius), OFFSET)

    # The bias resistors move the varactor gates, which the linear .noise
    # transfer to the tank misses. Each gate carries half the tuning slope,
    # and the two gates are uncorrelated.
    gate = noise.read_noise(folder / "noise_gate.dat")
    resistors = [density for name, density in gate.output.items()
                 if fnmatch.fnmatch(name.lower(), GATE_RESISTOR)]
    if not resistors:
        raise SystemExit("pnoise: no gate bias resistor in the gate noise run")
    gate_density = noise.density_at(gate.frequency, sum(resistors), OFFSET)
    gate_fm = 2 * pnoise.fm_noise(kvco / 2, gate_density, OFFSET)
    shares = dict(estimate.shares, varactor_bias_fm=gate_fm)
    estimate = pnoise.Estimate(OFFSET, estimate.total + gate_fm, shares)

    for line in pnoise.report(estimate):
        print(line)
    print(f"isf_tank_rms = {isfs['tank'].rms:.4e}")
    print(f"isf_tap_rms = {isfs['tap'].rms:.4e}")
    print(f"isf_tap_dc = {isfs['tap'].dc:.4e}")
    print(f"coil_rp_ohm = {rp:.1f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"pn_loop_filter_dbc = {10 * math.log10(loop):.2f}")
    print(f"pn_with_loop_filter_dbc = {10 * math.log10(estimate.total + loop):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
