.. ------------------------------------------------------------------------------
.. datasheet.rst   NatTankVCO datasheet
.. ------------------------------------------------------------------------------

=====================
NatTankVCO datasheet
=====================

1 Description
=============

NatTankVCO is a 2.4 GHz LC voltage-controlled oscillator hard block for the
synthesizer of a short-range radio transceiver, in SKY130 at 1.8 V. Its
drawing without the gate resistance covers the 2400 to 2483.5 MHz channel in
eight bands with Vctrl between 0.3 and 1.5 V at the three corners of section
3, drives a divider's input gate with a differential clock of about 1 Vpp, and
wakes from power-down within about 55 ns. With that resistance the block does
not yet do so: it misses its start-up at tt and does not oscillate in band 4
at Vctrl 0.9 V at ss_hot and ff_hot (section 3 and ``signoff/pending``).

A cross-coupled NMOS pair restores the losses of a centre-tapped coil. A PMOS
mirror feeds the coil's centre tap through an RC noise filter, which a wake
pulse bypasses at enable. The tank holds AC-coupled inversion-mode pfet
varactors, a 3-bit binary MIM bank with NMOS switches and a fixed MIM. A
resistively loaded differential buffer drives the divider, and a bias block
mirrors the 100 uA reference, makes the wake pulse and holds the varactor gate
bias vvar. The pair, tail and tank form the drawn core. The coil is a
layout-aware lumped three-port model, placed outside the core.

The block diagram is shown below.

::

                vdd
                 |
  ibias --[bias]-+- vbp ----[tail: PMOS mirror, RC filter, wake bypass]---+ tap
  pd    ---|     +- wake --------------------^                            |
           |     +- vvar -----------------+                     +---------+---------+
           +------ vbn ---------+         |                     |   coil (model)    |
                                |         |                     |                   |
  vctrl ------------------------+--[tank: AC-coupled varactors] |                   |
  b2 b1 b0 ---------------------+--[tank: binary MIM bank]----tankp --------------tankn
                                |                               |                   |
                                |                      [pair: cross-coupled NMOS]
                      [buffer: differential, poly loads] --> outp, outn --> divider

2 Pins
======

The pins of the block are listed below.

==========  =========  =====================================================================
Pin         Direction  Function
==========  =========  =====================================================================
vdd, vss    supply     1.62 to 1.98 V
ibias       input      100 uA sunk by the synthesizer's reference, which may stay on in power-down
pd          input      power-down, high asserted
vctrl       input      tuning voltage, 0.3 to 1.5 V, through the loop filter's series resistance
b2, b1, b0  input      band code; each set bit adds bank capacitance, so code 0 is the highest band
outp, outn  output     buffered differential clock into the divider's input gate
==========  =========  =====================================================================

3 Operating conditions
======================

The figures of this datasheet are given at the three corners below, the
specification's typical and outer corners. The passives' corner sets the kit's
resistor and MIM models, and the coil's metal resistance follows the kit's
met5 sheet resistance at that corner.

=======  =======  ==========  ===========  =========================
Corner   Process  Supply (V)  Temperature  Resistors and capacitors
=======  =======  ==========  ===========  =========================
tt       tt       1.80        27 C         typical
ss_cold  ss       1.62        -40 C        high
ff_hot   ff       1.98        85 C         low
=======  =======  ==========  ===========  =========================

Note that every figure of this datasheet was taken before the extraction
carried the gate and channel resistance that ``make extract`` now adds, and
before the corner ss_hot was locked. With that resistance the present tank
misses most rows (the README, section 1, and ``signoff/pending``), so these
figures describe the drawing without its gate resistance, not the block.

The runs behind the figures are listed below. Each ran on the extracted core
(the merged extraction of the drawn core, ``make extract``) with the coil
model, the buffer and the bias block attached, at commit e6a1a29, except the
core's own sign-off, which ran on the same drawing at commit 07fac95, and the
pd cases, which ran on the same drawing and circuits from transient decks
that the project does not keep, since no bench of the project cycles pd.
signoff calls these runs "schematic" because the coil, buffer and bias stay
schematics; the core in each of them is the extraction.

