* ------------------------------------------------------------------------------
* pair.spice   cross-coupled NMOS pair of the tank
* ------------------------------------------------------------------------------

.subckt pair tankp tankn vss

* cross-coupled devices
* w 24 gives gm near 10 mS a device at 2.2 mA (tt, band 4, 0.9 V)
* l 0.15 keeps the gate and junction load on the tank small
* 4 fingers of 6 um, drawn as two pairs in an ABBA row
xleft  tankp tankn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+      ad=3.48 as=5.22 pd=1.16 ps=13.74
xright tankn tankp vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+      ad=3.48 as=5.22 pd=1.16 ps=13.74

.ends pair
