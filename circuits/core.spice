* ------------------------------------------------------------------------------
* core.spice   pair, tail and tank
* ------------------------------------------------------------------------------

.subckt core tankp tankn tap vbp vboost wake vctrl vvar b0 b1 b2 vdd vss

xpair tankp tankn vss pair
xtail vdd vss vbp vboost wake tap tail
* The varactor gates are named at this level, so that benches reach them by
* the same path in the schematic and in the extracted netlist.
xtank tankp tankn gatep gaten vctrl vvar wake b0 b1 b2 vdd vss tank

.ends core
