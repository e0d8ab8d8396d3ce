# ------------------------------------------------------------------------------
# pnoise.py   phase-noise estimate at band 4 and vctrl 0.9 V
# ------------------------------------------------------------------------------
"""Command bench: .noise at the bias point, a coil AC run, a reference
transient and one with 32 charge injections, then the estimate of measure.pnoise.

Run from the project root under signoff, which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import isf, netlist, noise, oscillation, pnoise
from measure.waveform import read_wrdata
from spice import runner

# At the tap, 18 fC left the ISF's mean in the numerical noise: at tt it read
# -8.6e9 rad/C with a 1 ps step and +0.2e9 with 2 ps. With 90 fC it read
# -3.5e9 and -1.6e9, and the tail chain's share moved by 0.8 dB between them.
OFFSET  = 1e6       # Hz
WHITE   = 2.44e9    # Hz, where the white floor is read
CHARGE  = 18e-15    # C, about 1 % of the tank's peak charge
TAP_CHARGE = 90e-15 # C, five times, since the tap's ISF is ten times smaller
START   = 60e-9     # s, first pulse after the run has settled
STOP    = 400e-9    # s
STEP    = 2e-12     # s, largest time step of the transients

KVCO_STEP = 0.05    # V, second vctrl point for the loop-filter figure
CURVE_OFFSETS = [10 ** (5 + step / 10) for step in range(21)]   # Hz, 100 kHz to 10 MHz
LOOP_FILTER = 10e3  # Ohm

# Nets of the core's ports as the harness names them
PORTS = netlist.CorePorts(
    tankp="xvco.xdut.tankp", tankn="xvco.xdut.tankn", tap="xvco.xdut.tap",
    vctrl="xvco.vctrl", vvar="xvco.xdut.vvar", bits=("xvco.b0", "xvco.b1", "xvco.b2"))

# Core devices are grouped by model and nets, because the extracted core
# numbers each finger as a device of its own. The buffer, the bias block, the
# coil and the harness stay schematics, so their devices are grouped by the
# instance that holds them. The coil's loss enters once, as 4kT/Rp from the
# AC run, and the harness's resistors are the bench's, not the IP's.
TANK_GROUPS = ("pair", "varactor", "varactor_bias", "bank", "buffer")
TAP_GROUPS = ("tail_chain",)
LEFT_OUT = ("dummy", "coil", "harness")
BLOCKS = (
    (".xvco.xdut.xcore.", None),
    (".xvco.xdut.xbuffer.", "buffer"),
    (".xvco.xload", "buffer"),
    (".xvco.xdut.xbias.", "tail_chain"),
    (".xvco.xdut.xcoil.", "coil"),
    (".xcoilalone.", "coil"),
    (".xvco.", "harness"),
)

ROOT = Path.cwd()

environment, ngspice = runner("pnoise")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def preamble(title, tune=0.9, band=4, fit=0):
    """Deck head; fit chooses the varactor channels' fit, 0 small-signal for
    the noise and AC runs, 1 transient."""
    return "\n".join([
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'circuits/nattankvco.spice'}",
        f".include {ROOT / 'benches/harness.spice'}",
        f".param band={band} tune={tune} channel_fit={fit}",
        "vsupply supply 0 {vdd}",
        "vpd     pdlow  0 0",
        "xvco    supply pdlow harness",
        "",
    ])


# Noise inputs and the coil alone, for its parallel loss. The listing run
# holds them too, so that both runs list the same devices.
NOISE_SOURCES = """
itank xvco.xdut.tankp xvco.xdut.tankn dc 0 ac 1
itap  0 xvco.xdut.tap dc 0 ac 1
xcoilalone coilp coiln coiltap 0 coil
icoil coiln coilp dc 0 ac 1
"""


def listing_deck():
    return preamble("pnoise bench: flattened listing") + NOISE_SOURCES + """
