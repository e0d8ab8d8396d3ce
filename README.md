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

The table below gives each row's figure at the four locked corners, tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 85 C) and
ff_hot (ff, 1.98 V, 85 C), high-resistance passives at the two slow corners
and low at ff_hot, and for the mismatch rows the worst of ten fixed-seed
samples at tt. The figures were printed by `signoff sim` of each bench at
each corner on the extraction of the commit that section 6's CI run names,
and that CI run's `signoff run` gave the same verdict on every row. Every
figure is from the extracted core with the coil model, the buffer and the
bias block on their schematics, except coil_q (the coil model alone) and
model_agreement (the real-number model against the extracted core's
transistors). The extraction is Magic's netlist with its parallel fingers
merged, each MOS's gate resistance added and each varactor's channel fitted
over Vctrl by `make extract` (section 5). signoff's own lines say "on the
schematic" for these runs, because the coil, buffer and bias stay
schematics; the core in every run is the project's extraction. "none" means
that the bench gave no figure at that corner, and every row that is not met
stands in `signoff/pending` with its reason. The phase noise is an estimate
from .noise densities at the bias point and a 16-phase ISF from charge
injection, which ignores cyclostationary noise.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_typical | 2400 to 2483.5 MHz at tt | 2443.1 MHz | | | | met |
| function_corners | 2200 to 2700 MHz | 2443.1 MHz | 2371.5 MHz | none | none | pending, no oscillation at ss_hot and ff_hot |
| band_coverage | margin at least 0 MHz | none | none | none | none | pending, unsettled tuning points at every corner |
| amplitude | at least 0.7 V peak | none | none | none | none | pending, as band_coverage |
| amplitude_mismatch | at least 0.7 V peak | 0.3332 V (sample 5) | | | | pending |
| symmetry_duty | at most 2 % | 1.812 % (sample 5) | | | | met |
| symmetry_amplitude | at most 5 % | 3.213 % (sample 9) | | | | met |
| startup | at most 200 ns | none (0.352 V settled) | 54.63 ns | none | none | pending |
| phase_noise_typical | at most -108 dBc/Hz at tt | -110.01 dBc/Hz | | | | met |
| phase_noise | at most -104 dBc/Hz | -110.01 dBc/Hz | -117.51 dBc/Hz | none | none | pending |
| phase_noise_stretch | at most -114 dBc/Hz at tt | -110.01 dBc/Hz | | | | stretch, missed |
| buffer_swing | at least 300 mVpp | none | none | none | none | pending, as band_coverage |
| power | at most 14 mW at tt | 10.47 mW | | | | met |
| coil_q | 9.5 to 10.5 at tt | 9.99 | | | | met |
| powerdown_current | at most 1 uA at 85 C | 0.0019 uA | 0.0013 uA | 0.0013 uA | 0.0034 uA | stretch, met |
| model_agreement | at most 1 % | 0.3003 % | 0.3316 % | none | none | pending, no oscillation to fit at ss_hot and ff_hot |
| core_amplitude | at least 0.7 V peak | 0.3774 V | 0.7715 V | 0 V | 2.1 nV | pending (drawn core, DRC and LVS clean) |
| tuning_monotonic (project) | 0 folds | none | none | none | none | pending, as band_coverage |
| varactor_gate_stress (project) | at most 1.98 V | none | none | none | none | pending, as band_coverage |
| band_span (project) | at least 160 MHz | none | none | none | none | pending, as band_coverage |
| band_coverage_margin (project) | at least 20 MHz | none | none | none | none | pending, as band_coverage |
| kvco_channel (project) | at most 300 MHz/V | none | none | none | none | pending, as band_coverage |
| wake_settling (project) | at most 3 % | 49.22 % | 4.555 % | none | none | pending |
| wake_settling_mismatch (project) | at most 3 % | 54.99 % (sample 2) | | | | pending |
| wake_frequency (project) | at most 0.1 % | 0.1159 % | 0.1146 % | none | none | pending |
| wake_frequency_mismatch (project) | at most 0.1 % | 0.1263 % (sample 7) | | | | pending |
| startup_margin (project) | gm Rp / 2 at least 2 | 0.881 | 0.923 | 0.637 | 0.844 | pending |
| coil_loss_share (project) | at least 75 % | 27.2 % | 63 % | none | none | pending |
| varactor_channel_fit (project) | at most 20 % | 350.64 % | 4391.01 % | 60.28 % | 51.16 % | pending |
| varactor_q_inversion (project) | at least 40 | 0.689 | 0.615 | 0.547 | 0.793 | pending |
| varactor_q_worst (project) | at least 12 | 0.689 | 0.615 | 0.547 | 0.793 | pending |