=========  ==========================================================================  ==========
Run        Command                                                                     View
=========  ==========================================================================  ==========
corners    ``signoff sim signoff/nattankvco.toml osc pnoise pdown --corner               extracted
           ss_cold,tt,ff_hot --samples 0`` (``make datasheet-plots``)
tuning     ``signoff sim signoff/nattankvco.toml tuning --corner ss_cold,tt,ff_hot``     extracted
           (``make datasheet-plots``)
mismatch   ``signoff sim signoff/nattankvco.toml osc --corner tt``, ten fixed-seed       extracted
           samples
model      ``signoff sim signoff/nattankvco.toml model --corner CORNER`` at each         extracted
           corner (``make model-corners``), and the fitted model in Icarus               and model
core       ``signoff run signoff/nattankvco_core.toml``                                  extracted
coil       ``signoff sim signoff/nattankvco.toml coil`` at each corner (the coil         coil model
           document, section 2.6)
pd cases   transients at tt in band 4 at Vctrl 0.9 V through 10 kOhm, with pd and the  extracted
           band bits from standard-cell inverters and a divider gate on each output:
           pd taken high in steady oscillation, high for 20 ns and for 1 us, held low
           through a 20 ns vdd ramp, and held high through a 1 us ramp and then taken
           low; and a run of 3 us after enable at reltol 1e-4
=========  ==========================================================================  ==========

4 Electrical characteristics
============================

The table below gives the block's figures over the three corners of section
3. Min and Max are the least and largest figure over the corners, with the
corner that gave it, and Typ is the figure at tt. The frequency, amplitude,
start-up and phase-noise figures are at band 4 and Vctrl 0.9 V, the osc
bench's operating point. The limit is the specification's, or the project's
own row where the specification names none.

====================================  =================  ========  =================  =========================  ========
Parameter                             Min                Typ       Max                Limit                      Run
====================================  =================  ========  =================  =========================  ========
Frequency, band 4, 0.9 V (MHz)        2354.8 ss_cold     2423.7    2506.3 ff_hot      2400 to 2483.5 at tt,      corners
                                                                                      2200 to 2700 elsewhere
Tank amplitude, settled (V peak)      1.311 tt           1.311     1.342 ss_cold      >= 0.7                     corners
Least amplitude, any band (V peak)    1.150 tt           1.150     1.204 ff_hot       >= 0.7                     tuning
Least buffer swing (mVpp)             1030 ff_hot        1124      1229 ss_cold       >= 300                     tuning
Duty-cycle error (%)                  0.005 ff_hot       0.007     0.010 ss_cold      <= 2                       corners
Output amplitude imbalance (%)        0.184 ff_hot       0.235     0.250 ss_cold      <= 5                       corners
Start-up, enable to 90 % (ns)         47.60 tt           47.60     53.57 ff_hot       <= 200                     corners
Wake pulse (ns)                       59.16 ff_hot       60.45     71.49 ss_cold      none                       corners
Wake amplitude error (%)              0.500 tt           0.500     1.975 ff_hot       <= 3                       corners
Wake frequency error (%)              0.0426 tt          0.0426    0.0730 ss_cold     <= 0.1                     corners
Phase noise at 1 MHz (dBc/Hz)         -121.19 ss_cold    -117.89   -117.89 tt         <= -108 at tt, <= -104     corners
With the loop filter (dBc/Hz)         -113.56 ss_cold    -110.84   -110.84 tt         none, shown beside         corners
Least band span (MHz)                 166.1 ss_cold      183.4     187.3 ff_hot       >= 160                     tuning
Coverage margin (MHz)                 36.66 ff_hot       47.22     55.35 ss_cold      >= 20 (>= 0 locked)        tuning
Kvco at the channel (MHz/V)           239.6 ff_hot       261.7     276.9 ss_cold      <= 300                     tuning
Varactor peak Vgs (V)                 1.710 ff_hot       1.727     1.761 ss_cold      <= 1.98                    tuning
Power, running (mW)                   9.31 ss_cold       10.62     11.94 ff_hot       <= 14 at tt                corners
Supply current, power-down, 85 C      0.0013 ss_cold     0.0019    0.0034 ff_hot      <= 1                       corners
(uA)
Model frequency error (%)             0.193 ff_hot       0.225     0.445 ss_cold      <= 1                       model
====================================  =================  ========  =================  =========================  ========