.control
set width=100000
listing e
quit
.endc
.end
"""


def noise_deck(gate):
    return preamble("pnoise bench: noise densities and coil loss") + NOISE_SOURCES + """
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
noise v(""" + gate + """) itank dec 10 1e5 1e10 1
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
    return preamble(f"pnoise bench: {name} transient", tune, fit=1) + f"""
* same start kick in every run, so the runs differ only by the injections
ikick xvco.xdut.tankn xvco.xdut.tankp pwl(0 0 0.5n 0 0.6n 100u 0.8n 100u 0.9n 0)
{injection}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xvco.xdut.tankp) v(xvco.xdut.tankn)
tran {STEP * 1e12:.0f}p {stop * 1e9:.0f}n 0 {STEP * 1e12:.0f}p
let tank = v(xvco.xdut.tankp) - v(xvco.xdut.tankn)
wrdata {name}.dat tank
.endc
.end
"""


def figure(text, name):
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1])
    raise SystemExit(f"pnoise: no {name} in the run's output")


def groups_of(devices):
    """Source group of every noisy device, and every device of the core."""
    core = []
    membership = {}
    for device in devices:
        name = "." + device.name.split(".", 1)[-1]
        for prefix, group_name in BLOCKS:
            if name.startswith(prefix):
                break
        else:
            raise SystemExit(f"pnoise: device {device.name} lies in no block")
        if group_name is None:
            core.append(device)
        elif device.kind != "capacitor":
            membership[device.name] = group_name
    if not core:
        raise SystemExit("pnoise: no core device in the listing")
    roles = netlist.core_roles(core, PORTS)
    membership.update({name: "tail_chain" if role == "tail" else role
                       for name, role in roles.items()})
    return membership, core


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def group_spectra(path, membership):
    """Frequencies and the summed density of each group in one noise run."""
    result = noise.read_noise(path)
    try:
        sums = noise.sum_members(result, membership)
    except noise.NoiseError as error:
        raise SystemExit(f"pnoise: {path.name}: {error}") from None
    return result.frequency, sums


def densities(spectra, names, offset=OFFSET):
    """White and offset densities of each named group, referred to the input."""
    frequency, sums = spectra
    return {name: (noise.density_at(frequency, sums[name], WHITE),
                   noise.density_at(frequency, sums[name], offset))
            for name in names}


def bias_resistor_spectrum(path, membership, gate_ends, gate_net):
    """Frequencies and the summed density of the bias resistors on gate_net."""
    gate = noise.read_noise(path)
    resistors = [density for name, density in gate.output.items()
                 if membership.get(name) == "varactor_bias"
                 and gate_net in gate_ends.get(name, ())]
    if not resistors:
        raise SystemExit(f"pnoise: no gate bias resistor on {gate_net} in the gate noise run")
    return gate.frequency, sum(resistors)