The tuning bench runs all 40 points at every corner and prints each with its
settling. It gives no figure while any point is unsettled: at tt 23 points
are unsettled, 14 of them without oscillation (every band at 1.5 V among
them), at ss_cold 15 (5), at ss_hot 38 (25) and at ff_hot 28 (16).

The tank was drawn and centred on an extraction without gate resistance,
where every row but wake_frequency_mismatch was met at tt, ss_cold and
ff_hot (CI on commit 1cf7c93). Its varactors are 50 um fingers at L 0.35 um,
a low-threshold and a standard device on each gate, with 54 Ohm of gate poly
and contacts a side. The pair's fingers, contacted at one end each, carry
198.7 Ohm a device. The channel fit then adds the loss of the varactors'
C-V transition, which the earlier annotation at full inversion hid: at tt
the standard device's finger needs 1865 Ohm small-signal at 0.9 V against
24 Ohm at 1.5 V, and at L 0.35 um the switched model's loss in the
transition exceeds what a series resistance can give (design failures,
section 26). With both, the oscillator runs at 0.352 V at tt (0.429 V on
the full-inversion annotation) and not at all at ss_hot and ff_hot at band 4
and 0.9 V, and the whole Q of one varactor finger is 0.55 to 0.79. The
redesign of the tank for these losses is the next step; the rows above are
its starting point. phase_noise_typical is met at tt with -110.01 dBc/Hz,
against -104.71 on the full-inversion annotation; the cause of that change
was not traced, and the phase-noise rows at the other corners stay pending.

The planted faults were run by `signoff run` in the CI run. None of the
three of the oscillator's configuration can be caught while the tank is
unchanged, because each one's row already misses without it (model_agreement
for bank_bit_order, wake_settling for boost_diode_units and startup for
tail_filter_units), so all three stand in `signoff/pending`. The slips still
move their rows in that run: bank_bit_order takes model_agreement to
2.9588 % at tt and 3.0983 % at ss_cold (0.3003 and 0.3316 % without it), and
boost_diode_units takes wake_settling to 598.6 % at tt and 166.5 % at
ss_cold (49.22 and 4.555 % without it). On the extraction without gate
resistance bank_bit_order was caught with 2.49 to 2.85 % and
boost_diode_units with 91 to 121 % (CI on commit 1cf7c93). pair_cross_via
is caught by the core's LVS.

The drawn core is 186.8 um by 232.3 um, 43392 um2 (core.area_um2 of the
LVS), with 2113 fF of extracted wiring. With the coil and its fill keep-out
(273 um plus 20 um a side, 313 um square, 97969 um2) the block takes
141361 um2.

The sweeps outside CI were made before the gate resistance entered the
extraction and before the bank's unit cells. At the crossings with hot,
high-resistance passives the oscillator ran at 0.63 to 0.71 V, flat after
about 60 ns, because the tank lost more than the tail replaced; at the cold
low-passive crossings the coverage margin fell to 15.1 MHz, and the wake-up
rows missed at several crossings and mismatch samples. The crossings and
mismatch records and `signoff/pending` give the figures.

