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

* Every unit of the bank is a cell of its own: one unit MIM from a tank node,
* a switch from its plate to vss and a weak pfet that holds an off plate at
* vdd, so the switch stays off through the swing. Bit 0 has one cell a side,
* bit 1 two and bit 2 four. Each cell keeps its own plate, so the plate's
* wiring, junction and bit-line coupling, which set the off-state
* capacitance, scale with the bit as the MIMs do.
* The switch's two fingers of 8 um share the drain on the plate, which halves
* the junction there. 16 um gives a cell an on-state Q of about 17 at
* 2.44 GHz, well above the coil's 10.
* The unit of 6.25 um and the fixed MIM below centre the bands on the
* extracted core, whose wiring adds about 190 fF to each tank node.

* bit 0
xc0p    tankp plate0p sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw0p   plate0p b0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup0p   plate0p b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc0n    tankn plate0n sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw0n   plate0n b0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup0n   plate0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xc1ap   tankp plate1ap sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw1ap  plate1ap b1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup1ap  plate1ap b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1bp   tankp plate1bp sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw1bp  plate1bp b1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup1bp  plate1bp b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1an   tankn plate1an sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw1an  plate1an b1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup1an  plate1an b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1bn   tankn plate1bn sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw1bn  plate1bn b1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup1bn  plate1bn b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
xc2ap   tankp plate2ap sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw2ap  plate2ap b2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup2ap  plate2ap b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2bp   tankp plate2bp sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw2bp  plate2bp b2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup2bp  plate2bp b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2cp   tankp plate2cp sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw2cp  plate2cp b2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup2cp  plate2cp b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2dp   tankp plate2dp sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw2dp  plate2dp b2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup2dp  plate2dp b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2an   tankn plate2an sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw2an  plate2an b2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup2an  plate2an b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2bn   tankn plate2bn sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw2bn  plate2bn b2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup2bn  plate2bn b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2cn   tankn plate2cn sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw2cn  plate2cn b2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup2cn  plate2cn b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2dn   tankn plate2dn sky130_fd_pr__cap_mim_m3_1 w=6.25 l=6.25
xsw2dn  plate2dn b2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+       ad=2.64 as=4.96 pd=16.66 ps=33.24
xup2dn  plate2dn b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Fixed capacitance
* ------------------------------------------------------------------------------

* Differential MIM that holds band 4 at 0.9 V between 2420 and 2463.5 MHz at
* tt on the extracted core. It was cut from 23.75 um to absorb the drawn
* core's wiring, about 190 fF a node, and again when the bank's unit grew.
xfixed  tankp tankn sky130_fd_pr__cap_mim_m3_1 w=20 l=20.25

.ends tank