The mismatch run gives the figures of ten fixed-seed samples at tt, listed
below.

====================================  ============  ============  ================
Figure                                Least         Largest       Limit
====================================  ============  ============  ================
Tank amplitude (V peak)               1.287         1.322         >= 0.7
Duty-cycle error (%)                  0.039         0.348         <= 2
Output amplitude imbalance (%)        0.459         3.698         <= 5
Start-up, enable to 90 % (ns)         45.00         47.73         <= 200
Wake amplitude error (%)              0.217         1.715         <= 3
Wake frequency error (%)              0.0323        0.1469        <= 0.1, missed
                                                                  by 2 of 10
====================================  ============  ============  ================

5 Tuning
========

Each band spans Vctrl 0.3 to 1.5 V, and the code selects the band: code 0 is
the highest, and each step of the code adds one bank step. The curves below
are from the tuning run at the three corners, with the channel shaded. The
tuning bench reads each point 25 to 40 ns after its start, while vctrl is
still recovering through the loop filter (section 13), so these frequencies
may read 0.3 to 0.7 % high.

.. image:: datasheet_tuning.png

The table below gives the band edges and the band that covers the channel at
each corner, from the tuning run.

====================================  ========  ========  ========
Figure                                ss_cold   tt        ff_hot
====================================  ========  ========  ========
Band 0 at 0.3 V (MHz)                 2558.5    2671.0    2779.4
Band 4 at 0.9 V (MHz)                 2363.4    2434.4    2511.3
Band 7 at 1.5 V (MHz)                 2150.3    2249.8    2363.3
Largest step between bands (MHz)      38.64     37.68     36.25
Covering band                         0         3         7
Coverage margin (MHz)                 55.35     47.22     36.66
====================================  ========  ========  ========

The bank is binary on the extracted core: at tt bits 1 and 2 add 2.005 to
2.014 and 4.029 to 4.053 times the step of bit 0 over the five Vctrl points
(the tank document, section 4.1).

6 Start-up
==========

After pd falls, a wake pulse of about 60 ns bypasses the tail's noise filter
and a boost diode charges the filter's capacitor, so the tail current rises
within the pulse. The oscillation grows from noise inside the pulse, reaches
90 % of its final amplitude about 48 ns after enable at tt, and lies within
2 % of its settled amplitude from 100 ns after enable. These figures start
from a settled power-down; a power-down shorter than the wake delay truncates
the wake pulse (section 12). The plot below is the corners run's start-up at
tt.

.. image:: datasheet_startup.png

The start-up figures are those of section 4: 47.60 ns at tt, 49.82 ns at
ss_cold and 53.57 ns at ff_hot, against at most 200 ns.

7 Phase-noise estimate
======================

ngspice has no periodic noise analysis and its devices are silent in
transient, so the phase noise is an estimate: .noise densities at the DC bias
point, weighted by a 16-phase impulse sensitivity function that the pnoise
bench measures by charge injection, with cyclostationary noise ignored. The
figure is held to the specification's rows at 1 MHz offset. The loop filter's
10 kOhm resistor acts through Kvco and is not part of the IP; it is printed
beside the row and plotted below, not added to it.

.. image:: datasheet_phase_noise.png

