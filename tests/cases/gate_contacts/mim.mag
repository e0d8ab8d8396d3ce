magic
tech sky130A
magscale 1 2
<< properties >>
string gencell sky130_fd_pr__cap_mim_m3_1
string parameters w 10 l 10
<< end >>
