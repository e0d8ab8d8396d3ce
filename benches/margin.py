# ------------------------------------------------------------------------------
# margin.py   small-signal start-up margin over the bands
# ------------------------------------------------------------------------------
"""Command bench, run from the project root under signoff, which sets
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import margin, netlist
import pnoise as pnoise_bench
from spice import runner

BANDS  = range(8)
# The window's middle is where the varactors lose most.
LEVELS = (0.3, 0.9, 1.2, 1.5)       # V, vctrl
SWEEP  = (401, 1.5e9, 3.5e9)        # points, Hz, Hz: 5 MHz steps over every band

PORTS = netlist.CorePorts(
    tankp="xvco.xdut.tankp", tankn="xvco.xdut.tankn", tap="xvco.xdut.tap",
    vctrl="xvco.vctrl", vvar="xvco.xdut.vvar", bits=("xvco.b0", "xvco.b1", "xvco.b2"))
CORE = ".xvco.xdut.xcore."

environment, ngspice = runner("margin")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# A unit current into tankp and out of tankn, so the tank's differential
# admittance is the inverse of v(tankp) - v(tankn). The coil alone has its tap
# on ground, which leaves its differential admittance as it is by symmetry.
SOURCES = """
itank xvco.xdut.tankn xvco.xdut.tankp dc 0 ac 1
xcoilalone coilp coiln 0 0 coil
icoil coiln coilp dc 0 ac 1
"""


def preamble(title):
    return pnoise_bench.preamble(title, tune=LEVELS[0], band=BANDS[0]) + SOURCES


def listing_deck():
    return preamble("Start-up margin bench: flattened listing") + """
.control
set width=100000
listing e
quit
.endc
.end
"""


def sweep_file(band, level):
    return f"ac_band{band}_{level * 1000:.0f}mv.dat"


def point_block(band, level, pair):
    lines = [f"* band {band} at {level} V",
             f"alterparam band = {band}",
             f"alterparam tune = {level}",
             "reset",
             "op"]
    for index, name in enumerate(pair):
        lines.append(f"let gm{index} = @{name}[gm]")
    values = " ".join(f"$&gm{index}" for index in range(len(pair)))
    lines += [f'echo "point {band} {level} {values}"',
              f"ac lin {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}",
              "let tank = 1 / (v(xvco.xdut.tankp) - v(xvco.xdut.tankn))",
              "let coil = 1 / (v(coilp) - v(coiln))",
              "let tank_g = real(tank)",
              "let tank_b = imag(tank)",
              "let coil_g = real(coil)",
              f"wrdata {sweep_file(band, level)} tank_g tank_b coil_g",
              "destroy all",
              ""]
    return "\n".join(lines)


def sweep_deck(pair):
    points = "\n".join(point_block(band, level, pair) for band in BANDS for level in LEVELS)
    return preamble("Start-up margin bench: operating points and tank admittance") + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

{points}
echo "sweeps_done"
.endc
.end
"""


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def pair_devices(listing):
    devices = netlist.read_listing(listing)
    core = [device for device in devices if CORE in device.name]
    roles = netlist.core_roles(core, PORTS)
    return sorted(device.name for device in core
                  if device.kind == "nfet" and roles.get(device.name) == "pair")


def operating_points(output, count):
    """gm of each pair device by (band, vctrl), from the point lines."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != 3 + count:
            raise SystemExit(f"margin: unparsed point line: {line.strip()}")
        try:
            key = (int(fields[1]), float(fields[2]))
            found[key] = [float(field) for field in fields[3:]]
        except ValueError:
            raise SystemExit(f"margin: unparsed point line: {line.strip()}") from None
    missing = [key for key in ((band, level) for band in BANDS for level in LEVELS)
               if key not in found]
    if missing:
        raise SystemExit(f"margin: no operating point for {missing}")
    return found


def main():
    folder = Path(environment("SIGNOFF_DIR"))

    try:
        pair = pair_devices(ngspice(folder, "listing", listing_deck()))
    except netlist.NetlistError as error:
        raise SystemExit(f"margin: {error}") from None
    print(f"pair devices: {' '.join(pair)}")

    output = ngspice(folder, "sweeps", sweep_deck(pair))
    if "sweeps_done" not in output:
        raise SystemExit("margin: the ngspice run stopped early")
    gm = operating_points(output, len(pair))

    points = []
    try:
        for band in BANDS:
            for level in LEVELS:
                sweep = margin.read_sweep(folder / sweep_file(band, level))
                points.append(margin.measure_point(band, level, sweep, gm[band, level]))
        lines = margin.report(points)
    except margin.MarginError as error:
        raise SystemExit(f"margin: {error}") from None
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