The table below gives the estimate and its shares at 1 MHz offset, from the
corners run.

====================================  ========  ========  ========
Figure                                ss_cold   tt        ff_hot
====================================  ========  ========  ========
Estimate at 1 MHz (dBc/Hz)            -121.19   -117.89   -119.72
Pair (%)                              33.5      15.2      26.4
Tail chain at the tap (%)             19.4      48.0      31.9
Varactor bias resistors, FM (%)       40.8      32.1      33.2
Coil loss (%)                         5.5       4.3       7.8
Bank and varactors (%)                0.8       0.4       0.6
Kvco at band 4, 0.9 V (MHz/V)         237.8     282.5     200.3
Loop filter's 10 kOhm (dBc/Hz)        -114.39   -111.79   -114.01
Estimate with the loop filter         -113.56   -110.84   -112.98
(dBc/Hz)
====================================  ========  ========  ========

The loop filter's resistor through Kvco is larger than the IP's own noise at
1 MHz. A synthesizer that needs the IP's own figure must use a smaller
series resistor.

8 Power and power-down
======================

The block draws 10.62 mW from 1.8 V at tt while running (9.31 mW at ss_cold
and 1.62 V, 11.94 mW at ff_hot and 1.98 V), of which the tail takes about
4.4 mA. pd high turns the buffer and the bias block off and clears the
outputs at once, clamps ibias to vss, pulls vbp to vdd and pulls vbn and vvar
to vss. The tail's gate follows vbp only through its noise filter (150 kOhm
and 13 pF, about 2 us), and the wake bypass is off in power-down, so the tail
current and the tank run down over about that time. In the pd cases run at
tt the outputs cleared within 10 ns, but the tank still swung 1.13 V peak 40
to 50 ns after pd rose and fell under 10 % of its amplitude only about 275 ns
after, and the supply drew 0.73 mA on average from 20 ns to 1 us after pd
rose. Only after the tail's gate has risen does the supply current fall to
its power-down figure: 0.0034 uA at ff_hot and 85 C, the worst of the three
corners, against at most 1 uA.

9 Coil model
============

The coil is a lumped three-port model outside the drawn core, derived from its
geometry in the coil document. The table below gives its figures at 2.44 GHz
from the coil run, which judges the model alone.

====================================  ========  ========  ========
Figure                                ss_cold   tt        ff_hot
====================================  ========  ========  ========
Qdiff                                 10.86     9.99      10.11
Differential parallel loss Rp (Ohm)   503       463       469
====================================  ========  ========  ========

Ldiff is 2.995 nH at 27 C and the self-resonance lies at 13.33 GHz (the coil
document, section 4).

10 Layout and area
==================

The drawn core holds the pair, the tail and the tank, drawn symmetric about
the vertical axis from the kit's device generators by ``layout/core.tcl``. The
picture below is made by ``make layout-png`` from the drawing of ``make
layout``.

.. image:: core_layout.png

The table below gives its size from the core run, with DRC and LVS clean.

====================================  ==================
Figure                                Value
====================================  ==================
Core                                  186.8 um x 232.3 um
Core area (core.area_um2)             43392 um2
Extracted wiring capacitance          2113 fF
Least tank amplitude of the core      1.305 V peak
bench
Coil with its fill keep-out           313 um x 313 um,
                                      97969 um2
Block with the coil                   141361 um2
====================================  ==================

The buffer and the bias block are not drawn; they stay schematics, so the
block's area above holds the core and the coil alone.

11 Real-number model
====================

``model/nattankvco.sv`` is a real-number SystemVerilog model of the block for
a synthesizer's PLL simulation. The parameters of one corner sit in the
package ``nattankvco_corner``, one file a corner in ``model/corners/``, each
fitted by the model run at that corner. A PLL designer compiles exactly one
corner file ahead of the model, for example:

::

    iverilog -g2012 model/corners/nattankvco_tt.sv model/nattankvco.sv pll.sv

