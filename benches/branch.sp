branch bench: C-V and Q of a varactor branch and bank bit 0
* ------------------------------------------------------------------------------
* branch.sp   small-signal C-V and Q of the tank's parts
* ------------------------------------------------------------------------------

.param tune=0.9 bit=0 channel_fit=0

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vsup     vdd      0      {vdd}
vgnd     vss      0      0

* reference sink and bias block, so vvar is the corner's own
iref     ibias    vss    100u
rref     ibias    vss    1meg
vpd      pd       vss    0
xbias    ibias pd vbp vboost vbn vvar wake vdd vss bias

* ------------------------------------------------------------------------------
* Tank
* ------------------------------------------------------------------------------

* The drawn core is simulated, so the gate and channel resistance of its
* extraction count. The tank nodes and the tap sit on sources at vss, so the
* pair is off and the tail's current flows into the tap's source.
* Every tank pin sits on a source, and tankp carries the drive. The branch's
* coupling capacitor alone joins tankp to the gate, so the change in tankp
* current between two vctrl points, over the change in gate voltage, gives
* the coupling's own admittance, and from it the branch's admittance at every
* point, gate-to-well capacitance included. The bank and the fixed capacitor
* do not depend on vctrl and drop out.
vtankp   tankp    vss    dc 0 ac 1
vtankn   tankn    vss    0
vctl     vctrl    vss    {tune}
vb0      b0       vss    {bit * vdd}
vb1      b1       vss    0
vb2      b2       vss    0
vtap     tap      vss    0
xcore    tankp tankn tap vbp vboost wake vctrl vvar b0 b1 b2 vdd vss core

.control
set num_threads=1
let omega = 2 * pi * 2.44e9

* ------------------------------------------------------------------------------
* Varactor branch over vctrl
* ------------------------------------------------------------------------------

op
let vvar = v(vvar)
echo "vvar_v = $&vvar"
destroy all

let tankre = vector(13) * 0
let tankim = vector(13) * 0
let gatere = vector(13) * 0
let gateim = vector(13) * 0
let index = 0
foreach tune 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  alterparam tune = $tune
  reset
  ac lin 1 2.44e9 2.44e9
  set index = $&index
  let admittance = -i(vtankp)
  let gate = v(xcore.gatep)
  let tankre[$index] = real(admittance)
  let tankim[$index] = imag(admittance)
  let gatere[$index] = real(gate)
  let gateim[$index] = imag(gate)
  destroy all
  let index = index + 1
end

let tank = tankre + j(tankim)
let gate = gatere + j(gateim)
let coupling = (tank[0] - tank[12]) / (gate[12] - gate[0])
let branch = coupling * (1 - gate)
let curve = imag(branch) / omega * 1e15
let curveq = imag(branch) / real(branch)
let couplingff = imag(coupling) / omega * 1e15

* the varactors alone, behind the coupling, with their gate and channel loss
let varactor = branch / gate
let varq = imag(varactor) / real(varactor)

let index = 0
foreach tune 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  set index = $&index
  let cap = curve[$index]
  let quality = curveq[$index]
  let own = varq[$index]
  echo "cv $tune $&cap $&quality $&own"
  let index = index + 1
end

let cmin = vecmin(curve)
let cmax = vecmax(curve)
let qmin = vecmin(curveq)
let varqmin = vecmin(varq)
let varqtop = varq[12]
echo "coupling_ff = $&couplingff"
echo "varactor_cmin_ff = $&cmin"
echo "varactor_cmax_ff = $&cmax"
echo "varactor_q_min = $&qmin"
echo "varactor_own_q_min = $&varqmin"
echo "varactor_own_q_top = $&varqtop"

* ------------------------------------------------------------------------------
* Bank bit 0
* ------------------------------------------------------------------------------

* The same reading across the bit's two states: the bit's MIM carries the
* change in tankp current, driven by the change in its plate voltage.
alterparam tune = 0.9
let tankre = vector(2) * 0
let tankim = vector(2) * 0
let platere = vector(2) * 0
let plateim = vector(2) * 0
foreach bit 0 1
  alterparam bit = $bit
  reset
  ac lin 1 2.44e9 2.44e9
  let admittance = -i(vtankp)
  let plate = v(xcore.xtank.plate0p)
  let tankre[$bit] = real(admittance)
  let tankim[$bit] = imag(admittance)
  let platere[$bit] = real(plate)
  let plateim[$bit] = imag(plate)
  destroy all
end

let tank = tankre + j(tankim)
let plate = platere + j(plateim)
let unit = (tank[1] - tank[0]) / (plate[0] - plate[1])
let bit = unit * (1 - plate)
let bitcap = imag(bit) / omega * 1e15
let bitq = imag(bit) / real(bit)
let offff = bitcap[0]
let onff = bitcap[1]
let offq = bitq[0]
let onq = bitq[1]
echo "bit0_off_ff = $&offff"
echo "bit0_on_ff = $&onff"
echo "bit0_off_q = $&offq"
echo "bit0_on_q = $&onq"
.endc
.end
