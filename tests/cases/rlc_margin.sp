Parallel tank with a negative conductance, for the start-up margin
* ------------------------------------------------------------------------------
* rlc_margin.sp   differential tank and coil of known admittance
* ------------------------------------------------------------------------------

* A coil of 3 nH with 3 Ohm in series, 1.4 pF, 1 kOhm and a negative
* conductance of 4 mS across the tank, and the same coil alone beside it.
* Nothing else reaches ground, so rref and rcoilref carry no current.
itank    b     a     dc 0 ac 1
ls       a     mid   3n
rs       mid   b     3
ct       a     b     1.4p
rt       a     b     1k
gneg     a     b     a b -4m
rref     b     0     1meg

icoil    coiln coilp dc 0 ac 1
lcoil    coilp cmid  3n
rcoil    cmid  coiln 3
rcoilref coiln 0     1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 401 1.5e9 3.5e9
let tank = 1 / (v(a) - v(b))
let coil = 1 / (v(coilp) - v(coiln))
let tank_g = real(tank)
let tank_b = imag(tank)
let coil_g = real(coil)
wrdata rlc_margin.dat tank_g tank_b coil_g
.endc
.end