The datasheet, `doc/datasheet.rst`, gives the tuning curves, the start-up,
the phase noise against offset, the layout and the model's use and
agreement. Its figures were taken at three corners on the extraction without
gate resistance, as it says.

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
make          # the drawn core and its extraction with gate and channel resistance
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
| `make osc` | runs the osc bench at typical without mismatch samples; it exits non-zero while the rows that it misses stand in `signoff/pending` |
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
| benches | osc, tuning, margin, varactor, branch, pnoise, pdown, coil, model and core benches, the kicked run that the tuning and model benches share, the synthesizer harness they share, the blocks and benches shared by every configuration (`benches.toml`) and the crossings configuration (`crossings.toml`) |
| measure | measurement code: waveforms, start-up, wake-up, oscillation, tuning, the small-signal start-up margin, the varactor finger comparison, noise, the netlist roles of the noise sources, ISF, phase noise, the coil reduction and the model fit |
| scripts | the merge of extracted fingers, the channel fit, the gate and channel resistance of the extraction, the corner sweeps, the tail sweep, the varactor plot, the layout picture and the datasheet's plots |
| tests | unit tests of the measurement code and scripts, their cases, and the planted faults |
| signoff | configurations, locked limits and the pending list |
| doc | the datasheet and its plots, coil derivation, tank, layout, crossings and mismatch records, plan changes, design review, design failures and the tail sweep |

## 5 Sign-off

`signoff/nattankvco.toml` judges every locked row and the project's rows at
tt, ss_cold, ss_hot and ff_hot, with ten fixed-seed mismatch samples at tt for the
rows that ask for them. Its benches simulate the drawn core, extracted, with
the coil model, the buffer and the bias block attached.
`signoff/nattankvco_core.toml` checks the drawn core itself: DRC, LVS, the
extracted wiring and the row core_amplitude. `make test` first draws the core
(`make layout`) and extracts it (`make extract`). The extraction that the
benches simulate is Magic's netlist with its parallel fingers merged into one
instance each by `scripts/merge_fingers.py`, then annotated by
`scripts/gate_resistance.py`, named by the core's `extracted` key, so signoff
holds it to the schematic and to Magic's capacitance.

The kit's MOS models hold no gate resistance and are quasi-static, and the
extraction is capacitance only, so the annotation adds, in series with each
MOS's gate, its gate poly, rho W / (12 n L) for fingers contacted at both
ends and rho W / (3 n L) for one end, and its poly contacts in parallel, and,
in series with each varactor's joined source and drain, its channel. The
contacted ends and the cuts of each finger are read from the drawn cells, and
rho (48.2 Ohm per square) and a contact's 152 Ohm from Magic's technology
file.

A varactor's channel loses most in its C-V transition, where the kit's
quasi-static model shows no loss at all, so the channel is fitted by
`scripts/channel_fit.py` to one finger of the kit's own model with BSIM4's
non-quasi-static switches turned on (`acnqsmod=1 trnqsmod=1` on the M line of
a renamed copy of the kit's subcircuit, written from PDK_ROOT into
`build/extracted/channel_fit/` at each build). Each varactor's gate is held
at its own level, read from an operating point of the whole oscillator, and
the fit is made at every 0.05 V of Vctrl from 0.3 to 1.5 V at the three
processes and three temperatures (-40, 27 and 85 C), which hold the four
locked corners, in two ways:

| Fit | Made by | Used by |
|---|---|---|
| small-signal (`channel_fit=0`) | the series resistance whose gate admittance at 2.44 GHz has the switched finger's real part, from the finger's two-port y parameters | AC and noise runs: margin, the noise runs of osc, pnoise, model and core |
| transient (`channel_fit=1`) | the series resistance that dissipates the switched finger's mean power with the gate driven by a 2.44 GHz sine about its level, at the swing of 0.1 to 0.4 V peak that gives the larger loss, from one run without and one with a first value | transients: osc, tuning, the injections of pnoise, model, core, pdown |

Where the switched finger loses more than any series resistance can give,
the fit takes the resistance of the most loss, and `make extract` names
those points. The channel resistor's value is a plain number with `scale`,
`tc1` and `tc2` expressions of the deck parameters `tune` (the vctrl source)
and `channel_fit`, and of the kit's thin oxide, which tells the processes
apart. The value at each process and temperature of the fit is exact at the
fit's points and linear in Vctrl between them; temperature acts through
`tc1` and `tc2`, because ngspice gives no noise to a resistor whose value
names the temperature. Every deck that holds the core therefore sets `tune`
and `channel_fit`, and a deck that leaves either out fails. The gate resistors
follow the kit's poly and licon corner parameters in the same way. Every
resistor is a plain element, so it makes thermal noise, and the pnoise bench
counts each with its device. `make extract` writes the fit to
`build/extracted/channel_fit.log` and every added resistor to
`build/extracted/gate_resistance.log`, and prints the largest of each
model.

