# NatTankVCO

NatTankVCO is a 2.4 GHz LC voltage-controlled oscillator hard block for the
synthesizer of a short-range radio, in SKY130 at 1.8 V. A cross-coupled NMOS
pair restores the losses of a centre-tapped coil and a tank of AC-coupled pfet
varactors and a 3-bit MIM bank. A PMOS mirror feeds the coil's centre tap
through a slow RC noise filter, which a wake pulse bypasses at enable. A
resistively loaded differential buffer drives the divider. The coil is a
layout-aware lumped three-port model placed outside the core (see
`doc/coil.rst`), so transients run without an S-parameter file.

```
              vdd
               |
ibias --[bias]-+- vbp ---[tail: PMOS mirror, gate RC filter, wake bypass]---+ tap
 pd   ---|     +- wake ------------------^                                  |
         |     +- vvar ---------------------+                     +---------+---------+
         +------ vbn ----------+            |                     |  coil (lumped)    |
                               |            |                     |  outside the core |
vctrl -------------------[tank: AC-coupled varactors]             |                   |
b2 b1 b0 ----------------[tank: 3-bit MIM bank, nfet switches]--tankp --------------tankn
                               |                                  |                   |
                               |                         [pair: cross-coupled NMOS, sources on vss]
                     [buffer: AC-coupled inputs, diff pair, poly loads] --> outp, outn --> divider
```

## 1 Results

The table below gives each locked row at the typical corner (tt, 1.8 V, 27 C)
from the schematic, as printed by `signoff run signoff/nattankvco.toml` in CI.
Rows that are not met stand in `signoff/pending` with their reason. The phase
noise is an estimate from .noise densities at the bias point and a 16-phase
ISF from charge injection, which ignores cyclostationary noise.

RESULTS_TABLE

## 2 Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 100 uA sunk by the reference, on in power-down too |
| pd | input | power-down, high asserted |
| vctrl | input | tuning voltage, 0.3 to 1.5 V, through the loop filter's 10 kOhm |
| b2, b1, b0 | input | band code, each set bit adds bank capacitance (code 0 is the highest band) |
| outp, outn | output | buffered differential output into the divider's input gate |

## 3 Running it

Two commands set up and run the project on a fresh machine with the tools
below installed:

```
make          # the osc bench at typical, through signoff sim
make test     # unit tests, then signoff run on each configuration
```

`.ci/run` installs the Python packages into `build/venv` and calls `make test`,
then prints `signoff/pending`. `make tail-sweep` records the amplitude against
tail current in `doc/tail_sweep.rst`.

The project needs these tools:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command (`signoff help`); only its last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 | every bench |
| sky130A under PDK_ROOT | device models |
| Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest (from PyPI) | measurement code, tests and plots |

## 4 Files

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block: pair, tail, tank, buffer, bias, coil, core and the top level nattankvco |
| benches | osc, tuning, pnoise, pdown, coil and core benches, and the synthesizer harness they share |
| measure | measurement code: waveforms, start-up, oscillation, tuning, noise, ISF, phase noise and the coil reduction |
| tests | unit tests of the measurement code, their cases, and the planted faults |
| signoff | configurations, locked limits and the pending list |
| doc | coil derivation, plan changes, design review, design failures and the tail sweep |

## 5 Sign-off

`signoff/nattankvco.toml` judges every locked row on the schematic at tt,
ss_cold and ff_hot, with ten fixed-seed mismatch samples at tt for the rows
that ask for them. `signoff/nattankvco_core.toml` holds the drawn core's row;
the core is not drawn yet, so that row runs on the schematic and is pending.

CI_TIMES
