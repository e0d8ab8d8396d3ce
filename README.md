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
extracted core (the merged extraction of the drawn core) with the coil model,
the buffer and the bias block on their schematics, except coil_q (the coil
model alone) and model_agreement (the real-number model against the extracted
core's transistors). The figures were printed by the runs that
`doc/datasheet.rst` lists in its section 3, at commit e6a1a29, bench by
bench: `signoff sim signoff/nattankvco.toml BENCH --corner CORNER` for osc,
tuning, pnoise, pdown and model, and `signoff run
signoff/nattankvco_core.toml` for core_amplitude. signoff's own lines say "on
the schematic" for these runs, because the coil, buffer and bias stay
schematics; the core in every run is the project's extraction. Rows that are
not met stand in `signoff/pending` with their reason. One run of `.ci/run` on
a clean clone of commit 1cf7c93, which differs from e6a1a29 in documents,
the fitted corners' banners and a rewrite of the model bench that leaves its
deck unchanged, printed the same figure for every row. The phase noise is an
estimate from .noise densities at the bias point and a 16-phase ISF from
charge injection, which ignores cyclostationary noise.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| function_typical | 2400 to 2483.5 MHz at tt | 2423.7 MHz | tt | met |
| function_corners | 2200 to 2700 MHz | 2354.8 to 2506.3 MHz | ss_cold, ff_hot | met |
| band_coverage | margin at least 0 MHz | 36.66 MHz | ff_hot | met |
| amplitude | at least 0.7 V peak | 1.150 V | tt | met |
| amplitude_mismatch | at least 0.7 V peak | 1.287 V | tt, sample 7 | met |
| symmetry_duty | at most 2 % | 0.348 % | tt, sample 6 | met |
| symmetry_amplitude | at most 5 % | 3.698 % | tt, sample 6 | met |
| startup | at most 200 ns | 53.57 ns | ff_hot | met |
| phase_noise_typical | at most -108 dBc/Hz at tt | -117.89 dBc/Hz | tt | met |
| phase_noise | at most -104 dBc/Hz | -117.89 dBc/Hz | tt | met |
| phase_noise_stretch | at most -114 dBc/Hz | -117.89 dBc/Hz | tt | met |
| buffer_swing | at least 300 mVpp | 1030.2 mVpp | ff_hot | met |
| power | at most 14 mW at tt | 10.62 mW | tt | met |
| coil_q | 9.5 to 10.5 | 9.99 | tt | met |
| powerdown_current | at most 1 uA | 0.0034 uA | ff_hot, 85 C | met |
| model_agreement | at most 1 % | 0.445 % | ss_cold | met |
| core_amplitude | at least 0.7 V peak | 1.305 V | | met (drawn core, DRC and LVS clean) |
| tuning_monotonic (project) | 0 folds | 0 folds | every corner | met |
| varactor_gate_stress (project) | at most 1.98 V | 1.761 V | ss_cold | met |
| band_span (project) | at least 160 MHz | 166.1 MHz | ss_cold | met |
| band_coverage_margin (project) | at least 20 MHz | 36.66 MHz | ff_hot | met |
| kvco_channel (project) | at most 300 MHz/V | 276.9 MHz/V | ss_cold | met |
| wake_settling (project) | at most 3 % | 1.975 % | ff_hot | met |
| wake_settling_mismatch (project) | at most 3 % | 1.715 % | tt, sample 7 | met |
| wake_frequency (project) | at most 0.1 % | 0.0730 % | ss_cold | met |
| wake_frequency_mismatch (project) | at most 0.1 % | 0.1469 % | tt, sample 9 | pending, 2 of 10 samples over |

The tuning bench reads its points while vctrl is still recovering through
the loop filter, so the tuning rows above may read 0.3 to 0.7 % high in
frequency; this stands in `signoff/pending` as tuning_vctrl_window.

The planted faults were run by `signoff run` in that CI run.
bank_bit_order swaps the b1 and b2 switch gates in a copy of the tank and the
drawn core, and model_agreement caught it with 2.49 to 2.85 % at the three
corners. boost_diode_units was caught by wake_settling (91 to 121 %) and
pair_cross_via by the core's LVS. tail_filter_units cannot reach the drawn
core's extraction, and stands in `signoff/pending`.

The drawn core is 186.8 um by 232.3 um, 43392 um2 (core.area_um2 of the
LVS), with 2113 fF of extracted wiring. With the coil and its fill keep-out
(273 um plus 20 um a side, 313 um square, 97969 um2) the block takes
141361 um2.

The sweeps outside CI found more: at the crossings with hot, high-resistance
passives the oscillator barely starts, at the cold low-passive crossings the
coverage margin falls to 15.1 MHz, and the wake-up rows miss at several
crossings and mismatch samples. The crossings and mismatch records and
`signoff/pending` give the figures; they were made on the bank before its
unit cells.

The datasheet, `doc/datasheet.rst`, gives every figure at each corner, the
tuning curves, the start-up, the phase noise against offset, the layout and
the model's use and agreement.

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
make          # the drawn core and its extraction, then the osc bench at typical without mismatch samples
make test     # unit tests, the drawn core and its extraction, then signoff run on each configuration
```

`.ci/run` installs the Python packages into `build/venv` and Icarus Verilog
and Verilator where the image has none, calls `make test`, then prints
`signoff/pending`. `make test` runs, in order, the unit tests, the model's
lint and self-checking testbench (`make model-test`) and both sign-off
configurations. Other targets:

| Target | What it does |
|---|---|
| `make model-test` | lints `model/nattankvco.sv` with Verilator and runs its testbench in Icarus on the test corner and the three fitted corners |
| `make model-corners` | runs the model bench at tt, ss_cold and ff_hot and copies each fitted package into `model/corners/`, with the command and commit in its banner |
| `make datasheet-plots` | runs the tuning bench and the osc, pnoise and pdown benches at the three corners and draws the datasheet's plots and the layout picture |
| `make layout-png` | draws `doc/core_layout.png` from the drawn core |
| `make tail-sweep` | records the amplitude against tail current in `doc/tail_sweep.rst` |

A PLL designer compiles one fitted corner ahead of the model and the loop's
own sources, for example with Icarus:

```
iverilog -g2012 model/corners/nattankvco_tt.sv model/nattankvco.sv pll.sv
```

The model's ports are those of the block (vctrl as a real in volts, the band
code as logic [2:0], pd, outp and outn as logic, and the tank amplitude as a
real); `model/README.md` gives its equations, parameters and checks.

The project needs these tools:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command (`signoff help`); only its last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 | every bench |
| Magic, Netgen and KLayout | drawing, extraction, DRC and LVS of the core |
| sky130A under PDK_ROOT | device models, device generators and rule decks |
| Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest (from PyPI) | measurement code, tests and plots |
| Icarus Verilog and Verilator | the model's testbench, lint and the model bench's agreement runs |

## 4 Files

The folders are listed below.

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block: pair, tail, tank, buffer, bias, coil, core and the top level nattankvco |
| layout | `core.tcl`, the Magic script that draws the core from the kit's device generators |
| model | `nattankvco.sv`, the real-number SystemVerilog model; its self-checking testbench; the agreement testbench of the model bench; the fitted corners in `corners/` (generated by the model bench); its README |
| benches | osc, tuning, varactor, pnoise, pdown, coil, model and core benches, the synthesizer harness they share, the blocks and benches shared by every configuration (`benches.toml`) and the crossings configuration (`crossings.toml`) |
| measure | measurement code: waveforms, start-up, wake-up, oscillation, tuning, noise, the netlist roles of the noise sources, ISF, phase noise, the coil reduction and the model fit |
| scripts | the merge of extracted fingers, the corner sweeps, the tail sweep, the varactor plot, the layout picture and the datasheet's plots |
| tests | unit tests of the measurement code and scripts, their cases, and the planted faults |
| signoff | configurations, locked limits and the pending list |
| doc | the datasheet and its plots, coil derivation, tank, layout, crossings and mismatch records, plan changes, design review, design failures and the tail sweep |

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

The run of `.ci/run` on a clean clone of commit 1cf7c93, with 8 cores, an
empty HOME and nothing else running, took 1534 s of wall time (25 min 34 s)
and 132 min of user CPU, and exited 0. The spec group of
`signoff/nattankvco.toml` took 917 s and its faults 478 s. The run before the
model bench and the fault bank_bit_order, on commit 3bb5013, took 1282 s
while it shared the machine with a sweep. The table below gives
one run of each bench at tt on the extracted core, from the shell's `time`
or `/usr/bin/time` around `signoff sim signoff/nattankvco.toml BENCH
--corner tt` (`--samples 0` for osc), against the plan's CPU budget. The
osc, tuning and pnoise figures come from drawings before the bank's unit
cells, whose netlists differ only in the bank and the fixed MIM; the core
figure comes from a scratch run of the core bench on an earlier drawing.

| Bench | User CPU at tt | Budget |
|---|---|---|
| osc | 220 s | 180 s (not met, in `signoff/pending`) |
| tuning | 410 s (376 s at ff_hot, 384 s at ss_cold) | 480 s |
| pnoise | 219 s | 300 s |
| model | 175 s, at commit e6a1a29 | 180 s |
| core | 39.6 s (the CI run's spec check of the core took 43 s of wall time for three corners) | 60 s |
| pdown, coil | about 1 s each | |

The configuration runs osc 13 times (three corners and ten samples) and 3
more times for the fault boost_diode_units, tuning and pnoise 3 times each,
and model 3 times and 3 more times for the fault bank_bit_order.
