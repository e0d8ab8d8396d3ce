* ------------------------------------------------------------------------------
* harness.spice   synthesizer drive and divider load
* ------------------------------------------------------------------------------

* The deck sets band (0 to 7) and tune (vctrl source, V) as parameters.
.subckt harness supply pdsource
xdut   supply 0 ibias pd vctrl b2 b1 b0 outp outn nattankvco

* reference sink, on in power-down too
isink  ibias 0 100u
rsink  ibias 0 1meg

* logic pins through 1 kOhm
rpd    pdsource pd 1k
vbit2  bit2 0 {vdd * floor(band / 4)}
vbit1  bit1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vbit0  bit0 0 {vdd * (band - 2 * floor(band / 2))}
rb2    bit2 b2 1k
rb1    bit1 b1 1k
rb0    bit0 b0 1k

* loop filter series resistance
vtune  tune 0 {tune}
rtune  tune vctrl 10k

* divider input gate and wiring on each output
xloadp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
cloadp outp 0 10f
cloadn outn 0 10f
.ends harness
