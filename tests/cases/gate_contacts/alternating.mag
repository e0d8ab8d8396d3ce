magic
tech sky130A
magscale 1 2
<< nmos >>
rect 0 -600 30 600
rect 96 -600 126 600
<< polycont >>
rect -2 638 32 672
rect 94 -672 128 -638
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string parameters w 6.0 l 0.15 m 1 nf 2 topc 1 botc 1
<< end >>
