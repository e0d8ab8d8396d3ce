* ------------------------------------------------------------------------------
* bias.spice   bias mirror, power-down and wake pulse
* ------------------------------------------------------------------------------

.subckt bias ibias pd vbp vboost vbn vvar wake vdd vss

* ------------------------------------------------------------------------------
* Power-down buffer
* ------------------------------------------------------------------------------

* Logic pfets use l=0.25 because the l=0.15 pfet leaks about 50 nA/um at ff and 85 C.

* input inverter, light load
xpdb_p  pdb  pd   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 nf=1  as=0.58   ad=0.58   ps=4.58   pd=4.58
xpdb_n  pdb  pd   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  as=0.29   ad=0.29   ps=2.58   pd=2.58
* second inverter, twice as wide for the delays and switches
xpdi_p  pdi  pdb  vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.25 nf=1  as=1.16   ad=1.16   ps=8.58   pd=8.58
xpdi_n  pdi  pdb  vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  as=0.58   ad=0.58   ps=4.58   pd=4.58

* ------------------------------------------------------------------------------
* Reference diode and power-down switches
* ------------------------------------------------------------------------------

* size fixed by the tail mirror, 100 uA
xref    vbp  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=20   l=0.5  nf=4  as=4.35   ad=2.9    ps=31.74  pd=21.16
* pin switch, 11 to 19 mV drop at 100 uA
xpin    vbp  pdb  ibias vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2  as=2.9    ad=1.45   ps=21.16  pd=10.58
* pin clamp, under 10 mV with the sink on
xclamp  ibias pdi vss vss sky130_fd_pr__nfet_01v8 w=10   l=0.15 nf=2  as=2.9    ad=1.45   ps=21.16  pd=10.58
* vbp pull-up, only charges the diode gates
xvbp_pu vbp  pdb  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 nf=1  as=0.58   ad=0.58   ps=4.58   pd=4.58

* ------------------------------------------------------------------------------
* Buffer tail reference (vbn)
* ------------------------------------------------------------------------------

* copy of the reference, 100 uA
xvbn_p  vbn  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=20   l=0.5  nf=4  as=4.35   ad=2.9    ps=31.74  pd=21.16
* nfet diode at 5 uA/um, mirrored 12 times by the buffer tail
xvbn_n  vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 w=20   l=0.5  nf=4  as=4.35   ad=2.9    ps=31.74  pd=21.16
* pull-down, no load current
xvbn_pd vbn  pdi  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  as=0.29   ad=0.29   ps=2.58   pd=2.58

* ------------------------------------------------------------------------------
* Varactor gate bias (vvar)
* ------------------------------------------------------------------------------

* About 12 uA into 9 kOhm gives 0.12 V at tt. The coupling divider holds the
* gate swing at vctrl 1.5 V to about 0.45 V on the cold crossings, so the peak
* Vgs stays near 1.84 V. A lower vvar moves the C-V curve down and pulls band 4
* at 0.9 V under 2420 MHz at tt. The varactor well is on vdd, so the gate
* cannot accumulate at any vvar.
xvar_p  vvar vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1  as=0.58   ad=0.58   ps=4.58   pd=4.58
xvar_r  vvar vss  vss     sky130_fd_pr__res_high_po_0p35 l=9.6
* pull-down, no load current
xvar_pd vvar pdi  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  as=0.29   ad=0.29   ps=2.58   pd=2.58

* ------------------------------------------------------------------------------
* Wake pulse
* ------------------------------------------------------------------------------

* Both delays use MOS gate capacitance, which spreads much less over corners
* than the MIM. The sense inverters trip near a third of vdd, where a discharge
* from vdd is least sensitive to the threshold.

* delay, about 132 kOhm and 0.38 pF for 60 ns at tt
xwk_r   pdi  wk_rc vss    sky130_fd_pr__res_high_po_0p35 l=141.2
xwk_c   vss  wk_rc vss vss sky130_fd_pr__nfet_01v8 w=9    l=5    nf=1  as=2.61   ad=2.61   ps=18.58  pd=18.58

* sense, strong nfet and weak pfet for a low threshold, then a restoring inverter
xwk_s1p wk_s1 wk_rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  nf=1  as=0.1218 ad=0.1218 ps=1.42   pd=1.42
xwk_s1n wk_s1 wk_rc vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  as=1.16   ad=1.16   ps=8.58   pd=8.58
xwk_s2p wk_s2 wk_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 nf=1  as=0.58   ad=0.58   ps=4.58   pd=4.58
xwk_s2n wk_s2 wk_s1 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  as=0.29   ad=0.29   ps=2.58   pd=2.58

