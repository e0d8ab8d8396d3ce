NatTankVCO design failures
==========================

1 Scope
-------

Each design failure met while the schematic was built stands below with its
cause, the attempts made and the fix. Figures come from the schematic at the
typical corner (tt, 1.8 V, 27 C) unless a corner is named, and each names the
run that made it.

2 Start-up through the tail filter
----------------------------------

Seen in: ``signoff sim signoff/nattankvco.toml osc --corner tt``, once the osc
bench measured t90 against a second, settled copy (second review, case R3).

Cause: the wake pulse ended while the tail gate was still some tens of
millivolts away from its settled voltage. The running filter (150 kOhm and
13 pF, about 2 us) then carried the rest, so the start-up copy's amplitude
crept from 0.92 V to 1.01 V between 100 ns and 600 ns while the settled copy
ran at 1.23 V. Against the settled copy, t90 was not reached in the run.

The attempts were these:

1. A wake bypass of width 4 from vbp around the filter resistor. At about
   1.4 kOhm it could not charge the 13 pF within the wake pulse.
2. A boost pulse that sank extra current from vbp during the first part of
   wake. It pulled vbp itself away from the mirror's voltage, so the gate was
   left off by the boost's own error when the bypass opened.
3. The fix: a separate boost diode, ten times the bias diode's width and fed
   ten times its current during wake, drives a node vboost that sits at the
   mirror's gate voltage and charges the 13 pF through a bypass of width 20
   (about 250 Ohm). When wake ends the boost leg is cut and vboost is pulled
   to vdd, so it draws no current in operation or power-down.

Result after the fix (scratch transient, tt, power-down released at 20 ns):
the tail gate is within 5 mV of vbp at 80 ns and the amplitude is 1.17 V at
70 ns against 1.23 V settled. The row's figure is in the README's results.

3 Buffer output amplitude imbalance
-----------------------------------

Seen in: an earlier run of the osc bench's mismatch samples (row
symmetry_amplitude), before the wake path of section 2 was changed.

That run printed an imbalance of up to 7.98 % across the ten samples, against
the limit of 5 %. The run after the change, ``signoff sim
signoff/nattankvco.toml osc --corner tt``, printed 0.80 % to 2.28 % on the same
seeds. The buffer was not changed between the two runs, and the cause of the
earlier figure was not isolated; the row is now met at typical and is judged
at every run.

4 Varactor curve fold at low control voltage
--------------------------------------------

Seen in: the tuning bench, ``signoff sim signoff/nattankvco.toml tuning
--corner tt``, between Vctrl 0.3 V and 0.6 V, with vvar at 0.2 V.

Cause: the gates are AC-coupled and biased from vvar (review finding O1), but
each gate swings about 0.55 V around vvar. At Vctrl 0.3 V the gate's peak in
band 3 reached 0.73 V, 0.43 V above the n-well, which is in accumulation. The
frequency then rose by 2 to 4 MHz from 0.3 V to 0.6 V before it fell, in every
band, so the sign of Kvco turned over at the bottom of the range. Band
coverage was not hurt, but a loop would lock the wrong way there.

The attempts were these scratch copies of the bench at tt, band 3, each
changing only the vvar resistor in the bias block (frequency at Vctrl 0.3,
0.6 and 1.5 V; gate peak at 0.3 V; most negative gate at 1.5 V):

========  ========================  ====================  ===================
vvar V    Frequency MHz             Gate peak at 0.3 V    Gate low at 1.5 V
========  ========================  ====================  ===================
0.2       2504.2, 2507.7, 2391.0    0.733                 -0.309
0.1       2508.6, 2502.3, 2382.6    0.649                 -0.394
0.0       2510.0, 2494.6, 2377.8    0.566                 -0.475
========  ========================  ====================  ===================

At 0.1 V and below the curve is monotonic. The lower vvar also widens the
band's span, but raises the peak Vgs at 1.5 V (1.5 V less the gate's low),
which the plan holds at 1.98 V or less: 1.89 V at 0.1 V and 1.98 V at 0.0 V.

Fix: vvar is set to 0.05 V (12 uA into 4.2 kOhm), between the two, so the
gate's peak stays about 0.31 V above the n-well at Vctrl 0.3 V and its peak
Vgs about 1.93 V at 1.5 V at tt. With the fix, ``signoff sim
signoff/nattankvco.toml tuning --corner tt`` on the schematic gives
fold_count 0 over the eight bands; band 3 reads 2509.7, 2498.7 and 2379.8 MHz
at Vctrl 0.3, 0.6 and 1.5 V, and Kvco at the channel is 160.5 MHz/V. The
project row tuning_monotonic holds fold_count at 0 at every corner. The fix
did not hold at ss_cold, and section 5 replaces it.

5 Varactor curve fold at the cold corner
----------------------------------------

