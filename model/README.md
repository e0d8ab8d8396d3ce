# NatTankVCO real-number model

`nattankvco.sv` is a behavioural SystemVerilog view of the VCO for the
simulation of a synthesizer's PLL. It computes the frequency from the band code
and Vctrl, the tank amplitude, the wake-up after enable and the accumulated
jitter, and it clocks outp and outn from delays. It has real ports, delays and
a random generator, so it is not synthesisable and is meant for simulation
alone.

## 1 Use

The parameters of one corner sit in the package `nattankvco_corner`, one file a
corner in `corners/` (`nattankvco_tt.sv`, `nattankvco_ss_cold.sv`,
`nattankvco_ff_hot.sv`), each written by the model bench's fit and copied here
by `make model-corners`, which names the command and the commit in the file's
banner. Exactly one corner file is compiled, ahead of the model:

```
iverilog -g2012 model/corners/nattankvco_tt.sv model/nattankvco.sv pll.sv
```

The model runs at a time unit of 1 ns and a precision of 1 fs.

## 2 Ports and parameters

The ports are listed below.

| Port | Direction | Type | Function |
|---|---|---|---|
| pd | input | logic | power-down, high is off |
| band | input | logic [2:0] | bank code b2 b1 b0, a higher code lowers the frequency |
| vctrl | input | real | control voltage in V, a higher voltage lowers the frequency |
| outp, outn | output | logic | differential buffer clock, both low while powered down or before the tank can clock |
| amplitude | output | real | differential tank amplitude in V peak |

The module parameters are listed below.

| Parameter | Default | Function |
|---|---|---|
| SEED | 24400 | seed of the jitter's random walk |
| JITTER_COEFFICIENT_S | the corner's value | accumulated jitter variance per second of interval |

## 3 Behaviour

The tank capacitance is the fixed part, plus the band code times the bank step,
plus the varactor pair's C-V curve, which is a tanh about its centre voltage.
The frequency is 1 / (2 pi sqrt(L C)) and is taken again at every half period,
so a change of band or vctrl acts within half a cycle.

The final amplitude is (2 / pi) Itail Rp, limited by the headroom. After pd
falls, nothing grows until the wake pulse and the residual tail settling have
passed; the settling is negative where the boosted tail starts the growth
inside the pulse, as it does on the transistors. The envelope then rises from
the start amplitude towards the final amplitude with the growth time constant,
as in a van der Pol oscillator. outp and outn toggle once the envelope reaches
the least amplitude that the buffer turns into a clock. A rising pd clears both
outputs and the amplitude at once, and the next enable starts the wake-up
again, however short the power-down was.

The timing error is a random walk. Each half period T/2 adds a Gaussian
increment of variance JITTER_COEFFICIENT_S times T/2, so the jitter accumulated
over an interval grows with its square root. The coefficient is L(df) df^2 /
f0^3, with L the linear phase noise at offset df from the carrier f0. Edge
times are accumulated as reals in seconds, so increments far below the 1 fs
time precision are kept.

## 4 Verification

`make model-test` lints the model with Verilator and runs `nattankvco_tb.sv` in
Icarus on every corner file in `MODEL_CORNERS`: by default the hand-written test
corner `tests/cases/model_corner_tt.sv` and the three fitted corners in
`corners/`. The testbench ends with `PASS`, or
with `FAIL:` and the first reason followed by the simulator's fatal message and
a non-zero exit. Its checks are listed below.

| Check | Pass condition |
|---|---|
| reset | no unknown outp, outn or amplitude at any change or 0.1 ns sample after pd is first asserted |
| power-down | outputs and amplitude zero 1 fs after pd rises, and no edge while pd stays high as band and vctrl move |
| wake-up | first edge and 90 % of the final amplitude within 200 ns of enable and not before growth starts, also after a 50 ps power-down |
| amplitude | settled amplitude within 0.1 % of the equation |
| band order | frequency rises at every step of the code from 7 to 0 at 0.9 V |
| tuning | frequency falls at every 0.1 V step of vctrl from 0.3 to 1.5 V at bands 0, 3 and 7 |
| frequency | every frequency above, the mean period of outp over 100 ns, within 0.1 % of the equation |
| jitter growth | rms timing error over 100 periods within 2 +- 0.2 times that over 25 periods |
| jitter size | variance over 25 periods within 15 % of the coefficient times the interval |

The frequency is read from the rising edges of outp, never from a signal inside
the model. The jitter checks run 64 copies of the model with different seeds and
a coefficient of 1e-18 s, so that the walk stands well clear of the time
precision. A growth linear in the interval gives a ratio of 4 and no growth a
ratio of 1, and both fail.

The lint waivers in `nattankvco.vlt` each carry their reason. Every corner file
declares the package `nattankvco_corner`, which Verilator expects in a file of
that name. The lint cannot see that `$dist_normal` reads its seed, and the
scheduler's computed delays are never zero.