Two make targets run outside CI on the extracted core and record their results,
failures included: `make crossings` runs the pdown, osc and tuning benches at
the corner crossings and writes `doc/crossings.rst`, and `make mismatch` runs
the osc and tuning benches in ten samples at ss_cold and ff_hot and writes
`doc/mismatch.rst`. Their rows are the plan's budgets, kept in
`benches/crossings.toml`.

## 6 CI time

The run of `.ci/run` on a clean clone of commit 5d8e9bb, with 8 cores, an
empty HOME and nothing else running, took 1364 s of wall time (22 min 44 s)
and 122.2 min of CPU (user and system), and exited 0: 391 unit tests passed,
the model's testbench passed, and both configurations ended SIGNOFF OPEN,
every failure on the pending list. A machine of 2 cores takes at least half
of that CPU time in wall time, so CI must stay within 150 CPU minutes to end
within 120 minutes there.

The table below gives every line of that run with the CPU of one run, from
`/usr/bin/time` around `signoff sim CONFIG BENCH --corner CORNER --samples 0`
on the same netlists, four runs at a time beside a `signoff sim` of the osc
bench with ten samples, four at a time, which gives the samples' line. A
fault's reruns are counted with the CPU of the unfaulted runs. The tuning
bench now runs every point whatever the others do, so its line no longer
depends on whether the tank oscillates; the osc, pnoise and model runs still
stop early at ss_hot and ff_hot, where the present core does not oscillate,
and would take about as long as at tt there (osc 190 to 232 s, pnoise 182 to
231 s, model 137 to 160 s), about 6 CPU minutes more in all with the faults.

| Line | Runs | CPU a run (s) | CPU (min) |
|---|---|---|---|
| osc at the four corners | 4 | 190, 232, 186, 205 | 13.6 |
| osc, mismatch samples at tt | 10 | 190 | 31.7 |
| osc for the fault boost_diode_units | 4 | as osc | 13.6 |
| tuning | 4 | 214, 219, 194, 225 | 14.2 |
| pnoise | 4 | 182, 231, 87, 186 | 11.4 |
| model | 4 | 137, 160, 125, 156 | 9.6 |
| model for the fault bank_bit_order, after `make extract` | 4 | as model, and 230 for the extraction | 13.4 |
| varactor | 4 | 35, 32, 33, 33 | 2.2 |
| margin | 4 | 10.6, 10.6, 10.1, 11.9 | 0.7 |
| pdown and coil | 4 and 1 | 5.2 to 6.2, 1.8 | 0.4 |
| fault tail_filter_units | 0 | signoff refuses the patched extraction before any run | 0 |
| core bench (`nattankvco_core`) | 4 | 47, 60, 45, 40 | 3.2 |
| DRC, LVS, pex and the fault pair_cross_via | | under 30 s in all | 0.5 |
| unit tests, model lint and testbench, layout | | 44, 13 and 1.5 | 1.0 |
| extraction with the channel fit (`make extract`) | 1 | 230 | 3.8 |
| all lines | | | 123.3 |

The corners are tt, ss_cold, ss_hot and ff_hot in that order. The lines add
up to 123.3 min against the 122.2 min that the whole run took, installs
included, because one run's CPU time moves by a few per cent with the load
beside it. The channel fit is most of the extraction's time: 9 processes and
temperatures, each with an operating point of the oscillator, a small-signal
run and two transients of every varactor class over the window. The osc
bench runs its settled and start-up transients of 240 and 620 ns in every
sample, because the wake-up rows compare a sample with itself, so its ten
samples are the largest line. Each planted fault reruns its row's bench at
every corner, and each is aimed at the bench that holds its row:
boost_diode_units needs the osc bench's start-up run, and bank_bit_order the
model bench, whose agreement is the model's own figure. The plan's budget of
3 CPU minutes for an osc run is not met at ss_cold (232 s) and at ff_hot
(205 s), and stands in `signoff/pending`.