Seen in: ``signoff run signoff/nattankvco.toml`` in CI on the schematic, with
vvar at 0.05 V and the varactors' n-well on vctrl. The row tuning_monotonic
failed with 8 folds at ss_cold, one in every band. In band 0 the frequency
read 2500.07 MHz at Vctrl 0.3 V and 2500.80 MHz at 0.6 V before it fell to
2388.93 MHz at 1.5 V. The fix of section 4 held at tt and ff_hot.

Cause: the coil's series resistance falls in the cold, so its Q and the tank's
swing rise. At ss_cold the tank swung about 0.8 V a side and the gates about
0.62 V around vvar, against about 0.5 V at tt. With the well on vctrl, the
gate's positive peak at Vctrl 0.3 V must stay out of accumulation, which needs
a low vvar, and its negative peak at Vctrl 1.5 V must keep Vgs at or below
1.98 V, which needs a high vvar. With 0.62 V of swing no vvar meets both.

The attempt was a scratch deck of one varactor with its gate driven by a
2.4 GHz sine of 0.62 V around vvar, at ss_cold, reading the capacitance in
series with the 2.5 pF coupling from the current's fundamental. The table
below gives that capacitance at three control voltages.

=========================================  ========  =========  =========
Varactor                                   0.3 V fF  0.45 V fF  0.6 V fF
=========================================  ========  =========  =========
60 fingers, well on vctrl, vvar 0.05 V     312.9     292.5      301.7
44 fingers, well on vdd, vvar 0.15 V       139.5     140.3      143.9
=========================================  ========  =========  =========

Fix: the n-well moved to vdd, so the surface cannot accumulate, and the
capacitance rises with Vctrl at every corner. The varactor shrank from 60 to
44 fingers to keep Kvco under 200 MHz/V, the fixed MIM grew from 20 by 24 um
to 20 by 26 um to keep the bands centred, and vvar rose to 0.15 V to hold the
peak Vgs. The change is recorded in the plan changes, section 2. With the
fix, ``signoff sim signoff/nattankvco.toml tuning`` on the schematic gave the
results in the table below.

=======  =========  ===========  ===========  ==========
Corner   Folds      Cover band   Margin MHz   Kvco MHz/V
=======  =========  ===========  ===========  ==========
tt       0          3            18.63        157.2
ss_cold  0          0            8.53         130.7
ff_hot   0          7            23.89        178.3
=======  =========  ===========  ===========  ==========

With the well on vdd the source sits below the well, so body effect raises
the threshold most at low Vctrl and flattens the bottom of the curve, most of
all in the cold.

6 Varactor gate stress at the cold corner
-----------------------------------------

Seen in: ``signoff sim signoff/nattankvco.toml tuning --corner ss_cold`` on
the schematic, with vvar at 0.15 V, once the tuning bench printed each
point's peak Vgs (Vctrl less the lower gate's low). The project row
varactor_gate_stress read 2.0133 V in band 0 at Vctrl 1.5 V, against at most
1.98 V.

Cause: the gates swung about 0.67 V at ss_cold, more than the 0.62 V that
the scratch deck of section 5 assumed.

Fix: vvar rose to about 0.21 V (the vvar resistor from 12.4 kOhm to 17 kOhm).
This moves the C-V curve about 0.06 V up in Vctrl. A first try also
lengthened the fixed MIM to 26.1 um, which lowered every band, and at
ss_cold band 0 then read 2487.39 MHz at Vctrl 0.3 V, 3.9 MHz above the
channel's top, with a peak Vgs of 1.9594 V. The MIM went back to 26 um. With
the fix, the CI run of ``signoff run signoff/nattankvco.toml`` on the
schematic gave the results in the table below.

=======  =========  ===========  ===========  ==========  ===========
Corner   Folds      Cover band   Margin MHz   Kvco MHz/V  Peak Vgs V
=======  =========  ===========  ===========  ==========  ===========
tt       0          3            11.67        149.6       1.8825
ss_cold  0          0            5.55         121.0       1.9588
ff_hot   0          7            20.45        170.5       1.8325
=======  =========  ===========  ===========  ==========  ===========

Band 0 at ss_cold spans only 96.9 MHz over Vctrl 0.3 to 1.5 V (2491.32 to
2394.45 MHz in the CI run of ``signoff run signoff/nattankvco.toml``), against
the plan's budget of 139.5 MHz a band (the channel's 83.5 MHz, the largest
band step and 16 MHz). Band 0 is the highest band, and the channel is
covered at ss_cold only because it sits on that band. This stands in
``signoff/pending`` under band_span.

7 Bit port shorted to vdd in the drawn core
-------------------------------------------

Seen in: ``signoff extract signoff/nattankvco_core.toml core`` on the first
complete drawing, which stopped with "the ports b0 and vdd are shorted".

Cause: each bit port was labelled on a metal2 run from the left edge to the
bit line. That run crossed the metal2 that joins the bank pull-ups' sources
and wells to the vdd rail.

