core bench: running amplitude of the core with the coil attached
* ------------------------------------------------------------------------------
* core.sp   tank amplitude of the core at band 4
* ------------------------------------------------------------------------------

.include circuits/core.spice
.include circuits/coil.spice
.include circuits/buffer.spice
.include circuits/bias.spice
.include circuits/nattankvco.spice
.include benches/harness.spice

.param band=4 tune=0.9 noiserms=0

* varactor channel fit: small-signal for .noise, transient for the run
.param channel_fit=0

vsupply supply 0 {vdd}
vpd     pdlow  0 0
xvco    supply pdlow harness

* seeded tank noise, sized from .noise
inoise  xvco.xdut.tankp xvco.xdut.tankn dc 0 trrandom(2 5p 0 {noiserms})
iprobe  xvco.xdut.tankp xvco.xdut.tankn dc 0 ac 1

.control
set num_threads=1

noise v(xvco.xdut.tankp, xvco.xdut.tankn) iprobe lin 1 2.44e9 2.44e9
setplot noise1
let density = inoise_spectrum
let rms = density / sqrt(2 * 5e-12)
alterparam noiserms = $&rms
alterparam channel_fit = 1
reset

save v(xvco.xdut.tankp) v(xvco.xdut.tankn)
tran 2p 200n
let tank = v(xvco.xdut.tankp) - v(xvco.xdut.tankn)
meas tran high max tank from=150n to=200n
meas tran low min tank from=150n to=200n
let vpk = (high - low) / 2
echo "vpk_v = $&vpk"
.endc
.end
