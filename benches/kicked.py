# ------------------------------------------------------------------------------
# kicked.py   kicked transients started at their settled levels
# ------------------------------------------------------------------------------
"""Control-block pieces shared by the benches that read settled points.

A deck that uses them holds the kick source and the starts below, sets
$vvar, and keeps shiftleft, shiftright and shifttune in the constants plot.
"""

# The kick leaves the tank near its settled amplitude after a few cycles, so
# a point needs no growth from noise. Its crossings are counted from TD on.
KICK    = 10e-3      # A, for 0.15 ns
TD      = 5e-9       # s
CYCLES  = 30
STOP    = 20.5e-9    # s, 30 cycles from TD down to 1.95 GHz
RETRIES = 3
GATE_RETRY_MV = 6.0

# vctrl relaxes through the loop filter over about the whole window, so its
# mean moves by only 0.3 to 0.7 of a change in its start. A rerun divides its
# correction by that gain.
TUNE_GAIN = 0.5
GAIN_RANGE = (0.2, 1.2)

KICK_SOURCE = ("ikick   xvco.xdut.tankn xvco.xdut.tankp "
               "pwl(0 0 0.1n 0 0.15n {kick} 0.25n {kick} 0.3n 0)")

STARTS = """* The varactor gates sit behind megohms and vctrl behind the loop filter's
* 10 kOhm, and the oscillation shifts all three. Each starts where its cycle
* mean lands on its target, predicted from the points already run.
.ic v(xvco.xdut.xcore.gatep)={gateleft}
.ic v(xvco.xdut.xcore.gaten)={gateright}
.ic v(xvco.vctrl)={tunestart}"""


def measured_run(cycles=CYCLES, stop=STOP):
    """One kicked transient from the current start values, with the cycle
    window and the mean gates and vctrl over it."""
    return f"""alterparam gateleft = $startleft
alterparam gateright = $startright
alterparam tunestart = $starttune
reset
tran 2p {stop * 1e9:g}n
let tank = v(xvco.xdut.tankp) - v(xvco.xdut.tankn)
meas tran first when tank=0 rise=1 td={TD * 1e9:g}n
meas tran last when tank=0 rise={cycles + 1} td={TD * 1e9:g}n
set first = $&first
set last = $&last
meas tran meanleft avg v(xvco.xdut.xcore.gatep) from=$first to=$last
meas tran meanright avg v(xvco.xdut.xcore.gaten) from=$first to=$last
meas tran meantune avg v(xvco.vctrl) from=$first to=$last
"""


def reruns(index, block, retries=RETRIES, gain=f"{TUNE_GAIN:g}"):
    """Lines that rerun a point while its miss exceeds 1.

    The gates start from their measured shift, vctrl by a secant through the
    last two runs once there are two. block is the point's run, which sets
    miss, meantune, tuneoffset (mV) and shiftleft and shiftright at index.
    """
    lines = []
    for retry in range(retries):
        lines += ["if miss > 1", f"let gain = {gain}"]
        if retry > 0:
            lines += ["let delta = $starttune - $laststart",
                      "if abs(delta) > 1e-3",
                      "let gain = (meantune - $lastmean) / delta",
                      "end",
                      f"let gain = max(min(gain, {GAIN_RANGE[1]:g}), {GAIN_RANGE[0]:g})"]
        lines += ["set laststart = $starttune",
                  "let lastmean = meantune",
                  "set lastmean = $&lastmean",
                  f"let startleft = $vvar - shiftleft[{index}]",
                  f"let startright = $vvar - shiftright[{index}]",
                  "let starttune = $starttune - tuneoffset / 1000 / gain",
                  "set startleft = $&startleft",
                  "set startright = $&startright",
                  "set starttune = $&starttune",
                  "destroy all",
                  block,
                  "end"]
    return lines