Fix: the ports b0, b1 and b2 are labelled on the bit lines themselves,
between the left and right switches, and the runs to the edge were removed.

8 Pull-ups left off vdd
-----------------------

Seen in: ``signoff extract signoff/nattankvco_core.toml core``, which reported
that port vdd lacked 4 pfet_01v8 bodies and 4 sources, with the pull-ups of
bits 1 and 2 left on nets of their own.

Cause: the metal3 rails that carry vdd up both edges took their top from the
last bit drawn, which is bit 0, the lowest one. The pull-ups of bits 1 and 2
lie above it.

Fix: the rails run up to the highest pull-up, which is the first one drawn.

9 Snake resistors longer than drawn
-----------------------------------

Seen in: ``signoff extract signoff/nattankvco_core.toml core``, which reported
xtank/xbiasp and xtank/xbiasn as L=2068.7 um in the layout against 2000 um in
the schematic. The filter resistor read 150.5 um against 150 um.

Cause: Magic's extracted length of a snake counts its heads and bends, so it
is not the number of segments times the segment length. It lost 2.985 um
over 6 segments of 25.585 um and gained 13.1 um over 80 segments of 25.695 um.

Fix: ``snake_segment`` in ``layout/core.tcl`` sets the segment length from a
fit to both cases (4.29 um lost at the heads, 0.217 um gained a segment). The
gate-bias resistors now extract at 1999.9 um and the filter resistor at
149.5 um.

10 Frequency low on the extracted core
--------------------------------------

Seen in: the osc deck at tt on the extracted core (the layout document,
section 6), which gave 2363.1 MHz at band 4 and Vctrl 0.9 V against
2461.9 MHz on the schematic. The row function_typical needs 2400 to
2483.5 MHz.

Cause: the drawn core adds about 225 fF of wiring to each tank node where
the schematic estimated 25 fF. About 50 fF of it lies across the fixed MIM
and about 108 fF across each coupling MIM, where Magic counts metal4 over
metal3 inside the capacitor. The varactor gates gain about 66 fF to vctrl,
vss and vdd, which raises the varactor branch's minimum.

Fix: see section 19, where the resized tank was re-centred on the extracted
core.

11 Start-up run away from the settled run
-----------------------------------------

Seen in: ``signoff sim signoff/nattankvco.toml osc --corner tt --samples 0``,
once the bench ran both transients on one copy of the oscillator and printed
wake_error_pct and wake_freq_error_pct (design review findings V2 and D3).
The start-up run sat 2.7 % below the settled run in amplitude and 0.547 %
above it in frequency from 100 ns after enable to the end of the run.

Cause: two separate errors. At enable the tank's common mode rises from about
0.15 V to 0.9 V and lifts the AC-coupled varactor gates by about 0.6 V, which
then return to vvar through 2 MOhm in microseconds. Separately, the boost
diode landed 5.6 mV (tt), 15.4 mV (ss_cold) and -2.8 mV (ff_hot) away from
vbp, and the tail filter then carries that error for microseconds. An
operating point with wake held high showed why: the vbn copy carried 1.2 %
(tt) to 3.5 % (ss_cold) less than the reference, and the boost sink, whose
drain sits near vbp while the vbn diode's sits at its own gate, another
2.8 % to 8.6 % less.

The attempts were these, in scratch transients of the start-up alone:

1. An nfet switch of width 0.5 from each gate to vvar while wake is high. The
   gates' charge pulled vvar, a 17 kOhm source, up to 0.67 V, and the gates
   ended 0.34 V above vvar, with the frequency error unchanged.
2. The same switch with vvar held by an ideal source, in series with 1 kOhm
   or 5 kOhm. At 1 kOhm the switch loaded the tank so much that the swing
   grew after the pulse, and the falling common mode left the gates 60 mV
   below vvar. At 5 kOhm the gates landed within 10 mV at tt only because the
   late growth happened to cancel an unsettled 60 mV.
3. A copy of the vvar leg at 40 and then 80 times its current, joined to vvar
   while wake is high, with the switch on the gate side of the resistor. Once
   the swing was full, the gates crept up to 35 mV (tt) and 80 mV (ss_cold)
   above vvar, because the switch conducts far better when the gate swings
   below vss than when it swings up. A low-threshold pfet in parallel cut this
   only to 51 mV at ss_cold.
4. The copy's current and resistor legs switched separately. The current leg
   opened first and pulled vvar to 0.03 V as the pulse ended, which kicked
   the gates by 12 mV.
5. For the boost, a sink reference of its own with 2 um and 4 um lengths
   changed nothing, since the pfet copy's error remained. A trim amplifier
   with ordinary pfets starved its tail, because its inputs sit 0.28 to
   0.85 V above vss and the pfets need about 1.1 V. With 2 pF of compensation
   it slewed too slowly and left the tail gate 12 to 19 mV off.
