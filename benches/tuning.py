# ------------------------------------------------------------------------------
# tuning.py   every band at vctrl 0.3 to 1.5 V, settled
# ------------------------------------------------------------------------------
"""Command bench, run from the project root under signoff, which sets
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
"""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from kicked import (GAIN_RANGE, GATE_RETRY_MV, KICK, KICK_SOURCE, STARTS, TD, TUNE_GAIN,
                    measured_run, reruns)
from measure import tuning
from spice import runner

ROOT = Path.cwd()

environment = runner("tuning")[0]

POINTS = [(band, level) for band in tuning.BANDS for level in tuning.VCTRL]
LEVELS = len(tuning.VCTRL)

# A point is rerun above 0.7 mV, so that it lands inside the summary's 1 mV.
TUNE_RETRY_MV = 0.7

# shifts of the first point, as seen at band 0 and 0.3 V at tt
FIRST_GUESS = {"shiftleft": "-0.079", "shiftright": "-0.079", "shifttune": "-0.034"}

# A shorter window than the model bench's, to keep within the CPU budget
CYCLES = 20
STOP   = 15.8e-9     # s, 20 cycles from TD down to 1.95 GHz

# cycles at each end of the window whose amplitudes are compared
HEAD = 5

# Each point's kick is scaled to land on the amplitude that it will settle
# at, predicted like the shifts, because a tank with little excess gain
# takes tens of ns to settle from the full kick. The amplitude that a kick
# gives is read over one period after it ends. The kick stays the same over
# a point's reruns, so that the secant sees the starts alone.
KICK_END   = 0.3e-9                  # s
KICK_SPAN  = 0.5e-9                  # s
KICK_RANGE = (0.25 * KICK, 2 * KICK)  # A

BUFFER_FIGURES = ("buffer_gate_v", "buffer_tail_vds_v")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def prediction(index):
    """Expression for a point's predicted shift from the points run before it.

    Band 0 holds the shift of the vctrl before. Band 1 takes band 0 at the
    same vctrl, corrected by how the two differed at the vctrl before. Later
    bands extend the two bands before in a straight line, because a band
    moves the shift mostly through the amplitude, which falls evenly with
    the bank.
    """
    band, step = divmod(index, LEVELS)
    if band == 0:
        if step == 0:
            return None
        return lambda name: f"{name}[{index - 1}]"
    if band == 1:
        if step == 0:
            return lambda name: f"{name}[{index - LEVELS}]"
        return lambda name: (f"{name}[{index - LEVELS}] + {name}[{index - 1}] "
                             f"- {name}[{index - LEVELS - 1}]")
    return lambda name: f"2 * {name}[{index - LEVELS}] - {name}[{index - 2 * LEVELS}]"


def run_block(index, band, level):
    """One run of a point, with its shifts, misses and amplitude drift, and
    what its kick gave against where it settled."""
    return "alterparam kick = $kick\n" + measured_run(CYCLES, STOP) + f"""let shiftleft[{index}] = meanleft - $startleft
let shiftright[{index}] = meanright - $startright
let shifttune[{index}] = meantune - $starttune
let gateoffset = 1000 * max(abs(meanleft - $vvar), abs(meanright - $vvar))
let tuneoffset = 1000 * (meantune - {level})
let miss = max(gateoffset / {GATE_RETRY_MV}, abs(tuneoffset) / {TUNE_RETRY_MV})
let tries[{index}] = tries[{index}] + 1
meas tran kickhigh max tank from={KICK_END * 1e9:g}n to={(KICK_END + KICK_SPAN) * 1e9:g}n
meas tran kicklow min tank from={KICK_END * 1e9:g}n to={(KICK_END + KICK_SPAN) * 1e9:g}n
meas tran early when tank=0 rise={HEAD + 1} td={TD * 1e9:g}n
meas tran late when tank=0 rise={CYCLES + 1 - HEAD} td={TD * 1e9:g}n
set early = $&early
set late = $&late
meas tran headhigh max tank from=$first to=$early
meas tran headlow min tank from=$first to=$early
meas tran tailhigh max tank from=$late to=$last
meas tran taillow min tank from=$late to=$last
let drift = 100 * ((tailhigh - taillow) / (headhigh - headlow) - 1)
let settled[{index}] = (tailhigh - taillow) / 2
let kickgain[{index}] = (kickhigh - kicklow) / 2 / $kick
echo "run {band} {level} $startleft $startright $starttune $&meanleft $&meanright $&meantune $kick"
"""


def clamp_kick(expression):
    return f"max(min({expression}, {KICK_RANGE[1]:g}), {KICK_RANGE[0]:g})"


