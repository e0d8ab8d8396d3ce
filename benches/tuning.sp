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
* behind 2 MOhm, so they are started where their cycle mean equals vvar,
* found by a trial run and a secant step, and a point whose gates still
* miss vvar by over 10 mV is reported and rejected by the summary.
.ic v(xvco.xdut.xcore.xtank.gatep)={gateleft}
.ic v(xvco.xdut.xcore.xtank.gaten)={gateright}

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

save v(xvco.xdut.tankp) v(xvco.xdut.tankn) v(xvco.outp) v(xvco.outn)
+    v(xvco.xdut.xcore.xtank.gatep) v(xvco.xdut.xcore.xtank.gaten)

foreach band 0 1 2 3 4 5 6 7
  foreach tune 0.3 0.6 0.9 1.2 1.5
    alterparam band = $band
    alterparam tune = $tune

    * trial with the gates at vvar
    alterparam gateleft = $vvar
    alterparam gateright = $vvar
    reset
    tran 2p 50n
    meas tran meanleft avg v(xvco.xdut.xcore.xtank.gatep) from=30n to=50n
    meas tran meanright avg v(xvco.xdut.xcore.xtank.gaten) from=30n to=50n
    let startleft = 2 * $vvar - meanleft
    let startright = 2 * $vvar - meanright
    set firstleft = $&meanleft
    set firstright = $&meanright
    set startleft = $&startleft
    set startright = $&startright
    destroy all

    * run with the shifted start
    alterparam gateleft = $startleft
    alterparam gateright = $startright
    reset
    tran 2p 50n
    meas tran meanleft avg v(xvco.xdut.xcore.xtank.gatep) from=30n to=50n
    meas tran meanright avg v(xvco.xdut.xcore.xtank.gaten) from=30n to=50n
    let offset = 1000 * max(abs(meanleft - $vvar), abs(meanright - $vvar))

    * secant step where the first shift was not enough
    if offset > 3
      let slopeleft = (meanleft - $firstleft) / ($startleft - $vvar)
      let sloperight = (meanright - $firstright) / ($startright - $vvar)
      let nextleft = $startleft - (meanleft - $vvar) / slopeleft
      let nextright = $startright - (meanright - $vvar) / sloperight
      set nextleft = $&nextleft
      set nextright = $&nextright
      destroy all
      alterparam gateleft = $nextleft
      alterparam gateright = $nextright
      reset
      tran 2p 50n
      meas tran meanleft avg v(xvco.xdut.xcore.xtank.gatep) from=30n to=50n
      meas tran meanright avg v(xvco.xdut.xcore.xtank.gaten) from=30n to=50n
      let offset = 1000 * max(abs(meanleft - $vvar), abs(meanright - $vvar))
    end

    * frequency, amplitude and swing over the last 20 ns
    let tank = v(xvco.xdut.tankp) - v(xvco.xdut.tankn)
    let out = v(xvco.outp) - v(xvco.outn)
    meas tran first when tank=0 rise=1 td=30n
    meas tran last when tank=0 rise=41 td=30n
    meas tran peak max tank from=30n to=50n
    meas tran outhigh max out from=30n to=50n
    meas tran outlow min out from=30n to=50n
    let frequency = 40 / (last - first) / 1e6
    let swing = 1000 * (outhigh - outlow)

    * varactor peak Vgs, from vctrl down to the lower gate's low
    meas tran lowleft min v(xvco.xdut.xcore.xtank.gatep) from=30n to=50n
    meas tran lowright min v(xvco.xdut.xcore.xtank.gaten) from=30n to=50n
    let gatelow = lowleft
    if lowright < lowleft
      let gatelow = lowright
    end
    let vgspeak = $tune - gatelow
    echo "point $band $tune $&frequency $&peak $&swing $&offset $&vgspeak"
    destroy all
  end
end
.endc
.end