6. A wake pulse lengthened by 8 % to give the gates more time. At ss_cold with
   high resistors it reached 76.8 ns against the 80 ns budget, so it was
   reverted.

Fix: each gate is tied to vvar through 2 kOhm and an nfet of width 3, with
the resistor on the gate side, so the switch sees little of the swing. While
wake is high an 80 times copy of the vvar leg, mirrored from vboost, holds
vvar through a single switch. The boost keeps a fixed sink at 95 % of ten
times the vbn diode, and a trim amplifier with a low-threshold pfet pair in
its own well and 0.5 pF of compensation drives a second sink until vboost
equals vbp. The operating point with wake held high then gives vboost -0.5 mV
(tt), +1.8 mV (ss_cold) and -2.1 mV (ff_hot) from vbp, and opening the bypass
moves the tail gate about 1 mV more. Results stand in the table of section 12.

The reset switch is off while running, but the gate swings to about -0.4 V,
where the nfet conducts a little each cycle. That current, through the
2 MOhm bias resistor, moves the gates' mean over microseconds, which no
transient of the benches reaches. Section 12 gives its size.

12 Wake-up results and open points
----------------------------------

The table below gives the osc bench on the schematic with the fix of
section 11, from ``signoff sim signoff/nattankvco.toml osc --corner CORNER
--samples 0`` and, for the mismatch line, ``signoff sim
signoff/nattankvco.toml osc --corner tt`` with its 10 samples.

==============  =======  ===========  ============  ======  =========  =========
Corner          t90 ns   Amplitude %  Frequency %   Vpk V   MHz        Pulse ns
==============  =======  ===========  ============  ======  =========  =========
tt              51.38    0.845        0.0061        1.3169  2450.91    60.46
ss_cold         55.59    0.707        0.0133        1.3270  2335.90    71.51
ff_hot          49.32    1.847        0.0395        1.4132  2575.66    59.17
tt, 10 samples  42.9-48  0.41-2.09    0.0049-0.103  1.298+  2449-2452  60.0-61.0
==============  =======  ===========  ============  ======  =========  =========

The frequency distance misses 0.1 % in two of the ten samples at tt (0.1029 %
and 0.1004 %, a third reads 0.0996 %), so the row wake_frequency_mismatch is
not met. It does not follow the amplitude distance, so the tail is not its
cause. The gates still settle with a time constant of about 10 ns at the end
of the pulse, and a nominal run with a coarser noise source, which grew about
10 ns earlier, read 0.105 %. The landing therefore depends on when the swing
stops growing within the pulse.

A sine-driven test of the reset nfet (width 2, gate at vss, one terminal at
vvar and the other swinging 0.6 V about it) drew an average of 5 nA at tt,
0.8 nA at ss_cold and 72 nA at ff_hot, mostly through the channel where the
terminal goes below vss. Through the 2 MOhm bias resistor that moves the gates'
mean by 10 mV, 1.6 mV and, at ff_hot, far more than the frequency budget
allows, over microseconds that no bench simulates. This is open.

13 Tank span, band edges and Kvco
---------------------------------

Seen in: scratch copies of the tuning bench (one transient a point, bands 0,
4 and 7 at three or five Vctrl points) at tt, ss_cold and ff_hot, on the
schematic, while the tank was resized for the span of 160 MHz a band, the
band edges of design review finding D1 and Kvco of at most 300 MHz/V.

Cause: the standard pfet's C-V transition sits near Vsg 1.1 V, so with vvar
at 0.06 V and above its middle lies near Vctrl 1.2 V. Only about a quarter of
a band's travel fell below Vctrl 0.9 V at tt, so band 4 at 0.9 V sat above
2463.5 MHz whenever band 0 at 0.3 V reached 2503.5 MHz at ss_cold and band 7
at 1.5 V stayed under 2380 MHz at ff_hot. A lower vvar cannot fix it, because
at 0 V the peak Vgs on the cold crossing would reach about 1.99 V. The corners
also move the curve by about 0.4 V in Vctrl between ss_cold and ff_hot, so a
sharp transition leaves a flat end at one of them.

The attempts were these (tt unless named):

1. Standard pfets of 12 fingers of 48 um, 1.8 pF coupling, vvar 0.08 V. The
   spans were 190 to 250 MHz, but band 0 moved 65 MHz over 0.3 to 0.9 V and
   184 MHz over 0.9 to 1.5 V.
2. Low-threshold pfets (pfet_01v8_lvt) alone, vvar 0.26 V. Band 4 at 0.9 V
   was centred (2437.9 MHz), but Kvco reached 349 MHz/V (band 4, 0.9 to
   1.2 V), band 0 at ss_cold moved only 8.7 MHz over 0.3 to 0.6 V, and band 0
   at ff_hot moved 11.2 MHz over 1.2 to 1.5 V.
3. Half low-threshold, half standard on one gate, 2 x 6 fingers of 53.5 um,
   coupling 30 um, vvar 0.10 V. The ends rose at every corner, but over 0.9
   to 1.2 V band 2 read 300 MHz/V and band 0 314 MHz/V.
