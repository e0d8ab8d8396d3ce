Resistor ladder noise case
* ------------------------------------------------------------------------------
* noise_ladder.sp   resistor ladder with a known input-referred noise
* ------------------------------------------------------------------------------

Iin 0 a dc 0 ac 1
R1  a 0 1k
R3  a b 2k
R4  b 0 2k
C1  a 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(a) Iin dec 10 100k 1G 1
setplot noise1
wrdata noise_ladder.dat all
.endc
.end