The model computes the tank capacitance as the fixed part, plus the band code
times the bank step, plus a tanh C-V of the varactors, and the frequency as
1 / (2 pi sqrt(L C)). The bank step is fitted from b0 alone, so the binary
weighting is the model's own equation. The amplitude is (2 / pi) Itail Rp,
limited by the headroom. After enable the envelope grows from the start
amplitude with the growth time constant, from the end of the wake pulse plus
the residual tail settling, which is negative because the boosted tail
starts the growth inside the pulse. Accumulated jitter is a random walk of
fixed seed whose variance grows by the jitter coefficient times the interval.

The fitted parameters are listed below.

=========================  ============  ============  ============
Parameter                  ss_cold       tt            ff_hot
=========================  ============  ============  ============
INDUCTANCE_H               3.019e-9      3.025e-9      3.024e-9
FIXED_CAPACITANCE_F        1.277e-12     1.161e-12     1.049e-12
BANK_STEP_F                39.37e-15     34.29e-15     29.27e-15
VARACTOR_MID_F             141.0e-15     132.1e-15     126.4e-15
VARACTOR_SWING_F           141.0e-15     132.1e-15     126.4e-15
VARACTOR_CENTRE_V          1.077         0.914         0.743
VARACTOR_WIDTH_V           0.375         0.415         0.492
TAIL_CURRENT_A             4.344e-3      4.443e-3      4.531e-3
PARALLEL_RESISTANCE_OHM    502.5         463.3         468.6
HEADROOM_V                 1.812         1.799         1.809
WAKE_PULSE_S               72.3e-9       61.0e-9       59.6e-9
TAIL_SETTLING_S            -33.9e-9      -24.7e-9      -18.6e-9
GROWTH_TIME_S              1.334e-9      1.392e-9      1.572e-9
START_AMPLITUDE_V          1e-3          1e-3          1e-3
CLOCK_AMPLITUDE_V          0.1           0.1           0.1
JITTER_COEFFICIENT_S       4.33e-29      6.07e-29      5.97e-29
=========================  ============  ============  ============

The fit keeps the varactors' C-V at or above its floor, and that bound holds
at every corner (VARACTOR_MID_F equals VARACTOR_SWING_F), so the floor sits
in the fixed part. START_AMPLITUDE_V and CLOCK_AMPLITUDE_V are set, not
fitted.

The model run compares the model in Icarus with the transistors at points
that the fit did not use: band 2 at 0.45 V, band 4 at 1.05 V, band 5 at 0.75 V
and band 7 at 1.35 V. Each transistor point starts its varactor gates where
their cycle mean lands within 10 mV of vvar, as the tuning bench does, and is
taken at its measured mean vctrl. The table below gives the errors of the
model against the transistors.

====================================  ========  ========  ========
Figure                                ss_cold   tt        ff_hot
====================================  ========  ========  ========
Band 2 at 0.45 V (%)                  -0.041    -0.021    -0.023
Band 4 at 1.05 V (%)                  0.066     0.208     0.066
Band 5 at 0.75 V (%)                  0.014     0.071     0.079
Band 7 at 1.35 V (%)                  0.445     0.225     0.193
Largest, the row model_agreement      0.445     0.225     0.193
Largest at the fit points (%)         0.044     0.057     0.044
Settled amplitude (%)                 3.52      0.07      1.60
Start-up t90 (ns, model less          -0.79     -0.29     -0.07
transistors)
Reduced phase noise at 1 MHz          -122.50   -120.66   -120.27
(dBc/Hz)
====================================  ========  ========  ========

The row model_agreement (at most 1 %) is met at every corner. With the b1 and
b2 switch gates swapped in a copy of the tank and the drawn core (the fault
bank_bit_order), the model run at tt read 2.64 % at band 2.