4. The same with fingers of 47 um and coupling 28 um. Kvco fell to 256
   MHz/V, but band 7 at ss_cold spanned only 162.8 MHz and band 4 at 0.9 V
   read 2423.4 MHz.
5. Fingers of 50 um and coupling 28.8 um with vvar lowered to 0.087 V for
   steeper ends. Band 4 at 0.9 V fell to 2419.9 MHz, under 2420 MHz.

Fix: fingers of 50 um, coupling 28.8 um, unit bank MIMs of 5.55 um, a fixed
MIM of 20 by 23.75 um, and vvar back at 0.12 V (the vvar resistor from
17 kOhm to 9.1 kOhm). The figures of ``signoff sim signoff/nattankvco.toml
tuning`` at each corner are in the tank document, section 3. Band 4 at 0.9 V
at tt, band 0 at 0.3 V at ss_cold and band 7 at 1.5 V at ff_hot each keep 5 to
10 MHz to their budgets, because the corners move the tank by about 5 % each
way, mostly through the MIM's capacitance.

14 Bank plates shorted to vdd in the drawn core
-----------------------------------------------

Seen in: ``signoff extract signoff/nattankvco_core.toml core`` after the
tank was redrawn with bank switches of 16 um fingers. LVS found 6 MIMs
against 10 and 18 nets against 24, with every bank plate on vdd.

Cause: the switch's drain band on metal2 covers the upper 45 % of its
strips, which grew from 1.8 um to 7.2 um with the finger. The pull-up, still
placed 1.2 um above the switch's middle, then had its vdd straps inside the
drain band.

Fix: the pull-up is placed 1 um above the top of the drain band, so its vdd
straps run clear of it.

15 Wide metal2 spacing at the bank's bit lines
----------------------------------------------

Seen in: Magic's DRC in ``make layout`` (met2.3b, 14 errors) on the same
drawing.

Cause: the drain bands of the 16 um switches are wider than 3 um, which
needs 0.28 um to other metal2, and the bit line's via sat 0.02 um above the
band.

Fix: the bit line's via and metal2 sit above the gate pads, on a metal1
extension of the gate column.

16 Series resistor contacts drawn twice
---------------------------------------

Seen in: Magic's DRC in ``make layout`` ("This layer can't abut or
partially overlap between subcells", 12 errors) at the gate reset.

Cause: the straight res_high_po_0p35 from the kit's generator already holds
its own contacts and metal1 at both ends, and the contacts painted over them
in the core were 0.02 um narrower.

Fix: the series resistors keep only the generator's contacts. The snake
resistors are unchanged.

17 Varactor gate resistance
---------------------------

Seen in: the drawn core, by hand from the finger geometry and the poly sheet
resistance of Magic's rules (48.2 Ohm/sq). No simulation shows it.

Cause: each varactor finger is 50 um long and 0.35 um wide, so its gate poly
is 143 squares, about 6.9 kOhm from end to end. Contacted at both ends, a
finger adds about 570 Ohm in series with its capacitance, and the twelve
fingers of a gate about 48 Ohm. With the 1.7 pF coupling MIM in series, that
loads each tank node with roughly 130 Ohm in parallel at 2.4 GHz, against a
tank of about 185 Ohm a side. The earlier 5 um fingers (44 a side) gave about
1.3 Ohm. The extraction holds capacitance only and the kit's models carry no
gate resistance, so neither the schematic nor the extracted core sees it.

Fix: open. Fingers of about 5 um restore the gate resistance, but the kit
bins the models by finger width, so the tank's C-V curves must be tuned again
on the finger that is drawn.

18 Wake-up frequency after the tank resize
-------------------------------------------

Seen in: ``signoff sim signoff/nattankvco.toml osc --corner CORNER
--schematic --samples 0`` once the tank was resized (section 13). The start-up
run sat 0.896 % (tt), 0.775 % (ss_cold) and 0.687 % (ff_hot) above the settled
run in frequency for the whole run, and 3.50 % above it in amplitude at
ff_hot.

Cause: the copy of the vvar leg that holds vvar during the wake pulse kept
its resistor of l=3.45, scaled from the 17 kOhm vvar resistor of the first
cut, when xvar_r went to 9.6 um. During the pulse it held vvar near 0.21 V
against 0.12 V while running, so the gates were reset about 90 mV high. With
the gate means saved in scratch copies of the start-up run at tt, vvar read
216 mV over the last 10 ns of the pulse, and both gates ended near 220 mV
against 125 mV.

The attempts were these:

1. The copy's resistor set to 1.55 um against the vvar leg with the bias
   block alone. The error fell to 0.144 % (tt) and 0.148 % (ss_cold). In the
   whole circuit vvar still read 131 mV during the pulse, because with the
   bias block alone vboost settles 9 mV above vbp, where the trim amplifier
   holds it within 1 mV in the whole circuit.
