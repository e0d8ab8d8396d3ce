* ------------------------------------------------------------------------------
* tank.spice   varactors, band bank and fixed tank capacitance
* ------------------------------------------------------------------------------

.subckt tank tankp tankn gatep gaten vctrl vvar wake b0 b1 b2 vdd vss

* ------------------------------------------------------------------------------
* Varactors
* ------------------------------------------------------------------------------

* Source and drain sit on vctrl and the n-well on vdd, so the device never
* accumulates and its C-V curve rises with vctrl at every corner. Each gate is
* AC-coupled to the tank and held at vvar.
* Each side pairs a low-threshold device with a standard one on the same gate.
* Their transitions lie about 0.45 V apart, so the sum rises over the whole
* Vctrl window at every corner, where one flavour alone has a flat end at
* ss_cold or ff_hot.
* 6 fingers of 50 x 0.35 um each, 1.7 pF of gate a side, for spans of 175 to
* 235 MHz with Kvco under 300 MHz/V
xvarp   vctrl gatep vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=6
+       ad=43.5 as=58 pd=1.74 ps=102.32
xvarhp  vctrl gatep vctrl vdd sky130_fd_pr__pfet_01v8 w=300 l=0.35 nf=6
+       ad=43.5 as=58 pd=1.74 ps=102.32
xvarn   vctrl gaten vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=6
+       ad=43.5 as=58 pd=1.74 ps=102.32
xvarhn  vctrl gaten vctrl vdd sky130_fd_pr__pfet_01v8 w=300 l=0.35 nf=6
+       ad=43.5 as=58 pd=1.74 ps=102.32

* Coupling of 1.7 pF, about the varactors' inverted capacitance, so the gate
* follows half the tank swing at vctrl 1.5 V. This divider holds the peak
* Vgs under 1.98 V at the cold corners with low-resistance metal.
xcoupp  tankp gatep sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcoupn  tankn gaten sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8

* gate bias, 2 MOhm for low noise
xbiasp  vvar gatep vss sky130_fd_pr__res_high_po_0p35 l=2000
xbiasn  vvar gaten vss sky130_fd_pr__res_high_po_0p35 l=2000

* ------------------------------------------------------------------------------
* Gate reset
* ------------------------------------------------------------------------------

* At enable the tank's common mode rises from vss and lifts both gates, which
* would then take microseconds to return through the bias resistors. While wake
* is high each gate is tied to vvar through 2 kOhm and a switch. The resistor
* sits on the gate side, so the switch sees little of the swing and its
* conductance, which changes with the gate's voltage, does not move the gate's
* mean. 2 kOhm brings the gates within a few mV of vvar by the end of the pulse
* and costs the tank about 10 % of its amplitude meanwhile. The switch is small
* because the gate swings below vss, where the switch, off while running,
* conducts weakly each cycle.
xresetp   vvar    wake  resetp vss sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1
+         ad=0.87 as=0.87 pd=6.58 ps=6.58
xresetn   vvar    wake  resetn vss sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1
+         ad=0.87 as=0.87 pd=6.58 ps=6.58
xseriesp  gatep   resetp vss sky130_fd_pr__res_high_po_0p35 l=2.1
xseriesn  gaten   resetn vss sky130_fd_pr__res_high_po_0p35 l=2.1

* ------------------------------------------------------------------------------
* Band bank
* ------------------------------------------------------------------------------

* Each bit switches unit MIMs of 5.85 um from each tank node to vss, one unit
* for bit 0, two for bit 1 and four for bit 2, so the steps are binary. The
* unit grew from 5.55 um once the extracted wiring had narrowed the range. An
* off bit's plate is held at vdd by a weak pfet, so the switch stays off
* through the swing.

* bit 0, 16 um of switch a unit, on-state Q about 21 at 2.44 GHz
xc0p    tankp plate0p sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xc0n    tankn plate0n sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xsw0p   plate0p b0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1
+       ad=4.64 as=4.64 pd=16.58 ps=16.58
xsw0n   plate0n b0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1
+       ad=4.64 as=4.64 pd=16.58 ps=16.58
xup0p   plate0p b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xup0n   plate0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* bit 1
xc1ap   tankp plate1p sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xc1bp   tankp plate1p sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xc1an   tankn plate1n sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xc1bn   tankn plate1n sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xsw1p   plate1p b1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2
+       ad=4.64 as=9.28 pd=0.58 ps=33.16
xsw1n   plate1n b1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2
+       ad=4.64 as=9.28 pd=0.58 ps=33.16
xup1p   plate1p b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xup1n   plate1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* bit 2
xc2ap   tankp plate2p sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xc2bp   tankp plate2p sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xc2cp   tankp plate2p sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xc2dp   tankp plate2p sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xc2an   tankn plate2n sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xc2bn   tankn plate2n sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xc2cn   tankn plate2n sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xc2dn   tankn plate2n sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xsw2p   plate2p b2 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=4
+       ad=9.28 as=13.92 pd=1.16 ps=33.74
xsw2n   plate2n b2 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=4
+       ad=9.28 as=13.92 pd=1.16 ps=33.74
xup2p   plate2p b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xup2n   plate2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* ------------------------------------------------------------------------------
* Fixed capacitance
* ------------------------------------------------------------------------------

* Differential MIM that places band 0 at 0.3 V above 2503.5 MHz at ss_cold
* and band 7 at 1.5 V under 2380 MHz at ff_hot on the extracted core. It was
* cut from 23.75 um to absorb the drawn core's wiring, about 190 fF a node.
xfixed  tankp tankn sky130_fd_pr__cap_mim_m3_1 w=20 l=20.9

.ends tank
