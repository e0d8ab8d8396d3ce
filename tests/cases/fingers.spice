* four fingers of one device, drain and source alternating, and a lone switch
.subckt core tankp tankn vss
X0 tankp tankn vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=1.305 ps=9.87 w=3 l=0.15
X1 vss tankn tankp vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X2 tankp tankn vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58
+ w=3 l=0.15
X3 vss tankn tankp vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.87 as=0.87 ps=6.58 w=3 l=0.15
X4 tankn tankp vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.3
X5 tankp tankn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 tankp vss 12.5f
.ends
