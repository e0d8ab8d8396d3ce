magic
tech sky130A
magscale 1 2
<< pmos >>
rect 0 -400 70 400
rect 200 -400 270 400
<< poly >>
rect 0 -460 70 460
rect 200 -460 270 460
<< polycont >>
rect 2 410 68 444
rect 202 410 268 444
rect 2 -444 68 -410
rect 202 -444 268 -410
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string parameters w 4.0 l 0.35 m 1 nf 2 topc 1 botc 1
<< end >>
