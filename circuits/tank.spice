* ------------------------------------------------------------------------------
* tank.spice   varactors, band bank and fixed tank capacitance
* ------------------------------------------------------------------------------

.subckt tank tankp tankn vctrl vvar wake b0 b1 b2 vdd vss

* ------------------------------------------------------------------------------
* Varactors
* ------------------------------------------------------------------------------

* Source and drain sit on vctrl and the n-well on vdd, so the device never
* accumulates and its C-V curve rises with vctrl at every corner (with the well
* on vctrl, the cold tank's 0.8 V swing folded it). The gate is AC-coupled to
* the tank and held at vvar.
* 44 fingers of 5 x 0.35 um give about 140 to 460 fF in series with the
* coupling, 103 to 129 MHz of span a band at tt with Kvco under 200 MHz/V
xvarp   vctrl gatep vctrl vdd sky130_fd_pr__pfet_01v8 w=220 l=0.35 nf=44
+       ad=31.9 as=33.35 pd=12.76 ps=23.34
xvarn   vctrl gaten vctrl vdd sky130_fd_pr__pfet_01v8 w=220 l=0.35 nf=44
+       ad=31.9 as=33.35 pd=12.76 ps=23.34

* coupling, 2.5 pF so the varactor keeps most of its range
xcoupp  tankp gatep sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcoupn  tankn gaten sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* gate bias, 2 MOhm for a 7 us settling and low noise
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

* Each bit switches a MIM from each tank node to vss. An off bit's plate node
* is held at vdd by a weak pfet, so the switch stays off through the swing.

* bit 0, 87 fF a side, switch Ron 15 Ohm for a Q above 50
xlsbp   tankp lsbp sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xlsbn   tankn lsbn sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xswlsbp lsbp b0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+       ad=2.32 as=3.48 pd=1.16 ps=9.74
xswlsbn lsbn b0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+       ad=2.32 as=3.48 pd=1.16 ps=9.74
xuplsbp lsbp b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xuplsbn lsbn b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* bit 1, twice bit 0
xmidp   tankp midp sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
xmidn   tankn midn sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
xswmidp midp b1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8
+       ad=4.64 as=5.80 pd=2.32 ps=10.90
xswmidn midn b1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8
+       ad=4.64 as=5.80 pd=2.32 ps=10.90
xupmidp midp b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xupmidn midn b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* bit 2, four times bit 0
xmsbp   tankp msbp sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xmsbn   tankn msbn sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xswmsbp msbp b2 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16
+       ad=9.28 as=10.44 pd=4.64 ps=13.22
xswmsbn msbn b2 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16
+       ad=9.28 as=10.44 pd=4.64 ps=13.22
xupmsbp msbp b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.0 ps=1.0
xupmsbn msbn b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.0 ps=1.0

* ------------------------------------------------------------------------------
* Fixed capacitance
* ------------------------------------------------------------------------------

* differential MIM that sets band 4 at 0.9 V into the channel
xfixed  tankp tankn sky130_fd_pr__cap_mim_m3_1 w=20 l=26

.ends tank
