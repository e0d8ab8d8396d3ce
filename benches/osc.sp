osc bench: start-up and steady oscillation at band 4 and vctrl 0.9 V
* ------------------------------------------------------------------------------
* osc.sp   start-up, frequency, amplitude, symmetry and power
* ------------------------------------------------------------------------------

.include circuits/core.spice
.include circuits/nattankvco.spice
.include benches/harness.spice

.param band=4 tune=0.9

* The extraction's varactor channels follow tune and this choice of their
* fit: 0 small-signal for the noise run, 1 transient for the transients.
.param channel_fit=0

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

* One copy runs both transients, so a mismatch sample is compared with
* itself. With pdhigh at 0 the copy runs from its own operating point (the
* settled run); with pdhigh at vdd it leaves power-down at 20 ns (the start-up
* run).
.param pdhigh=0
vsupply supply 0 {vdd}
vpd     pdsource 0 pwl(0 {pdhigh} 19.95n {pdhigh} 20.05n 0)
xvco    supply pdsource harness

* ------------------------------------------------------------------------------
* Seeded tank noise
* ------------------------------------------------------------------------------

* A differential Gaussian current, 5 ps steps, whose rms is set from the
* running operating point's .noise density at 2.44 GHz.
.param noiserms=0 gateleft=0.2 gateright=0.2
inoise xvco.xdut.tankp xvco.xdut.tankn dc 0 trrandom(2 5p 0 {noiserms})
iprobe xvco.xdut.tankp xvco.xdut.tankn dc 0 ac 1

* ------------------------------------------------------------------------------
* Coil alone
* ------------------------------------------------------------------------------

* A copy of the coil with its tap on ground gives its own differential loss,
* which its tap leaves as it is by symmetry.
xcoilalone coilp coiln 0 0 coil
icoil coiln coilp dc 0 ac 1

* The varactor gates sit behind 2 MOhm. The settled run starts them where
* their cycle mean equals vvar, and the start-up run at their power-down level.
.ic v(xvco.xdut.xcore.gatep)={gateleft}
.ic v(xvco.xdut.xcore.gaten)={gateright}

.control
set num_threads=1

* noise density at the tank
noise v(xvco.xdut.tankp, xvco.xdut.tankn) iprobe lin 1 2.44e9 2.44e9
setplot noise1
let density = inoise_spectrum
let rms = density / sqrt(2 * 5e-12)
echo "tank_noise_a_rthz = $&density"
if density <= 0
  echo "osc: no noise density"
  quit 1
end
alterparam noiserms = $&rms
alterparam channel_fit = 1

* running bias
op
let vvar = v(xvco.xdut.vvar)
let volts = v(supply)
set vvar = $&vvar
set volts = $&volts
destroy all

* coil conductance over every band and corner, read at the settled frequency
ac lin 401 1.5e9 3.5e9
let coil_g = real(1 / (v(coilp) - v(coiln)))
set wr_singlescale
set wr_vecnames
wrdata coil.dat coil_g
destroy all

* Two trials, each mean taken over whole cycles after the growth: the first
* with the gates at vvar, the second shifted by the first's error. A secant
* through both then gives the settled run's start.
save v(xvco.xdut.tankp) v(xvco.xdut.tankn)
+    v(xvco.xdut.xcore.gatep) v(xvco.xdut.xcore.gaten)
set startleft = $vvar
set startright = $vvar
foreach trial 0 1
  alterparam gateleft = $startleft
  alterparam gateright = $startright
  reset
  tran 2p 40n
  let tank = v(xvco.xdut.tankp) - v(xvco.xdut.tankn)
  meas tran first when tank=0 rise=1 td=24n
  meas tran last when tank=0 rise=30 td=24n
  meas tran meanleft avg v(xvco.xdut.xcore.gatep) from=$&first to=$&last
  meas tran meanright avg v(xvco.xdut.xcore.gaten) from=$&first to=$&last
  if $trial = 0
    set firstleft = $&meanleft
    set firstright = $&meanright
    let nextleft = 2 * $vvar - meanleft
    let nextright = 2 * $vvar - meanright
  else
    let slopeleft = (meanleft - $firstleft) / ($startleft - $vvar)
    let sloperight = (meanright - $firstright) / ($startright - $vvar)
    let nextleft = $startleft - (meanleft - $vvar) / slopeleft
    let nextright = $startright - (meanright - $vvar) / sloperight
  end
  set startleft = $&nextleft
  set startright = $&nextright
  destroy all
end

* ------------------------------------------------------------------------------
* Settled run
* ------------------------------------------------------------------------------

alterparam gateleft = $startleft
alterparam gateright = $startright
reset
save v(xvco.xdut.tankp) v(xvco.xdut.tankn) v(xvco.outp) v(xvco.outn)
+    i(vsupply) v(xvco.xdut.xcore.gatep) v(xvco.xdut.xcore.gaten)
+    l.xvco.xdut.xcoil.ls2#branch
tran 2p 240n
let settled = v(xvco.xdut.tankp) - v(xvco.xdut.tankn)
let outp = v(xvco.outp)
let outn = v(xvco.outn)
let tail = l.xvco.xdut.xcoil.ls2#branch
wrdata settled.dat settled outp outn tail

* gate check and supply power over the last 100 ns, in whole cycles
meas tran first when settled=0 rise=1 td=140n
meas tran last when settled=0 rise=200 td=140n
meas tran gateleft avg v(xvco.xdut.xcore.gatep) from=$&first to=$&last
meas tran gateright avg v(xvco.xdut.xcore.gaten) from=$&first to=$&last
meas tran supply avg i(vsupply) from=$&first to=$&last
let offsetleft = 1000 * abs(gateleft - $vvar)
let offsetright = 1000 * abs(gateright - $vvar)
let gate_offset = offsetleft
if offsetright > offsetleft
  let gate_offset = offsetright
end
let power = -1000 * supply * $volts
echo "gate_offset_mv = $&gate_offset"
echo "power_mw = $&power"
destroy all

* ------------------------------------------------------------------------------
* Start-up run
* ------------------------------------------------------------------------------

* gates at their power-down level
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
reset

save v(xvco.xdut.tankp) v(xvco.xdut.tankn) v(xvco.xdut.wake) v(supply)
tran 2p 620n
let startup = v(xvco.xdut.tankp) - v(xvco.xdut.tankn)
let wake = v(xvco.xdut.wake)
let supply = v(supply)
wrdata startup.dat startup wake supply
.endc
.end
