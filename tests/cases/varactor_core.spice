* ------------------------------------------------------------------------------
* varactor_core.spice   annotated core with two varactors and two MOS caps
* ------------------------------------------------------------------------------

.subckt core tankp tankn vctrl gatep gaten vdd vss
Rgate_X4 vdd X4_gate 31.2667 scale={31.2667*sw_rp1/48.2/31.2667} tc1={tc1rsgpu} tc2={tc2rsgpu}
X4 vdd X4_gate vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10
Rgate_X8 gaten X8_gate 108.302 scale={sw_rp1/48.2} tc1={tc1rsgpu} tc2={tc2rsgpu}
Rchannel_X8 vctrl X8_channel 722.087 scale={(channel_fit>0.5?1.2:1)*(1+0.1*tune)} tc1={0.0018} tc2={-1.5e-06}
X8 X8_channel X8_gate X8_channel vdd sky130_fd_pr__pfet_01v8_lvt w=300 ad=50.75
+ as=406 pd=352.03 ps=2816.24 l=0.35 nf=6
Rgate_X45 gatep X45_gate 80 scale={sw_rp1/48.2} tc1={tc1rsgpu} tc2={tc2rsgpu}
Rchannel_X45 vctrl X45_channel 300 scale={1+0.2*tune} tc1={-0.0025} tc2={1.3e-05}
X45 X45_channel X45_gate X45_channel vdd sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=4
Rgate_X123 vss X123_gate 397.3 scale={sw_rp1/48.2} tc1={tc1rsgpu} tc2={tc2rsgpu}
X123 vss X123_gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
Rgate_X11 tankn X11_gate 198.667 scale={sw_rp1/48.2} tc1={tc1rsgpu} tc2={tc2rsgpu}
X11 tankp X11_gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
.ends core

* a schematic cell with a varactor of its own, which is not the core's
.subckt tank gatep vctrl vdd
xvar vctrl gatep vctrl vdd sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=1
.ends tank
