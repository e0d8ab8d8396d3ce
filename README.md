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

The table below gives each row's worst figure over the corners tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C) and, for the
mismatch rows, over ten fixed-seed samples at tt. Every figure is from the
schematic, as printed by `signoff run signoff/nattankvco.toml` and
`signoff run signoff/nattankvco_core.toml` in the CI run of `.ci/run` on a
clean clone. Rows that are not met stand in `signoff/pending` with their
reason. The phase noise is an estimate from .noise densities at the bias point
and a 16-phase ISF from charge injection, which ignores cyclostationary noise.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| function_typical | 2400 to 2483.5 MHz at tt | 2451.1 MHz | tt | met |
| function_corners | 2200 to 2700 MHz | 2335.9 to 2575.4 MHz | ss_cold, ff_hot | met |
| band_coverage | margin at least 0 MHz | 5.55 MHz | ss_cold | met |
| amplitude | at least 0.7 V peak | 1.091 V | ff_hot | met |
| amplitude_mismatch | at least 0.7 V peak | 1.297 V | tt, sample 4 | met |
| symmetry_duty | at most 2 % | 0.407 % | tt, sample 4 | met |
| symmetry_amplitude | at most 5 % | 2.266 % | tt, sample 9 | met |
| startup | at most 200 ns | 54.68 ns | ss_cold | met |
| phase_noise_typical | at most -108 dBc/Hz at tt | -123.25 dBc/Hz | tt | met |
| phase_noise | at most -104 dBc/Hz | -119.52 dBc/Hz | ff_hot | met |
| phase_noise_stretch | at most -114 dBc/Hz | -123.25 dBc/Hz | tt | met |
| buffer_swing | at least 300 mVpp | 996.2 mVpp | ff_hot | met |
| power | at most 14 mW at tt | 10.59 mW | tt | met |
| coil_q | 9.5 to 10.5 | 9.99 | tt | met |
| powerdown_current | at most 1 uA | 0.0113 uA | ff_hot, 85 C | met |
| model_agreement | at most 1 % | none | | pending, the model is not built yet |
| core_amplitude | at least 0.7 V peak | 1.251 V on the schematic | ff_hot | pending, the core is not drawn yet |
| tuning_monotonic (project) | 0 folds | 0 folds | every corner | met |
| varactor_gate_stress (project) | at most 1.98 V | 1.959 V | ss_cold | met |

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
make test     # unit tests, the drawn core and its extraction, then signoff run on each configuration
```

`.ci/run` installs the Python packages into `build/venv` and calls `make test`,
then prints `signoff/pending`. `make tail-sweep` records the amplitude against
tail current in `doc/tail_sweep.rst`.

The project needs these tools:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command (`signoff help`); only its last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 | every bench |
| Magic, Netgen and KLayout | drawing, extraction, DRC and LVS of the core |
| sky130A under PDK_ROOT | device models, device generators and rule decks |
| Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest (from PyPI) | measurement code, tests and plots |

## 4 Files

The folders are listed below.

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block: pair, tail, tank, buffer, bias, coil, core and the top level nattankvco |
| layout | `core.tcl`, the Magic script that draws the core from the kit's device generators |
| benches | osc, tuning, varactor, pnoise, pdown, coil and core benches, the synthesizer harness they share, the blocks and benches shared by every configuration (`benches.toml`) and the crossings configuration (`crossings.toml`) |
| measure | measurement code: waveforms, start-up, wake-up, oscillation, tuning, noise, the netlist roles of the noise sources, ISF, phase noise and the coil reduction |
| scripts | the merge of extracted fingers, the corner sweeps, the tail sweep, the varactor plot and the layout picture |
| tests | unit tests of the measurement code and scripts, their cases, and the planted faults |
| signoff | configurations, locked limits and the pending list |
| doc | coil derivation, tank, layout, crossings and mismatch records, plan changes, design review, design failures and the tail sweep |

## 5 Sign-off

`signoff/nattankvco.toml` judges every locked row and the project's rows at
tt, ss_cold and ff_hot, with ten fixed-seed mismatch samples at tt for the
rows that ask for them. Its benches simulate the drawn core, extracted, with
the coil model, the buffer and the bias block attached.
`signoff/nattankvco_core.toml` checks the drawn core itself: DRC, LVS, the
extracted wiring and the row core_amplitude. `make test` first draws the core
(`make layout`) and extracts it (`make extract`). The extraction that the
benches simulate is Magic's netlist with its parallel fingers merged into one
instance each by `scripts/merge_fingers.py`, named by the core's `extracted`
key, so signoff holds it to the schematic and to Magic's capacitance.

Two make targets run outside CI on the extracted core and record their results,
failures included: `make crossings` runs the pdown, osc and tuning benches at
the corner crossings and writes `doc/crossings.rst`, and `make mismatch` runs
the osc and tuning benches in ten samples at ss_cold and ff_hot and writes
`doc/mismatch.rst`. Their rows are the plan's budgets, kept in
`benches/crossings.toml`.

## 6 CI time

The run of `.ci/run` on a clean clone with 8 cores and an empty HOME took
1465 s of wall time (24 min 25 s), of which 1115 s went to the spec check of
`signoff/nattankvco.toml` and 271 s to its planted fault. The table below
gives each bench's CPU time in that run, summed over its corners and samples.
CPU time was read once a second from each ngspice and Python process in the
bench's run folder, so each process may be short by up to one second, and a
process that ended within a second was not seen.

| Bench | Runs | CPU time |
|---|---|---|
| osc | tt, ss_cold, ff_hot and 10 mismatch samples at tt | 57.2 min (4.3 to 4.5 min a run) |
| tuning | tt, ss_cold, ff_hot, 40 points each | 46.0 min (14.8 to 16.3 min a corner) |
| pnoise | tt, ss_cold, ff_hot | 16.0 min (5.2 to 5.4 min a corner) |
| tail_filter_units fault | osc at tt, ss_cold and ff_hot | 13.2 min |
| core | tt, ss_cold, ff_hot | 1.6 min |
| pdown | tt, ss_cold and ff_hot at 85 C | about 1 s |
| coil | tt | not seen, under 1 s |
| unit tests | pytest | 13.4 s of wall time |

The whole run used 135 min of user CPU time. The tuning bench is the longest
single run, so `signoff/nattankvco.toml` gives it a time-out of 40 minutes.