def point_block(index):
    band, level = POINTS[index]
    step = index % LEVELS
    guess = prediction(index)
    lines = [f"* band {band} at {level} V",
             f'echo "begin {band} {level}"',
             f"alterparam band = {band}",
             f"alterparam tune = {level}"]
    if guess is None:
        for name in ("shiftleft", "shiftright", "shifttune"):
            lines.append(f"let guess{name[5:]} = {FIRST_GUESS[name]}")
        lines.append(f"set kick = {KICK:g}")
    else:
        for name in ("shiftleft", "shiftright", "shifttune"):
            lines.append(f"let guess{name[5:]} = {guess(name)}")
        kick = f"({guess('settled')}) / ({guess('kickgain')})"
        lines += [f"let kick = {clamp_kick(kick)}", "set kick = $&kick"]
    lines += ["let startleft = $vvar - guessleft",
              "let startright = $vvar - guessright",
              f"let starttune = {level} - guesstune",
              "set startleft = $&startleft",
              "set startright = $&startright",
              "set starttune = $&starttune",
              run_block(index, band, level)]

    # Reruns where the prediction missed. The first one takes the gain that
    # the last secant found at this vctrl, since the gain changes with vctrl
    # far more than with the band.
    lines += reruns(index, run_block(index, band, level), gain=f"tunegain[{step}]")
    lines += [f"if tries[{index}] > 1",
              "let delta = $starttune - $laststart",
              "if abs(delta) > 1e-3",
              f"let tunegain[{step}] = max(min((meantune - $lastmean) / delta, "
              f"{GAIN_RANGE[1]:g}), {GAIN_RANGE[0]:g})",
              "end",
              "end",
              ""]

    # frequency, amplitude and swing over the window
    lines += [f"let frequency = {CYCLES} / (last - first) / 1e6",
              "meas tran peak max tank from=$first to=$last",
              "let out = v(xvco.outp) - v(xvco.outn)",
              "meas tran outhigh max out from=$first to=$last",
              "meas tran outlow min out from=$first to=$last",
              "let swing = 1000 * (outhigh - outlow)",
              "",
              "* varactor peak Vgs, from vctrl down to the lower gate's low",
              "meas tran lowleft min v(xvco.xdut.xcore.gatep) from=$first to=$last",
              "meas tran lowright min v(xvco.xdut.xcore.gaten) from=$first to=$last",
              f"let vgspeak = {level} - min(lowleft, lowright)",
              f"let runs = tries[{index}]",
              f'echo "point {band} {level} $&frequency $&peak $&swing $&gateoffset '
              '$&tuneoffset $&vgspeak $&drift $&runs"',
              "destroy all", ""]
    return "\n".join(lines)


def deck():
    header = environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")
    points = "\n".join(point_block(index) for index in range(len(POINTS)))
    count = len(POINTS)
    return f"""NatTankVCO tuning bench: every band at vctrl 0.3 to 1.5 V
.include {header}
.include {cells}
.include {ROOT / 'circuits/nattankvco.spice'}
.include {ROOT / 'benches/harness.spice'}

.param band=4 tune=0.9 kick=0
.param gateleft=0.2 gateright=0.2 tunestart=0.9
vsupply supply 0 {{vdd}}
vpd     pdlow  0 0
xvco    supply pdlow harness
{KICK_SOURCE}

{STARTS}

.control
set num_threads=1

* varactor gate bias, and the buffer's operating point at band 4 and 0.9 V
op
let vvar = v(xvco.xdut.vvar)
set vvar = $&vvar
let buffer_gate = v(xvco.xdut.xbuffer.gate_p)
let buffer_tail_vds = v(xvco.xdut.xbuffer.tail)
echo "buffer_gate_v = $&buffer_gate"
echo "buffer_tail_vds_v = $&buffer_tail_vds"
destroy all

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------

setplot const
let shiftleft = vector({count}) * 0
let shiftright = vector({count}) * 0
let shifttune = vector({count}) * 0
let tries = vector({count}) * 0
let settled = vector({count}) * 0
let kickgain = vector({count}) * 0
let tunegain = vector({LEVELS}) * 0 + {TUNE_GAIN:g}
save v(xvco.xdut.tankp) v(xvco.xdut.tankn) v(xvco.outp) v(xvco.outn) v(xvco.vctrl)
+    v(xvco.xdut.xcore.gatep) v(xvco.xdut.xcore.gaten)
{points}
echo "tuning_done"
.endc
.end
"""


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def figure(output, name):
    for line in output.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1])
            except ValueError:
                break
    raise SystemExit(f"tuning: no {name} in the run's output")


def simulate(folder, deck_path):
    """Runs the deck, and stops it at the first error or unsettled point."""
    # run.log, the name that a deck bench's log had, for the datasheet plots
    log = folder / "run.log"
    watch = tuning.Watch()

    # One line-buffered stream, so that each error follows its own point.
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck_path.name], cwd=folder,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    with open(log, "w") as handle:
        for line in process.stdout:
            handle.write(line)
            lines.append(line)
            try:
                watch.line(line)
            except tuning.TuningError as error:
                process.kill()
                process.wait()
                raise SystemExit(f"tuning: {error}") from None
    status = process.wait()
    output = "".join(lines)
    if status != 0 or "tuning_done" not in output:
        raise SystemExit(f"tuning: the ngspice run stopped early (exit {status})")
    return log, output


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    deck_path = folder / "tuning.sp"
    deck_path.write_text(deck())
    log, output = simulate(folder, deck_path)
    buffer = {name: figure(output, name) for name in BUFFER_FIGURES}

    status = tuning.main([str(log)])
    if status:
        return status
    for name, value in buffer.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