The jitter coefficient is L(1 MHz) (1 MHz)^2 / f0^3 from the model run's own
reduced estimate: the tank's sources under an ideal LC tank's ISF, the coil's
loss, the bias resistors' FM, and the tail chain under the tap's DC ISF
taken from frequency pushing, with its white term left out. That estimate
lies 2.8 dB under the pnoise bench's at tt (-120.66 against -117.89 dBc/Hz),
so the model's accumulated jitter is about 27 % low in rms there; this is
open (section 13).

12 Operating notes
==================

The notes below are for the synthesizer's designer.

* Enable sequence: hold pd high until vdd and ibias (100 uA) are up, then take
  pd low. The wake pulse fires only on pd's fall: in the pd cases run at tt,
  with pd held low through a 20 ns vdd ramp, no wake pulse fired and the
  oscillator had not started 2.5 us later, so the start-up missed 200 ns; with
  pd held high through a 1 us ramp and then taken low, the amplitude reached
  90 % 31.5 ns after pd fell. The wake pulse lasts about 60 ns (59 to 72 ns
  over the corners) and the amplitude reaches 90 % within 54 ns. Allow 200 ns,
  the specification's start-up limit, before the divider counts. After the
  pulse the frequency still drifts over microseconds while the varactor gates'
  mean settles (reset_switch_leakage): in the pd cases run at tt it fell
  0.137 % between 200 ns and 3 us after enable and was still falling.
* Power-down: pd high clears the outputs at once; the tail current and the
  tank run down as the tail's gate rises through its filter (about 2 us), so
  the power-down current of section 8 is reached only after that. A power-down
  shorter than the wake delay truncates the next wake pulse, because the
  delay's RC recharges only while pd is high and the trim amplifier starts
  each pulse from zero. In the pd cases run at tt, after 20 ns of power-down
  the pulse lasted 19.8 ns and the amplitude reached 90 % of its value before
  the power-down only about 235 ns after pd fell, so the start-up missed
  200 ns; after 1 us of power-down it was normal (a 60.4 ns pulse, 90 % after
  35 ns). No power-down between 20 ns and 1 us was run. The real-number model
  (section 11) clears the amplitude at once and runs the whole wake-up after
  any power-down, so it shows neither effect.
* Band selection: code 0 is the highest band and code 7 the lowest. Choose
  the band from a frequency count at Vctrl 0.9 V, since the covering band
  moves with the corner (band 0 at ss_cold, 3 at tt and 7 at ff_hot in the
  tuning run) and every band spans at least 166 MHz.
* Vctrl window: 0.3 to 1.5 V. Kvco at the channel stays at or under
  277 MHz/V. Keep Vctrl inside the window, where the curves are monotonic and
  the varactor's Vgs stays at or under 1.76 V.
* Loop filter: the 10 kOhm series resistor of the harness sets -111.8 dBc/Hz at
  1 MHz through Kvco at tt (section 7).

13 Open items
=============

The items below are open and stand in ``signoff/pending`` with their figures.

* The tuning bench reads its points before vctrl settles, so its frequencies
  read about 0.3 to 0.7 % high; with vctrl settled, band 4 at 0.9 V at tt
  reads 2419.3 MHz in the model run, against the plan's 2420 to 2463.5 MHz
  (tuning_vctrl_window).
* The model's jitter coefficient is about 27 % low in rms at tt
  (model_jitter_coefficient).
* Across mismatch, 2 of 10 samples at tt miss the wake frequency row, the
  worst 0.1469 % (wake_frequency_mismatch), and the outer corners' mismatch and the corner
  crossings miss several wake-up and coverage budgets
  (mismatch_outer_corners_wake, crossing_*).
* The gate reset switch's leakage moves the varactor gates' mean over
  microseconds that no bench runs (reset_switch_leakage), and the boost trim
  amplifier has no stability bench (trim_amplifier_stability).
* The phase noise at tt misses the plan's budget of -118 dBc/Hz by 0.1 dB
  (phase_noise_budget); the specification's rows are met.