2. The copy's pfet with 2 um fingers like xvar_p. This moved the level but
   kept the same spread of about 12 mV between ss_cold and ff_hot, which comes
   from the wide resistor against the narrow one.

Fix: the copy's resistor is 1.35 um long, set with the copy's gate at vbp.
The copy then lands -0.8 mV (tt), +4.4 mV (ss_cold) and -5.8 mV (ff_hot)
from vvar. The table below gives the osc bench with it.

==============  =========  ===========  ============  ========  =======  =========
Corner          t90 ns     Amplitude %  Frequency %   Offset    Vpk V    MHz
                                                      mV
==============  =========  ===========  ============  ========  =======  =========
tt              50.70      0.912        0.0613        8.26      1.3488   2425.3
ss_cold         52.58      0.652        0.0749        2.37      1.3827   2348.7
ff_hot          57.11      2.577        0.0642        6.89      1.3740   2514.6
tt, 10 samples  42.8-46.4  0.12-1.69    0.059-0.152   7.7-9.1   1.331+   2424-2428
==============  =========  ===========  ============  ========  =======  =========

The lines for single corners come from ``signoff sim signoff/nattankvco.toml
osc --corner CORNER --schematic --samples 0``, and the mismatch line from
``signoff sim signoff/nattankvco.toml osc --corner tt --schematic`` with its
10 samples. The offset is the settled run's gate mean against vvar. The
amplitude at ff_hot keeps only 0.4 % to its limit of 3 %. Three of the ten
samples miss 0.1 % in frequency (0.1104, 0.1110 and 0.1521 %), so the row
wake_frequency_mismatch is not met.

The rest of the frequency distance has two causes, both seen in the scratch
runs of attempt 1 at tt. First, the wake chain takes about 25 ns to turn the
tail on (vbn rises for about 10 ns, then the boost slews the 13 pF tail gate
for about 18 ns), so the swing reaches full amplitude only 10 to 12 ns before
the pulse ends. Its growth draws inversion charge from vctrl through the
10 kOhm of the loop filter, and vctrl was still 63 mV below its level when the
reset opened. As vctrl recovers with a time constant of about 20 ns, it lifts
the floating gates by about 14 mV. The settled run carries the same effect at
a smaller size (its gates rise about 7 mV after its own growth), which is most
of its 8 mV offset. Second, the reset opens at an arbitrary phase of the swing
and cuts about 225 uA of peak current in each 2 kOhm resistor, which leaves the
two gates up to 5 mV apart. Both could be reduced by a tail that turns on
sooner within the pulse, or by a reset that fades out over several cycles
while the vvar copy is still joined.

19 Band range narrowed by the extracted wiring
----------------------------------------------

Seen in: ``signoff sim signoff/nattankvco.toml tuning --corner CORNER`` on the
extracted core of the resized tank, at tt, ss_cold and ff_hot. Band 4 at
0.9 V read 2342.5 MHz at tt against 2427.6 MHz on the schematic, and at
ss_cold no band held the channel's centre, so the summary stopped.

Cause: the drawn core adds about 185 to 190 fF to each tank node and 46 fF
between them. Besides lowering every band by about 4 %, these fixed loads
narrowed the range: band 0 at 0.3 V over band 7 at 1.5 V fell from 1.169 to
1.148 at tt, while the edge budgets at ss_cold and ff_hot need about 1.162.

The attempts were these:

1. The fixed MIM alone, cut from 23.75 to 21.1 um, would have brought band 4
   back but, by the range above, left either band 0 at ss_cold under
   2503.5 MHz or band 7 at ff_hot over 2380 MHz (hand estimate from the
   extracted run at tt).
2. The fixed MIM at 21.1 um with bank units of 5.85 um in place of 5.55 um.
   Band 0 at ss_cold read 2515.5 MHz and band 7 at ff_hot 2363.9 MHz, both
   inside their budgets, but band 4 at 0.9 V at tt read 2417.1 MHz against
   2420 MHz and the osc bench gave 2406.1 MHz.

Fix: the fixed MIM at 20.9 um with the 5.85 um units. The figures of every
corner are in the tank document, section 4: band 4 at 0.9 V at tt reads
2423.8 MHz, band 0 at 0.3 V at ss_cold 2524.1 MHz and band 7 at 1.5 V at
ff_hot 2369.7 MHz.

20 A circuit fault that cannot reach the drawn core
---------------------------------------------------

Seen in: reading the fault tail_filter_units against the extracted benches.
Its patch slips the tail's hold capacitors in ``circuits/tail.spice``, but
the benches simulate the merged extraction of the drawn core, which the
patch does not change, so the startup row cannot see it. Drawing the slip in
``layout/core.tcl`` would need four hold capacitors of 111 um a side, which
the floorplan cannot take.