def bias_resistor_fm(spectrum, kvco, offset=OFFSET):
    """Linear L(offset) of the varactor bias resistors through kvco in Hz/V.

    The bias resistors move the varactor gates, which the linear .noise
    transfer to the tank misses. Each gate carries half the tuning slope,
    and the two gates are uncorrelated.
    """
    frequency, density = spectrum
    return 2 * pnoise.fm_noise(kvco / 2, noise.density_at(frequency, density, offset), offset)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    celsius = float(environment("SIGNOFF_TEMP"))

    # devices of the simulated netlist, by model and nets
    try:
        devices = netlist.read_listing(ngspice(folder, "listing", listing_deck()))
        membership, core = groups_of(devices)
        gate_net = netlist.gate_beside(core, PORTS, PORTS.tankp)
        gate_ends = netlist.resistor_ends(core)
    except netlist.NetlistError as error:
        raise SystemExit(f"pnoise: {error}") from None
    counts = {name: list(membership.values()).count(name)
              for name in TANK_GROUPS + TAP_GROUPS + LEFT_OUT}
    print("groups: " + ", ".join(f"{name} {count}" for name, count in counts.items()))

    # densities and coil loss
    output = ngspice(folder, "noise", noise_deck(gate_net))
    rp = figure(output, "coil_rp_ohm")
    if not rp > 0:
        raise SystemExit("pnoise: coil loss is not positive")

    spectra = {"tank": group_spectra(folder / "noise_tank.dat", membership),
               "tap": group_spectra(folder / "noise_tap.dat", membership)}
    coil = noise.thermal_current(rp, celsius)

    def sources_at(offset):
        """Every source, with its density at the offset."""
        tank_groups = densities(spectra["tank"], TANK_GROUPS, offset)
        tap_groups = densities(spectra["tap"], TAP_GROUPS, offset)
        return ([pnoise.Source(name, "tank", *tank_groups[name]) for name in TANK_GROUPS]
                + [pnoise.Source(name, "tap", *tap_groups[name]) for name in TAP_GROUPS]
                + [pnoise.Source("coil", "tank", coil, coil)])

    sources = sources_at(OFFSET)

    # reference run and injection plan
    ngspice(folder, "reference", transient_deck("reference"))
    reference = read_wrdata(folder / "reference.dat")
    time, voltage = reference["time"], reference["tank"]
    plan_tank = isf.plan(time, voltage, START)
    plan_tap = isf.plan(time, voltage, plan_tank.times[-1] + isf.SPACING)
    injection = (isf.pwl_source("itankinject", "xvco.xdut.tankp", plan_tank.times, CHARGE,
                                ground="xvco.xdut.tankn")
                 + isf.pwl_source("itapinject", "xvco.xdut.tap", plan_tap.times, TAP_CHARGE))
    ngspice(folder, "injected", transient_deck("injected", injection))
    injected = read_wrdata(folder / "injected.dat")
    isfs = {
        "tank": isf.measure(time, voltage, injected["time"], injected["tank"], plan_tank, CHARGE),
        "tap":  isf.measure(time, voltage, injected["time"], injected["tank"], plan_tap, TAP_CHARGE),
    }
    estimate = pnoise.estimate(sources, isfs, OFFSET)

    # loop-filter resistance through Kvco, printed beside the row
    ngspice(folder, "kvco", transient_deck("kvco", tune=0.9 + KVCO_STEP, stop=80e-9))
    stepped = read_wrdata(folder / "kvco.dat")
    low = oscillation.frequency(time, voltage, 40e-9, 80e-9)
    high = oscillation.frequency(stepped["time"], stepped["tank"], 40e-9, 80e-9)
    kvco = abs(high - low) / KVCO_STEP
    loop = pnoise.fm_noise(kvco, pnoise.resistor_voltage(LOOP_FILTER, celsius), OFFSET)

    bias_resistors = bias_resistor_spectrum(folder / "noise_gate.dat", membership, gate_ends,
                                            gate_net)
    gate_fm = bias_resistor_fm(bias_resistors, kvco)
    shares = dict(estimate.shares, varactor_bias_fm=gate_fm)
    estimate = pnoise.Estimate(OFFSET, estimate.total + gate_fm, shares)

    # the estimate over offset, for the datasheet's plot
    rows = []
    for offset in CURVE_OFFSETS:
        total = pnoise.estimate(sources_at(offset), isfs, offset).total
        total += bias_resistor_fm(bias_resistors, kvco, offset)
        loop_at = pnoise.fm_noise(kvco, pnoise.resistor_voltage(LOOP_FILTER, celsius), offset)
        rows.append(f"{offset:.4e},{10 * math.log10(total):.2f},"
                    f"{10 * math.log10(loop_at):.2f},{10 * math.log10(total + loop_at):.2f}")
    (folder / "pn_offsets.csv").write_text(
        "offset_hz,pn_dbc,loop_filter_dbc,with_loop_filter_dbc\n" + "\n".join(rows) + "\n")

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
