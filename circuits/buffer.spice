* ------------------------------------------------------------------------------
* buffer.spice   AC-coupled differential output buffer
* ------------------------------------------------------------------------------

.subckt buffer inp inn outp outn vbn vdd vss

* ------------------------------------------------------------------------------
* Input coupling and gate bias
* ------------------------------------------------------------------------------

* 30 fF, so the tank sees about 11 fF a side
xcc_p   inp   gate_p sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xcc_n   inn   gate_n sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
* 150 kOhm, high-pass corner near 20 MHz
xrg_p   gate_p rep vss sky130_fd_pr__res_high_po_0p35 l=160
xrg_n   gate_n rep vss sky130_fd_pr__res_high_po_0p35 l=160

* ------------------------------------------------------------------------------
* Replica gate bias
* ------------------------------------------------------------------------------

* The replica holds one pair device at the pair's density over a resistor, so
* rep sits one gate-source voltage above the tail's intended 0.35 V.

* 50 uA from vbn, turned around by a pfet mirror
xrp_n   rep_pg vbn   vss vss sky130_fd_pr__nfet_01v8 w=10   l=0.5  nf=2  as=2.9    ad=1.45   ps=21.16  pd=10.58
xrp_pd  rep_pg rep_pg vdd vdd sky130_fd_pr__pfet_01v8 w=8   l=0.5  nf=2  as=2.32   ad=1.16   ps=17.16  pd=8.58
xrp_pm  rep   rep_pg vdd vdd sky130_fd_pr__pfet_01v8 w=8    l=0.5  nf=2  as=2.32   ad=1.16   ps=17.16  pd=8.58
* one pair device at the pair's 60 uA/um
xrp_m   rep   rep   rep_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1  as=0.2436 ad=0.2436 ps=2.26   pd=2.26
* 7 kOhm sets the tail's 0.35 V
xrp_r   rep_s vss   vss     sky130_fd_pr__res_high_po_0p35 l=6.6

* ------------------------------------------------------------------------------
* Differential pair and loads
* ------------------------------------------------------------------------------

* 0.6 mA each, narrow to keep the gate load small
xm_p    outn  gate_p tail vss sky130_fd_pr__nfet_01v8 w=10  l=0.15 nf=2  as=2.9    ad=1.45   ps=21.16  pd=10.58
xm_n    outp  gate_n tail vss sky130_fd_pr__nfet_01v8 w=10  l=0.15 nf=2  as=2.9    ad=1.45   ps=21.16  pd=10.58
* 390 Ohm, about 0.5 V peak differential when fully switched, wide for 1 % matching
xrl_p   vdd   outp  sky130_fd_pr__res_generic_po w=4 l=33
xrl_n   vdd   outn  sky130_fd_pr__res_generic_po w=4 l=33

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

* 12 times the vbn diode, 1.2 mA
xtail   tail  vbn   vss vss sky130_fd_pr__nfet_01v8 w=240   l=0.5  nf=48 as=36.25  ad=34.8   ps=264.5  pd=253.92

.ends buffer