* nand of running and delay, logic sizes
xwk_ap  wakeb pdb   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 nf=1  as=0.58   ad=0.58   ps=4.58   pd=4.58
xwk_bp  wakeb wk_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 nf=1  as=0.58   ad=0.58   ps=4.58   pd=4.58
xwk_an  wakeb pdb   wk_x vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1  as=0.58   ad=0.58   ps=4.58   pd=4.58
xwk_bn  wk_x  wk_s2 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  as=0.58   ad=0.58   ps=4.58   pd=4.58

* output, sized for the tail bypass switch gate
xwk_op  wake wakeb  vdd vdd sky130_fd_pr__pfet_01v8 w=8    l=0.25 nf=2  as=2.32   ad=1.16   ps=17.16  pd=8.58
xwk_on  wake wakeb  vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  as=1.16   ad=1.16   ps=8.58   pd=8.58

* ------------------------------------------------------------------------------
* Boost leg
* ------------------------------------------------------------------------------

* While wake is high, a diode ten times the reference carries about ten times
* its current and drives the tail's filter node through the bypass switch, so
* the 13 pF settles in a few ns. The fixed sink alone lands the diode 15 mV
* above vbp at ss_cold and 3 mV below it at ff_hot, because its drain sits near
* vbp while the vbn diode's sits at its own gate. A small amplifier therefore
* trims a second sink until vboost equals vbp.

* diode, ten times the reference at its density
xbl_p   vboost vboost vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=40 as=30.45 ad=29     ps=222.18 pd=211.6
* fixed sink, 95 % of ten times the vbn diode, below the target at every corner
xbl_k   bl_s   vbn   vss vss sky130_fd_pr__nfet_01v8 w=190 l=0.5  nf=38 as=28.99  ad=27.55  ps=211.38 pd=201.02
* trimmed sink, wide so that its gate sits near the amplifier's mirror diode
xbl_t   bl_s   bo_g  vss vss sky130_fd_pr__nfet_01v8 w=16  l=0.5  nf=4  as=2.61   ad=2.32   ps=22.58  pd=20.58
* switch, wide so the sink drain sits near the vbn diode
xbl_sw  vboost wake  bl_s vss sky130_fd_pr__nfet_01v8 w=40  l=0.15 nf=8  as=7.25   ad=5.8    ps=52.9   pd=42.32
* pull-up, holds the diode off while wake is low
xbl_pu  vboost wake  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.25 nf=1  as=0.29   ad=0.29   ps=2.58   pd=2.58

* Trim amplifier. Its inputs sit 0.28 to 0.85 V above vss, so the pair is low
* threshold in its own well, which leaves the tail 0.5 V. The vboost side
* carries the mirror diode, so a high vboost raises the trimmed sink's gate.
xbo_ts  bo_s   wakeb vdd   vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4  as=4.35   ad=2.9    ps=31.74  pd=21.16
xbo_t   bo_t   vbp   bo_s  vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5  nf=4  as=4.35   ad=2.9    ps=31.74  pd=21.16
xbo_1   bo_d   vboost bo_t bo_t sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 as=12.18 ad=11.6 ps=91.64 pd=87.44
xbo_2   bo_g   vbp   bo_t  bo_t sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 as=12.18 ad=11.6 ps=91.64 pd=87.44
xbo_3   bo_d   bo_d  vss   vss sky130_fd_pr__nfet_01v8 w=8  l=1    nf=2  as=1.74   ad=1.16   ps=13.16  pd=8.58
xbo_4   bo_g   bo_d  vss   vss sky130_fd_pr__nfet_01v8 w=8  l=1    nf=2  as=1.74   ad=1.16   ps=13.16  pd=8.58
* compensation, about 0.5 pF, and the pull-down that starts each pulse from zero
xbo_c   bo_g   vss   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xbo_pd  bo_g   wakeb vss   vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1  as=0.29   ad=0.29   ps=2.58   pd=2.58

* ------------------------------------------------------------------------------
* Varactor gate reset drive
* ------------------------------------------------------------------------------

* While wake is high the tank ties the varactor gates to vvar, and the rising
* tank common mode pushes their charge into it. A copy of the vvar leg at 80
* times its current holds vvar within a few mV meanwhile. The copy mirrors
* vboost, which equals vbp during the pulse and vdd outside it, so it neither
* slows vbp nor draws current while running. One switch joins it to vvar, so
* that vvar does not jump when the pulse ends.
* The copy's resistor must be rescaled whenever xvar_r changes. Its length is
* set with vboost at vbp, where it lands the copy -0.8 mV (tt), +4.4 mV
* (ss_cold) and -5.8 mV (ff_hot) from vvar. The wide resistor spreads
* differently from the narrow one over the corners.
xvr_p   vr_d   vboost vdd  vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32 as=24.36  ad=23.2   ps=183.28 pd=174.88
xvr_r   vr_d   vss   vss       sky130_fd_pr__res_high_po_5p73 l=1.35
xvr_s   vvar   wake  vr_d  vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4  as=4.35   ad=2.9    ps=31.74  pd=21.16

.ends bias
