NatTankVCO power-down testbench
* ------------------------------------------------------------------------------
* pdown.sp   supply current and ibias pin in power-down
* ------------------------------------------------------------------------------

.include circuits/core.spice
.include circuits/nattankvco.spice

* ------------------------------------------------------------------------------
* Supply and sources
* ------------------------------------------------------------------------------

vsup     vdd      0      {vdd}
vgnd     vss      0      0

* reference sink, on in power-down
iref     ibias    vss    100u
rref     ibias    vss    1meg

* logic pins through 1 kOhm, band code 4
vpd      pd_in    vss    {vdd}
rpd      pd_in    pd     1k
vb2      b2_in    vss    {vdd}
rb2      b2_in    b2     1k
vb1      b1_in    vss    0
rb1      b1_in    b1     1k
vb0      b0_in    vss    0
rb0      b0_in    b0     1k

* loop filter resistance
.param tune=0.9 channel_fit=1
vctl     vctrl_in vss    {tune}
rctl     vctrl_in vctrl  10k

* ------------------------------------------------------------------------------
* Device under test and divider load
* ------------------------------------------------------------------------------

xdut vdd vss ibias pd vctrl b2 b1 b0 outp outn nattankvco

xload_p  vss  outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xload_n  vss  outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
cwire_p  outp vss  10f
cwire_n  outn vss  10f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(vsup) v(ibias)
tran 2n 2u

* Each figure starts at a sentinel, because a failed meas keeps its old value.
let idd_avg   = 1e99
let ibias_avg = 1e99
meas tran idd_avg   avg i(vsup)   from=1.5u to=2u
meas tran ibias_avg avg v(ibias)  from=1.5u to=2u

* An average window past the end of the run reads zero instead of failing.
let t_end = time[length(time) - 1]
if t_end < 1.999u
  echo "pdown: transient ended early at $&t_end s"
  quit 1
end
if idd_avg > 1e98
  echo "pdown: supply current measure failed"
  quit 1
end
if ibias_avg > 1e98
  echo "pdown: ibias measure failed"
  quit 1
end

let idd_ua   = -idd_avg * 1e6
let vibias_v = ibias_avg
echo "idd_ua = $&idd_ua"
echo "vibias_v = $&vibias_v"
.endc

.end
