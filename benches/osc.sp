osc bench: start-up and steady oscillation at band 4 and vctrl 0.9 V
* ------------------------------------------------------------------------------
* osc.sp   start-up, frequency, amplitude, symmetry and power
* ------------------------------------------------------------------------------

.include circuits/core.spice
.include circuits/nattankvco.spice
.include benches/harness.spice

.param band=4 tune=0.9

* ------------------------------------------------------------------------------
* Two copies
* ------------------------------------------------------------------------------

* The start-up copy leaves power-down at 20 ns. The settled copy runs from its
* own operating point, so its tail gate is settled and its wake pulse is over,
* and it gives the final amplitude that the start-up is measured against.
vsupplystart   supplystart   0 {vdd}
vsupplysettled supplysettled 0 {vdd}
vpdstart   pdstart   0 pwl(0 {vdd} 19.95n {vdd} 20.05n 0)
vpdsettled pdsettled 0 0
xstart   supplystart   pdstart   harness
xsettled supplysettled pdsettled harness

* ------------------------------------------------------------------------------
* Seeded tank noise
* ------------------------------------------------------------------------------

* Each tank gets a differential Gaussian current, 5 ps steps, whose rms is set
* from the settled copy's .noise density at 2.44 GHz before the transient.
.param noiserms=0 gateleft=0.2 gateright=0.2
inoisestart   xstart.xdut.tankp   xstart.xdut.tankn   dc 0 trrandom(2 5p 0 {noiserms})
inoisesettled xsettled.xdut.tankp xsettled.xdut.tankn dc 0 trrandom(2 5p 0 {noiserms})
iprobe        xsettled.xdut.tankp xsettled.xdut.tankn dc 0 ac 1

* The varactor gates sit behind 2 MOhm, so the settled copy's gates start
* where their cycle mean equals vvar instead of waiting microseconds.
.ic v(xsettled.xdut.xcore.xtank.gatep)={gateleft}
.ic v(xsettled.xdut.xcore.xtank.gaten)={gateright}

.control
set num_threads=1

* noise density at the tank
noise v(xsettled.xdut.tankp, xsettled.xdut.tankn) iprobe lin 1 2.44e9 2.44e9
setplot noise1
let density = inoise_spectrum
let rms = density / sqrt(2 * 5e-12)
echo "tank_noise_a_rthz = $&density"
if density <= 0
  echo "osc: no noise density"
  quit 1
end
alterparam noiserms = $&rms

* gate start from vvar
op
let vvar = v(xsettled.xdut.vvar)
set vvar = $&vvar
alterparam gateleft = $vvar
alterparam gateright = $vvar
reset

* trial run for the gates' shift
save v(xsettled.xdut.xcore.xtank.gatep) v(xsettled.xdut.xcore.xtank.gaten)
tran 2p 100n
meas tran meanleft avg v(xsettled.xdut.xcore.xtank.gatep) from=60n to=100n
meas tran meanright avg v(xsettled.xdut.xcore.xtank.gaten) from=60n to=100n
let startleft = 2 * $vvar - meanleft
let startright = 2 * $vvar - meanright
alterparam gateleft = $&startleft
alterparam gateright = $&startright
reset
destroy all

* main run
save v(xstart.xdut.tankp) v(xstart.xdut.tankn) v(xsettled.xdut.tankp) v(xsettled.xdut.tankn)
+    v(xsettled.outp) v(xsettled.outn) i(vsupplysettled) v(supplysettled)
+    v(xsettled.xdut.xcore.xtank.gatep) v(xsettled.xdut.xcore.xtank.gaten)
tran 2p 620n
let startup = v(xstart.xdut.tankp) - v(xstart.xdut.tankn)
let settled = v(xsettled.xdut.tankp) - v(xsettled.xdut.tankn)
let outp = v(xsettled.outp)
let outn = v(xsettled.outn)
set wr_singlescale
set wr_vecnames
wrdata osc.dat startup settled outp outn

* gate check and supply power
meas tran gateleft avg v(xsettled.xdut.xcore.xtank.gatep) from=520n to=620n
meas tran gateright avg v(xsettled.xdut.xcore.xtank.gaten) from=520n to=620n
meas tran supply avg i(vsupplysettled) from=520n to=620n
let offsetleft = 1000 * abs(gateleft - $vvar)
let offsetright = 1000 * abs(gateright - $vvar)
let gate_offset = offsetleft
if offsetright > offsetleft
  let gate_offset = offsetright
end
let power = -1000 * supply * v(supplysettled)[0]
echo "gate_offset_mv = $&gate_offset"
echo "power_mw = $&power"
.endc
.end
