RLC tank noise at the tank node
* ------------------------------------------------------------------------------
* rlc_noise.sp   .noise of the tank of rlc_tank.sp
* ------------------------------------------------------------------------------

Iin 0 tank dc 0 ac 1
L1  tank 0 3n
C1  tank 0 1.42p
R1  tank 0 460
G1  tank 0 tank 0 {-1/460}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(tank) Iin dec 10 100k 100meg 1
setplot noise1
wrdata rlc_noise.dat all
.endc
.end
