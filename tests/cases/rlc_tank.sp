RLC tank with a linear negative conductance
* ------------------------------------------------------------------------------
* rlc_tank.sp   ideal tank held at constant amplitude
* ------------------------------------------------------------------------------

* G1 cancels R1 exactly, so the amplitude stays at the initial 1 V and the
* frequency does not depend on it. rlc_inject.inc is written by the test.
L1 tank 0 3n
C1 tank 0 1.42p
R1 tank 0 460
G1 tank 0 tank 0 {-1/460}
.include rlc_inject.inc

.ic v(tank)=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tank)
tran 1p 180n 0 1p uic
wrdata rlc_tank.dat v(tank)
.endc
.end
