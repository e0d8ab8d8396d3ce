* ------------------------------------------------------------------------------
* core.spice   pair, tail and tank with estimated wires
* ------------------------------------------------------------------------------

.subckt core tankp tankn tap vbp vboost wake vctrl vvar b0 b1 b2 vdd vss

xpair tankp tankn vss pair
xtail vdd vss vbp vboost wake tap tail
xtank tankp tankn vctrl vvar wake b0 b1 b2 vdd vss tank

* ------------------------------------------------------------------------------
* Estimated wires
* ------------------------------------------------------------------------------

* tank straps, about 150 um of met4 a side between pair, bank and varactors
cwiretankp tankp vss 25f
cwiretankn tankn vss 25f

* tap strap from the tail to the coil lead-in
cwiretap   tap   vss 30f

* control and bias routes
cwirevctrl vctrl vss 20f
cwirevbp   vbp   vss 15f

.ends core
