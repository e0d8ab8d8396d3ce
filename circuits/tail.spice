* ------------------------------------------------------------------------------
* tail.spice   PMOS tail mirror with gate noise filter
* ------------------------------------------------------------------------------

.subckt tail vdd vss vbp vboost wake tap

* mirror output
* 180 fingers of the bias diode's 5 um unit give 45 times 100 uA
* l 0.5 for output resistance and lower flicker noise
xsource tap gate vdd vdd sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=180
+       ad=130.5 as=131.95 pd=52.2 ps=62.78

* gate filter
* 150 kOhm with 9.8 pF and the 3.6 pF gate gives 2 us, a 80 kHz corner
xfilter vbp gate vss sky130_fd_pr__res_high_po_0p35 l=150
xhold1  gate vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xhold2  gate vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xhold3  gate vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xhold4  gate vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* wake bypass
* w 20, about 250 Ohm, so the 13 pF follows the boost diode in a few ns
xbypass vboost wake gate vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+       ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends tail
