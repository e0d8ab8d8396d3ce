.. ------------------------------------------------------------------------------
.. tank.rst   varactors, band bank and tuning figures
.. ------------------------------------------------------------------------------

===============
NatTankVCO tank
===============

1 Design
========

The tank sets the oscillator's frequency with a 3-bit switched MIM bank and a
pair of varactor branches, one on each tank node, over a fixed differential
MIM. Each varactor branch is a coupling MIM from the tank node to a gate node,
with two inversion-mode pfets on that gate: one low-threshold device
(``pfet_01v8_lvt``) and one standard device (``pfet_01v8``). Both have source
and drain on vctrl and the n-well on vdd, so neither can accumulate and the
capacitance rises with vctrl at every corner. The gate is held at vvar through
a 2 MOhm poly resistor.

The two flavours' C-V transitions lie about 0.45 V apart in gate-source
voltage. With one flavour alone the transition is about 0.6 V wide and the
corners move it by about 0.4 V, so a band was flat at one end of the window at
ss_cold or ff_hot. The sum of the two rises over the whole window at every
corner, and its slope stays under the Kvco budget.

The coupling MIM is about as large as the varactors' inverted capacitance,
so at vctrl 1.5 V the gate follows about half the tank swing. This divider
holds the peak Vgs (vctrl less the gate's low) under 1.98 V on the cold
crossings with low-resistance metal, where the coil's Q and the swing are
highest. At low vctrl the varactors are small and the gate follows most of
the swing, which spreads the bottom of the curve.

The bank is built of identical unit cells, one for bit 0, two for bit 1 and
four for bit 2 on each side. A cell holds one unit MIM from the tank node to
its own plate, a two-finger nfet that switches the plate to vss and a weak
pfet that holds an off plate at vdd. Because every cell has its own plate
with the same wiring, switch junction and bit-line coupling, the off-state
capacitance scales with the bit as the MIMs do, and the steps stay binary on
the extracted core (section 4.1).

The devices of one side are listed below. The other side is the same.

================  ===============================  =====================================
Device            Size                             Role
================  ===============================  =====================================
xvarp             pfet_01v8_lvt, 6 x 50 x 0.35 um  low-threshold varactor
xvarhp            pfet_01v8, 6 x 50 x 0.35 um      standard varactor
xcoupp            MIM 28.8 x 28.8 um               coupling, 1.68 pF at tt
xbiasp            res_high_po_0p35, l 2000 um      gate bias, 2 MOhm
xc0p              MIM 6.25 x 6.25 um               bit 0, one cell
xc1ap, xc1bp      MIM 6.25 x 6.25 um each          bit 1, two cells
xc2ap to xc2dp    MIM 6.25 x 6.25 um each          bit 2, four cells
xsw0p to xsw2dp   nfet_01v8, 2 x 8 x 0.15 um       bank switch, one a cell
xup0p to xup2dp   pfet_01v8, 0.42 x 1 um           off-state plate pull-up, one a cell
xfixed            MIM 20 x 20.25 um                fixed, differential, about 0.83 pF
================  ===============================  =====================================

The tank holds 68 MOS fingers: 24 in the varactors, 28 in the switches, 14
in the pull-ups and 2 in the gate resets. vvar comes from the bias block,
about 12 uA into a 9.1 kOhm poly resistor, 0.12 V at tt.

2 Varactor branch and bank bit
==============================

The branch bench (``signoff sim signoff/nattankvco.toml branch --corner
CORNER``, named the varactor bench when these figures were taken) drives tankp at 2.44 GHz with every other tank pin on a source, and
reads one varactor branch as the tank node sees it, the coupling MIM
included. It steps vctrl from 0.3 to 1.5 V with the gate at the corner's own
vvar from the bias block. The figures are small-signal and from the
schematic. The table below gives the branch at three corners.

=====================================  =======  =======  =======
Figure                                 tt       ss_cold  ff_hot
=====================================  =======  =======  =======
vvar (V)                               0.122    0.128    0.115
Coupling MIM (fF)                      1676     1881     1482
Branch at vctrl 0.3 V (fF)             310      334      299
Branch at vctrl 0.9 V (fF)             613      430      638
Branch at vctrl 1.5 V (fF)             846      897      792
Least Q of the branch (at 0.3 V)       29.3     26.9     33.7
=====================================  =======  =======  =======

The curve at each corner is shown below, made by ``scripts/varactor_plot.py``
from the same three runs.

.. image:: varactor_cv.png

The small-signal curve at ss_cold is flat below 0.7 V. In the oscillator the
gate swings 0.5 to 0.6 V around vvar, which reaches the transition from every
vctrl, so the running tank still tunes there (section 3).

The same bench reads bit 0 of the bank at vctrl 0.9 V from the change in
tankp current between its two states, on the schematic of the 6.25 um cell.
The table below gives the bit's capacitance and Q in each state.

=====================================  =======  =======  =======
Figure                                 tt       ss_cold  ff_hot
=====================================  =======  =======  =======
Bit 0 on (fF)                          81.6     93.6     70.5
Bit 0 on, Q                            16.8     15.0     17.5
Bit 0 off (fF)                         8.5      9.0      8.0
Bit 0 off, Q                           5.8      7.6      4.7
=====================================  =======  =======  =======

3 Tuning
========

3.1 Corners
-----------

The tuning bench runs every band at vctrl 0.3, 0.6, 0.9, 1.2 and 1.5 V, one
transient a point. The table below gives its summary at each corner, from
``signoff sim signoff/nattankvco.toml tuning --corner CORNER`` on the
schematic. The span is a band's travel over the window, the step the largest
change between adjacent bands at equal vctrl, and Kvco the steepest segment of
the covering band that holds 2441.75 MHz.

=====================================  =======  =======  =======  ==========
Figure                                 tt       ss_cold  ff_hot   Budget
=====================================  =======  =======  =======  ==========
Least span (MHz)                       194.1    174.4    198.3    >= 160
Largest step (MHz)                     29.2     29.6     28.3     <= span
                                                                  - 123.5
Band 0 at 0.3 V (MHz)                  2635.4   2513.5   2754.2   >= 2503.5
                                                                  at ss_cold
Band 7 at 1.5 V (MHz)                  2254.4   2150.4   2375.0   <= 2380
                                                                  at ff_hot
Band 4 at 0.9 V (MHz)                  2427.6   2349.2   2511.2   2420 to
                                                                  2463.5 at
                                                                  tt
Coverage margin (MHz)                  64.0     30.0     25.0     >= 20
Covering band                          3        0        7
Kvco at the channel (MHz/V)            273.3    272.1    166.2    <= 300
Peak Vgs (V)                           1.729    1.763    1.722    <= 1.98
Least amplitude (V peak)               1.201    1.218    1.302    >= 0.7
Least buffer swing (mVpp)              1137     1245     1051     >= 300
Folds                                  0        0        0        0
=====================================  =======  =======  =======  ==========

Every band is monotonic. At ss_cold the bottom of the window is the
flattest part of the curve, band 7 moving 8.0 MHz from 0.3 to 0.6 V, and at
ff_hot the top, band 7 moving 22.2 MHz from 1.2 to 1.5 V.

3.2 Crossings
-------------

The crossings run with ``signoff sim benches/crossings.toml tuning --corner
CORNER --schematic``. The table below gives the cold crossings with
low-resistance passives, where the swing and the varactor stress are
largest.

=====================================  ======================  ======================
Figure                                 ss_cold_low_passives    ss_cold_low_passives
                                                               _high_supply
=====================================  ======================  ======================
Least span (MHz)                       203.4                   204.1
Largest step (MHz)                     28.1                    28.6
Band 0 at 0.3 V (MHz)                  2766.7                  2776.4
Band 7 at 1.5 V (MHz)                  2384.4                  2389.8
Band 4 at 0.9 V (MHz)                  2585.8                  2599.4
Coverage margin (MHz)                  15.6                    10.2
Kvco at the channel (MHz/V)            192.0                   230.2
Peak Vgs (V)                           1.832                   1.847
Least amplitude (V peak)               1.697                   1.753
Least buffer swing (mVpp)              1065                    1123
=====================================  ======================  ======================

The peak Vgs stays under 1.98 V on both, by 0.13 V at the high supply. The
low MIM capacitance and the slow pfets' higher threshold make these crossings
the fastest cases at the bottom of the range. Band 7 at 1.5 V reads 2384.4 and
2389.8 MHz, 4.4 and 9.8 MHz over the 2380 MHz edge, and the channel's low edge
is covered with 15.6 and 10.2 MHz to spare instead of 20. These two edge
figures are not met at these crossings.

4 Re-centring on the extracted core
===================================

The figures of section 3 come from the schematic with unit MIMs of 5.55 um,
one switch a bit and a fixed MIM of 20 by 23.75 um. The drawn core adds about
185 to 190 fF of wiring to each tank node and 46 fF between them (the layout
document), which lowers every band by about 4 % and narrows the range. The
unit cells of the bank and the sizes of section 4.2 restore the bands on the
extracted core. The schematic carries the same sizes, as LVS requires, so it
runs about 4 % above the extracted core.

4.1 Bank steps
--------------

The first drawn bank gave each bit one switch and one plate shared by its
MIMs, with the drain wired across the row to a pull-up at the core's edge.
Every plate then carried 19 to 26 fF to vss whatever the bit, so an off bit's
capacitance did not follow its weight (failures document, section 22). In the
unit cells every plate carries 6.8 to 7.2 fF to ground and 4.4 to 4.7 fF to
its tank node, and the switch junction on it is the same in every cell
(``build/extracted/core_merged.spice`` of ``make extract``).

The table below gives the steps of bits 1 and 2 over the step of bit 0, in
1/f^2, from the point lines of the tuning bench on the extracted core
(``signoff sim signoff/nattankvco.toml tuning --corner CORNER``). Bit 1 is band
2 against band 0 and bit 2 is band 4 against band 0, and each range spans the
five Vctrl points. The first two columns are from the shared plates with
units of 5.85 um, the last two from the unit cells of section 4.2.

========  ==============  ==============  ==============  ==============
Corner    Bit 1, shared   Bit 2, shared   Bit 1, cells    Bit 2, cells
========  ==============  ==============  ==============  ==============
tt        2.243 to 2.356  4.761 to 4.989  2.005 to 2.014  4.029 to 4.053
ss_cold   2.201 to 2.379  4.623 to 4.992  1.978 to 2.035  3.976 to 4.104
ff_hot    2.292 to 2.369  4.899 to 5.075  1.990 to 2.018  3.974 to 4.060
========  ==============  ==============  ==============  ==============

At tt both bits lie within 1.4 % of 2 and 4 at every Vctrl point. The ratio
divides by a single step of 30 to 38 MHz, and the bench holds each point's
varactor gate only to within a few mV of vvar, so a point can move by about
1 MHz where the curve is steep. This is why ss_cold at 1.2 V reads 2.035 and
4.104 while its other points lie within 1.1 % of 2 and 4.

4.2 Sizes and tuning
--------------------

The binary bank holds less capacitance with its bits off, and band 4 now
sits at four sevenths of the bank instead of about 4.9 of 8.3 steps. Band 4
at 0.9 V (at least 2420 MHz at tt) and band 7 at 1.5 V (at most 2380 MHz at
ff_hot) therefore had to move apart. With the cells at 5.85 um and the fixed
MIM unchanged, band 4 read 2429.3 MHz and band 7 2255.8 MHz at tt. The unit
MIM grew to 6.25 um, which raises the step by about 15 %, and the fixed MIM
shrank from 20 by 20.9 um to 20 by 20.25 um to hold band 4 in place.

The table below gives the tuning bench on the extracted core with these
sizes, from ``signoff sim signoff/nattankvco.toml tuning --corner CORNER``
(merged extraction of ``make extract``, coil, buffer and bias on their
schematics).

=====================================  =======  =======  =======  ==========
Figure                                 tt       ss_cold  ff_hot   Budget
=====================================  =======  =======  =======  ==========
Least span (MHz)                       183.4    166.1    187.3    >= 160
Largest step (MHz)                     37.7     38.6     36.3     <= span
                                                                  - 123.5
Band 0 at 0.3 V (MHz)                  2671.0   2558.5   2779.4   >= 2503.5
                                                                  at ss_cold
Band 7 at 1.5 V (MHz)                  2249.8   2150.3   2363.3   <= 2380
                                                                  at ff_hot
Band 4 at 0.9 V (MHz)                  2434.4   2363.4   2511.3   2420 to
                                                                  2463.5 at
                                                                  tt
Coverage margin (MHz)                  47.2     55.4     36.7     >= 20
Covering band                          3        0        7
Kvco at the channel (MHz/V)            261.7    276.9    239.6    <= 300
Peak Vgs (V)                           1.727    1.761    1.710    <= 1.98
Least amplitude (V peak)               1.150    1.161    1.204    >= 0.7
Least buffer swing (mVpp)              1124     1229     1030     >= 300
Folds                                  0        0        0        0
=====================================  =======  =======  =======  ==========

Every budget is met at the three corners on the extracted core. Band 4 at
0.9 V at tt keeps 14.4 MHz to its lower budget, band 7 at ff_hot 16.7 MHz
and band 0 at ss_cold 55.0 MHz. The largest step at ss_cold keeps 4.0 MHz to
its budget of 42.6 MHz. The larger unit lowers a cell's on-state Q to about
17 at tt (section 2) and the least amplitude at tt from 1.181 to 1.150 V.

5 Tuning bench
==============

Each point is one transient that starts from a short differential kick
scaled to land near the amplitude that the point settles at, so no point
waits for growth from noise. The oscillation shifts the varactor gates'
cycle means by up to about 80 mV and pulls vctrl below its source through
the loop filter's 10 kOhm, so both gates and vctrl are started by initial
conditions at the levels that their cycle means will settle at, predicted
from the points already run. A point is run again, at most three times, by a
secant through its runs while vctrl misses its source by more than 0.7 mV or
a gate misses vvar by more than 6 mV. Each point is then measured over 20
whole cycles. ``measure/tuning.py`` rejects a point whose mean vctrl is more
than 1 mV from its source, whose gate is more than 10 mV from vvar or whose
amplitude moves by more than 1 % over the window, and the bench then prints
no figures. It prints the largest offsets as vctrl_offset_max_mv and
gate_offset_max_mv and the reruns as point_reruns. The bench is
``benches/tuning.py``, which shares its kicked run with the model bench.

The table below gives the bench's CPU time and reruns at tt and ff_hot on
the extraction without gate resistance, from ``/usr/bin/time -v`` around
``signoff sim signoff/nattankvco.toml tuning --corner CORNER``. The bench
that it replaced read each point 25 to 40 ns after a start from noise,
while vctrl was still 60 to 90 mV under its source, and took 341 s at tt.

========  ==========  ============  ==============================
Corner    Reruns      CPU (s)       Band 4 at 0.9 V (MHz)
========  ==========  ============  ==============================
tt        13          168           2421.83 (2434.36 unsettled)
ff_hot    14          158           2505.1
========  ==========  ============  ==============================

6 Phase noise
=============

The table below gives the phase-noise estimate at 1 MHz offset from
``signoff sim signoff/nattankvco.toml pnoise --corner CORNER`` on the
schematic, with the varactor bias resistors' share through Kvco.

=====================================  =======  =======
Figure                                 tt       ff_hot
=====================================  =======  =======
Estimate (dBc/Hz)                      -118.19  -118.65
Varactor bias resistors (dBc/Hz)       -121.67  -123.55
Kvco at band 4, 0.9 V (MHz/V)          301.6    208.7
With the loop filter (dBc/Hz)          -110.43  -112.46
=====================================  =======  =======

Both estimates meet the plan's -118 dBc/Hz at tt and -112 dBc/Hz at the worst
corner, with 0.19 dB to spare at tt. The bench reads Kvco at band 4 and 0.9 V,
which at tt lies on the steepest part of the curve, and there the varactor
bias resistors give 45 % of the estimate.
