magic
tech sky130A
magscale 1 2
<< pmos >>
rect 0 -500 100 500
rect 200 -500 300 500
<< polycont >>
rect 0 511 100 545
rect 200 511 300 545
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string parameters w 5.0 l 0.5 m 1 nf 2 topc 1 botc 0
<< end >>
