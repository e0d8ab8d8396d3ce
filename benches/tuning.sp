tuning bench: every band at vctrl 0.3 to 1.5 V
* ------------------------------------------------------------------------------
* tuning.sp   frequency, amplitude, swing and varactor stress over bands
* ------------------------------------------------------------------------------

.include circuits/core.spice
.include circuits/nattankvco.spice
.include benches/harness.spice

.param band=4 tune=0.9 noiserms=0 gateleft=0.2 gateright=0.2

vsupply supply 0 {vdd}
vpd     pdlow  0 0
xvco    supply pdlow harness

* seeded tank noise, sized from .noise as in the osc bench
inoise  xvco.xdut.tankp xvco.xdut.tankn dc 0 trrandom(2 5p 0 {noiserms})
iprobe  xvco.xdut.tankp xvco.xdut.tankn dc 0 ac 1

* Each point starts from its own operating point. The varactor gates sit
* behind megohms, so each gate is started below vvar by the shift that the
* oscillation will give it, predicted from the points already run, and its
* cycle mean then lands on vvar. A point whose gates still miss vvar by over
* 10 mV is reported and rejected by the summary.
.ic v(xvco.xdut.xcore.gatep)={gateleft}
.ic v(xvco.xdut.xcore.gaten)={gateright}

.control
set num_threads=1

* noise density at the tank
noise v(xvco.xdut.tankp, xvco.xdut.tankn) iprobe lin 1 2.44e9 2.44e9
setplot noise1
let density = inoise_spectrum
let rms = density / sqrt(2 * 5e-12)
alterparam noiserms = $&rms

* varactor gate bias
op
let vvar = v(xvco.xdut.vvar)
set vvar = $&vvar

* buffer operating point at band 4 and 0.9 V
let buffer_gate = v(xvco.xdut.xbuffer.gate_p)
let buffer_tail_vds = v(xvco.xdut.xbuffer.tail)
echo "buffer_gate_v = $&buffer_gate"
echo "buffer_tail_vds_v = $&buffer_tail_vds"
destroy all

* ------------------------------------------------------------------------------
* Gate shifts
* ------------------------------------------------------------------------------

* Shift of each gate's cycle mean from its start, by vctrl point, for the
* band before and the band in progress. They live in the constants plot so
* that they outlive each run's plot.
setplot const
let lastleft = vector(5) * 0
let lastright = vector(5) * 0
let thisleft = vector(5) * 0
let thisright = vector(5) * 0
set retried = ( )

save v(xvco.xdut.tankp) v(xvco.xdut.tankn) v(xvco.outp) v(xvco.outn)
+    v(xvco.xdut.xcore.gatep) v(xvco.xdut.xcore.gaten)

foreach band 0 1 2 3 4 5 6 7
  let index = 0
  foreach tune 0.3 0.6 0.9 1.2 1.5
    alterparam band = $band
    alterparam tune = $tune
    let previous = index - 1
    let before = index - 2
    set index = $&index
    set previous = $&previous
    set before = $&before

    * predicted shift
    * Band 0 extrapolates along vctrl. Later bands take the band above at
    * the same vctrl, corrected by how the two bands differed at the
    * previous vctrl, because a band changes the shift mostly through the
    * amplitude, which moves little between neighbouring vctrl points.
    if $band = 0
      let guessleft = 0
      let guessright = 0
      if index = 1
        let guessleft = thisleft[0]
        let guessright = thisright[0]
      end
      if index > 1
        let guessleft = 2 * thisleft[$previous] - thisleft[$before]
        let guessright = 2 * thisright[$previous] - thisright[$before]
      end
    else
      let guessleft = lastleft[$index]
      let guessright = lastright[$index]
      if index > 0
        let guessleft = guessleft + thisleft[$previous] - lastleft[$previous]
        let guessright = guessright + thisright[$previous] - lastright[$previous]
      end
    end
    let startleft = $vvar - guessleft
    let startright = $vvar - guessright
    set startleft = $&startleft
    set startright = $&startright

    * run from the predicted start
    alterparam gateleft = $startleft
    alterparam gateright = $startright
    reset
    tran 2p 40n
    let tank = v(xvco.xdut.tankp) - v(xvco.xdut.tankn)
    meas tran first when tank=0 rise=1 td=25n
    meas tran last when tank=0 rise=29 td=25n
    set first = $&first
    set last = $&last
    meas tran meanleft avg v(xvco.xdut.xcore.gatep) from=$first to=$last
    meas tran meanright avg v(xvco.xdut.xcore.gaten) from=$first to=$last
    let thisleft[$index] = meanleft - $startleft
    let thisright[$index] = meanright - $startright
    let offset = 1000 * max(abs(meanleft - $vvar), abs(meanright - $vvar))

    * once more from the measured shift where the prediction missed
    if offset > 6
      set retried = ( $retried $band/$tune )
      let startleft = $vvar - thisleft[$index]
      let startright = $vvar - thisright[$index]
      set startleft = $&startleft
      set startright = $&startright
      destroy all
      alterparam gateleft = $startleft
      alterparam gateright = $startright
      reset
      tran 2p 40n
      let tank = v(xvco.xdut.tankp) - v(xvco.xdut.tankn)
      meas tran first when tank=0 rise=1 td=25n
      meas tran last when tank=0 rise=29 td=25n
      set first = $&first
      set last = $&last
      meas tran meanleft avg v(xvco.xdut.xcore.gatep) from=$first to=$last
      meas tran meanright avg v(xvco.xdut.xcore.gaten) from=$first to=$last
      let thisleft[$index] = meanleft - $startleft
      let thisright[$index] = meanright - $startright
      let offset = 1000 * max(abs(meanleft - $vvar), abs(meanright - $vvar))
    end

    * frequency, amplitude and swing over the last 15 ns
    let out = v(xvco.outp) - v(xvco.outn)
    meas tran peak max tank from=25n to=40n
    meas tran outhigh max out from=25n to=40n
    meas tran outlow min out from=25n to=40n
    let frequency = 28 / (last - first) / 1e6
    let swing = 1000 * (outhigh - outlow)

    * varactor peak Vgs, from vctrl down to the lower gate's low
    meas tran lowleft min v(xvco.xdut.xcore.gatep) from=25n to=40n
    meas tran lowright min v(xvco.xdut.xcore.gaten) from=25n to=40n
    let gatelow = lowleft
    if lowright < lowleft
      let gatelow = lowright
    end
    let vgspeak = $tune - gatelow
    echo "point $band $tune $&frequency $&peak $&swing $&offset $&vgspeak"
    destroy all
    let index = index + 1
  end

  let lastleft = thisleft
  let lastright = thisright
end

echo "gate_retries = $#retried"
.endc
.end
