* ------------------------------------------------------------------------------
* nattankvco.spice   oscillator top level with coil and buffer
* ------------------------------------------------------------------------------

.subckt nattankvco vdd vss ibias pd vctrl b2 b1 b0 outp outn

xcore   tankp tankn tap vbp vboost wake vctrl vvar b0 b1 b2 vdd vss core
xcoil   tankp tankn tap vss coil
xbuffer tankp tankn outp outn vbn vdd vss buffer
xbias   ibias pd vbp vboost vbn vvar wake vdd vss bias

* ------------------------------------------------------------------------------
* Estimated wires
* ------------------------------------------------------------------------------

* buffer taps on the tank, about 60 um of met3 a side
cwirebufp tankp vss 8f
cwirebufn tankn vss 8f

* outputs to the divider edge, about 100 um of met2
cwireoutp outp  vss 12f
cwireoutn outn  vss 12f

* bias routes from the bias block to the core
cwirevbp  vbp   vss 20f
cwirevboost vboost vss 20f
cwirevvar vvar  vss 15f
cwirewake wake  vss 10f
cwirevbn  vbn   vss 10f

.ends nattankvco