Fix: the fault stays in the configuration and is listed as a miss in
``signoff/pending``. A second circuit fault, boost_diode_units, slips the
boost diode of the bias block, which stays a schematic. In a scratch copy at
tt the row wake_settling read 114 % against at most 3 %, so it catches it.


21 No start-up margin with hot, high-resistance passives
--------------------------------------------------------

Seen in: ``make crossings`` (the corner crossings record), at
ff_hot_high_passives and ff_hot_high_passives_low_supply on the extracted
core. The settled run ended at 0.713 V and 0.654 V while still moving, t90
was not reached, and the tuning bench's band 7 at 1.5 V ran at about 1 mV.

Cause: the coil follows the corner's metal, so with high passives at 85 C
its Q falls to 7.48 and its parallel resistance to 350 Ohm, against 463 Ohm
at tt. This was first put down to the start-up margin, but the settled run
is flat at 0.63 V from 60 ns on, so the oscillator starts and then runs at
the level that its losses allow. The tank loses more than the tail current
replaces, an effective parallel resistance of about 220 Ohm against the
coil's 300 to 350 Ohm there (review of the drawn core, finding F2), so the
losses that are not the coil's must shrink and the tail current must grow.
The start-up margin binds at ss_hot in band 7 at 1.5 V (finding F7), where
the small-signal bench now measures it. No attempt was made in this step;
the case stands in the pending list as crossing_hot_high_passives.

22 Bank steps not binary on the extracted core
----------------------------------------------

Seen in: ``signoff sim signoff/nattankvco.toml tuning --corner CORNER`` on the
extracted core at tt, ss_cold and ff_hot. In 1/f^2 relative to band 0, and
in units of the band 0 to 1 step, bands 2 and 4 sat at 2.31 and 4.92 at tt
and Vctrl 0.3 V, where the schematic gave 2.07 and 4.17. The real-number
model fits its bank step from b0 alone and takes the binary weighting as its
own equation, so this alone cost it about 0.7 % at band 4 and 0.9 % at bands
6 and 7, against 1 % for the row model_agreement.

Cause: each bit had one plate net shared by its MIMs. Its drain ran across
the row on metal2, beside the source bus, to a pull-up at the core's edge, so
every plate carried about 19 fF (bit 0), 20.6 fF (bit 1) or 25.9 fF (bit 2) to
vss whatever the bit, and about 3.5 fF to its bit line. The switch junction on
the plate did not scale either, because bit 1's two fingers share one drain
strip. With a bit off, its MIMs sit in series with that plate capacitance, so
the off-state capacitance did not scale with the bit and the steps came out
about 1 : 2.2 : 4.7 in capacitance.

Fix: the bank is built of unit cells, each a unit MIM with its own
two-finger switch, its own pull-up and its own short plate strap, drawn by
one procedure of ``layout/core.tcl`` and repeated once for bit 0, twice for
bit 1 and four times for bit 2 on each side. The row's buses start at the
first cell's inner edge, so every cell sees the same wiring. Every plate now
carries 6.8 to 7.2 fF to ground, and at tt bits 1 and 2 step 2.005 to 2.014
and 4.029 to 4.053 times bit 0 over the five Vctrl points. The unit and
fixed MIMs were then resized to re-centre the bands. Both steps are in the
tank document, section 4.

The first runs of the model bench, ``signoff sim signoff/nattankvco.toml
model`` on the shared plates, showed the same fault from the other side: the
model's frequency stood above the transistors' at every held-out point, by
0.29 %, 0.94 %, 0.86 % and 1.15 % at bands 2, 4, 5 and 7 at tt, while its fit
points agreed within 0.06 %. The same bench on the schematic
(``--schematic``, tt) gave 0.04 %, 0.25 %, 0.19 % and 0.36 % at the same four
points, so the extra weight of the larger bits came from the drawn bank. The
model keeps b0 as its step, because the binary weighting must stay the
model's own equation for a bank wired out of order to show.


23 Frequency points read before vctrl settles
---------------------------------------------

Seen in: scratch transients of the model bench at tt, band 4 and 0.9 V, on
the extracted core.

When the oscillation builds up, the varactors' mean charge changes and pulls
vctrl 60 to 90 mV below its source. It recovers through the loop filter's
10 kOhm with a time constant of about 20 ns. Started from noise as the tuning
bench starts its points, vctrl read 0.85 to 0.87 V between 25 and 40 ns and
the frequency 2426 to 2420 MHz. With vctrl within a few millivolts of 0.9 V
the model bench reads 2408 to 2409 MHz, and the osc bench's settled run gives
2412.9 MHz after 240 ns. A frequency read in that window is high by 0.3 to
0.7 % at this point.

Fix in the model bench: each point starts vctrl above its source by the shift
that the oscillation will give it, predicted from the points already run and
corrected by a secant through the reruns, and each point is taken at the
mean vctrl over its measured cycles.

