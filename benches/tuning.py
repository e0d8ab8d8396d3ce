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
                    reruns)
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

# The kick lands near the amplitude that the points before settled at, and a
# live tank kicked above its own amplitude falls only to it. A run whose
# amplitude falls by more than half over the window is therefore taken as a
# tank that dies out, since its kicked ringing can still cross zero to the end.
DEAD_DRIFT = -50.0                   # %
END_SPAN   = 1e-9                    # s, where a dead point's leftover is read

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
    what its kick gave against where it settled. A run whose tank stops
    crossing zero or dies out marks its point dead."""
    window = f"td={TD * 1e9:g}n"
    kick_window = f"from={KICK_END * 1e9:g}n to={(KICK_END + KICK_SPAN) * 1e9:g}n"
    end_window = f"from={(STOP - END_SPAN) * 1e9:g}n to={STOP * 1e9:g}n"
    if prediction(index) is None:
        carried = f"let settled[{index}] = kicked"
    else:
        carried = (f"let settled[{index}] = guesssettled\n"
                   f"let kickgain[{index}] = guesskickgain")
    return f"""alterparam kick = $kick
alterparam gateleft = $startleft
alterparam gateright = $startright
alterparam tunestart = $starttune
reset
tran 2p {STOP * 1e9:g}n
let tank = v(xvco.xdut.tankp) - v(xvco.xdut.tankn)
let tries[{index}] = tries[{index}] + 1
meas tran kickhigh max tank {kick_window}
meas tran kicklow min tank {kick_window}
let kicked = (kickhigh - kicklow) / 2
let kickgain[{index}] = kicked / $kick

* A failed meas leaves its vector as it was, so each crossing starts below
* zero and counts only if its measure overwrote it.
let first = -1
let early = -1
let late = -1
let last = -1
meas tran first when tank=0 rise=1 {window}
meas tran early when tank=0 rise={HEAD + 1} {window}
meas tran late when tank=0 rise={CYCLES + 1 - HEAD} {window}
meas tran last when tank=0 rise={CYCLES + 1} {window}
let crossings = (first gt 0) + (early gt 0) + (late gt 0) + (last gt 0)
let alive = 0

if crossings = 4
set first = $&first
set early = $&early
set late = $&late
set last = $&last
meas tran meanleft avg v(xvco.xdut.xcore.gatep) from=$first to=$last
meas tran meanright avg v(xvco.xdut.xcore.gaten) from=$first to=$last
meas tran meantune avg v(xvco.vctrl) from=$first to=$last
let shiftleft[{index}] = meanleft - $startleft
let shiftright[{index}] = meanright - $startright
let shifttune[{index}] = meantune - $starttune
let gateoffset = 1000 * max(abs(meanleft - $vvar), abs(meanright - $vvar))
let tuneoffset = 1000 * (meantune - {level})
let miss = max(gateoffset / {GATE_RETRY_MV}, abs(tuneoffset) / {TUNE_RETRY_MV})
meas tran headhigh max tank from=$first to=$early
meas tran headlow min tank from=$first to=$early
meas tran tailhigh max tank from=$late to=$last
meas tran taillow min tank from=$late to=$last
let drift = 100 * ((tailhigh - taillow) / (headhigh - headlow) - 1)
let settled[{index}] = (tailhigh - taillow) / 2
let alive = drift gt {DEAD_DRIFT:g}
echo "run {band} {level} $startleft $startright $starttune $&meanleft $&meanright $&meantune $kick"
else
echo "run {band} {level} $startleft $startright $starttune none none none $kick"
end

* A dead point takes its own prediction as its result, so that the points
* after it predict as if it had not been run, and has no reruns.
if alive = 0
let dead[{index}] = 1
let miss = 0
let shiftleft[{index}] = guessleft
let shiftright[{index}] = guessright
let shifttune[{index}] = guesstune
{carried}
meas tran endhigh max tank {end_window}
meas tran endlow min tank {end_window}
let remaining = (endhigh - endlow) / 2
end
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
        lines += [f"let guesssettled = {guess('settled')}",
                  f"let guesskickgain = {guess('kickgain')}",
                  f"let kick = {clamp_kick('guesssettled / guesskickgain')}",
                  "set kick = $&kick"]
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
    lines += [f"if dead[{index}] = 0",
              f"if tries[{index}] > 1",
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
              "else",
              "",
              "* no oscillation, with the amplitude after the kick and at the end",
              f"let runs = tries[{index}]",
              f'echo "point {band} {level} none $&kicked $&remaining $&runs"',
              "end",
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

.param band=4 tune=0.9 kick=0 channel_fit=1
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
let dead = vector({count}) * 0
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
    """Runs the deck, and stops it at the first ngspice error, after
    printing the points run before it."""
    # run.log, the name that a deck bench's log had, for the datasheet plots
    log = folder / "run.log"
    watch = tuning.Watch()

    # One line-buffered stream, so that each error follows its own point.
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck_path.name], cwd=folder,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    points = []
    with open(log, "w") as handle:
        for line in process.stdout:
            handle.write(line)
            lines.append(line)
            try:
                point = watch.line(line)
            except tuning.TuningError as error:
                process.kill()
                process.wait()
                if points:
                    print("\n".join(tuning.point_lines(points)), flush=True)
                raise SystemExit(f"tuning: {error}") from None
            if point is not None:
                points.append(point)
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