Fix in the tuning bench: the same kicked start, with vctrl and both gates
started where their cycle means will settle, and a point is read only with
its mean vctrl within 1 mV of its source (the tank document, section 5). At
tt band 4 at 0.9 V now reads 2421.83 MHz, against 2434.36 MHz before.


24 Model growth held back to the end of the wake pulse
------------------------------------------------------

Seen in: ``make model-test`` on the first fitted corners, and the model bench
at tt on the extracted core. The model started its envelope only after the
wake pulse and a settling time that the fit could not make negative, so the
fit clamped the settling to 0 and the model's t90 came 22.76 ns after the
transistors'. Its testbench also failed any edge inside the wake pulse.

Cause: on the transistors the boost charges the tail's filter within the
pulse, and the oscillation starts growing about 36 ns after enable at tt,
inside the 60 ns pulse.

Fix: the settling is fitted as the time from the end of the pulse to the
start of growth and may be negative (-18.6 to -33.9 ns over the corners), and
the testbench fails an edge before growth starts, not before the pulse ends.
The model bench then gives a t90 within 0.8 ns of the transistors' at every
corner (``signoff sim signoff/nattankvco.toml model --corner CORNER``).


25 Gate resistance that no bench saw
------------------------------------

Seen in: the review of the drawn core (finding F1), then ``signoff sim
signoff/nattankvco.toml osc --corner CORNER --samples 0`` and the margin
and varactor benches on the extraction with its gate and channel resistance,
at the four locked corners.

Cause: the kit's MOS models hold no gate resistance and the extraction is
capacitance only, so every bench simulated gates of zero resistance. The
varactors' fingers are 50 um by 0.35 um, contacted at both ends, which gives
each device 95.6 Ohm of poly and 12.7 Ohm of contacts, 54 Ohm a side for the
two devices on a gate. The pair's 6 um fingers are contacted at one end
only, because the kit's generator contacts short fingers at alternate ends,
so each pair device carries 198.7 Ohm. With these resistors in the
extraction the varactors' own Q at 2.44 GHz is 0.89 at tt and 0.77 at ss_hot
(varactor bench), the osc bench gives 0.429 V at tt and 0.845 V at ss_cold
at band 4 and 0.9 V and no oscillation at ss_hot and ff_hot, and the
small-signal start-up margin gm Rp / 2 is 0.64 to 0.92 in the worst band
(margin bench), against at least 2.

Fix: ``scripts/gate_resistance.py`` adds each drawn MOS's gate poly and
poly contacts, read from the drawn cells, and each varactor's channel, from
the kit's models at full inversion, to the merged extraction that every
bench simulates. The tank itself is not changed in this step. Short
varactor fingers, a pair that keeps its gate resistance within 2 % of the
tank's loss and a tail sized for ss_hot are the redesign's, and every row
that the present tank misses stands in the pending list with its figure.



26 Channel loss in the transition that the annotation hid
---------------------------------------------------------

Seen in: the review of the annotated benches (finding H1), then ``make
extract`` and ``signoff sim signoff/nattankvco.toml BENCH --corner CORNER``
of the varactor, margin, osc, tuning and pnoise benches on the extraction
whose channel follows Vctrl, at the four locked corners; ``signoff run`` in
the CI run on commit 5d8e9bb gave the same figures.

Cause: the annotation took each varactor's channel at full inversion, 1.4
and 4.2 Ohm a device at tt, where an inversion-mode varactor loses least. One
finger of the kit's model with BSIM4's non-quasi-static switches on shows its
largest loss in the C-V transition, which at L 0.35 um exceeds what a series
resistance can give: small-signal, the standard device's 50 um finger needs
1865 Ohm at 0.9 V at tt against 24 Ohm at 1.5 V, and the low-threshold
device's loss is out of reach from 0.3 to 0.65 V. With the fitted channel the
osc bench at tt gives 0.352 V at 2443.1 MHz, against 0.429 V at 2431.7 MHz
on the full-inversion annotation, and the coil carries 27.2 % of the running
tank's conductance, against 33.4 %. The tuning bench, now running every
point, finds 14 of its 40 points without oscillation at tt and 25 at ss_hot.
In depletion the switched model's transient capacitance is up to 14 times
under its own small-signal value and the quasi-static model's (8.3 times at
tt), so there the
varactor bench's transient loss error reaches 350.64 % at tt and 4391.01 %
at ss_cold: the two models of the kit disagree about the charge itself, and
no series resistance can make the quasi-static finger lose less.

Fix: ``scripts/channel_fit.py`` fits each varactor's channel to the
switched model at its own gate level over the window at every process and
temperature, small-signal and in a transient, and the varactor bench
compares every device with the switched model and gives its whole Q. The
tank is not changed in this step. Standard varactors at L 0.15 um in short
fingers, whose transition loss (least Q 16.7 at tt, 14.5 at ss_hot for a
finger of the switched model) lies within a series resistance's reach, are
the redesign's; every row that the present tank misses stands in the
pending list with its figure.
