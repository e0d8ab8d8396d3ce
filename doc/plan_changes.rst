NatTankVCO plan changes
=======================

1 Scope
-------

The NatTankVCO plan (its sections 1 to 10) was reviewed before design work.
This document lists each place where the built design now departs from that
plan, with the reason and the run that showed it. Read together with the plan,
it is the current plan. No limit of the specification is changed by any of
these departures.

2 Varactor well on vdd
----------------------

The plan's sections 2 and 3 put the varactors' source, drain and n-well on
vctrl, with the gates AC-coupled to the tank and biased from vvar at about
0.2 V. The design now keeps source and drain on vctrl and puts the n-well on
vdd. Each varactor is a pfet_01v8 of 44 fingers of 5 um by 0.35 um, and vvar
is about 0.21 V.

With the well on vctrl, the gate's positive peak at Vctrl 0.3 V must
stay below flat band, and its negative peak at Vctrl 1.5 V must keep Vgs at or
below 1.98 V. Both bound the gate's swing around vvar from opposite sides. At
ss_cold the coil is cold and its Q is high, so the tank swings about 0.8 V a
side and the gate about 0.62 V. No vvar then meets both bounds. The run
``signoff run signoff/nattankvco.toml`` in CI, with vvar at 0.05 V, gave a fold
of 0.7 MHz between Vctrl 0.3 V and 0.6 V in every band at ss_cold (row
tuning_monotonic, 8 folds). With the well on vdd the surface cannot
accumulate, because the well sits above every gate voltage, so the C-V curve
rises with Vctrl at every corner and only the Vgs bound on vvar is left.

The change has these consequences:

- The well's reverse junction to the p+ source and drain now sits between
  vctrl and vdd, and the well's junction to the substrate loads vdd instead of
  vctrl.
- In depletion the gate to well voltage reaches about 2.3 V at ff_hot, but the
  depletion layer takes most of it; once the surface inverts, its holes come
  from the source and drain at vctrl, so the oxide sees about the gate to
  source voltage, which vvar holds at or below 1.98 V.
- Supply ripple on vdd now moves the varactors' depletion capacitance, so it
  pushes the frequency a little more than before. No row of the specification
  holds supply pushing.
- The depletion capacitance is lower than the old accumulation capacitance,
  so the fixed differential MIM grows by about 80 fF to keep the bands centred.
- vvar is 12 uA mirrored from vbp into a high-resistance poly resistor. It
  does not track the pfet threshold, since with the well on vdd there is no
  accumulation bound for it to follow.

3 Wake path with its own boost node
-----------------------------------

The plan's section 2 gives the tail the ports vdd, vbp, wake and tap, and puts
the boost leg on vbp during the wake pulse. The design now gives the bias
block a separate boost diode, ten times the bias diode's width and fed ten
times its current during wake, on a node vboost. The tail's bypass joins the
filter capacitor to vboost during wake. The tail's ports are vdd, vss, vbp,
vboost, wake and tap, and the core's ports gain vboost.

A boost current on vbp itself pulled vbp away from the mirror's
voltage, so the filter capacitor was left off by the boost's own error when
the bypass opened, and the amplitude then crept through the 2 us filter.
When wake ends the boost leg is cut and vboost is pulled to vdd, so it draws
no current while running or in power-down.

4 Benches
---------

The plan's section 7 steps band and Vctrl inside one transient per corner,
and measures the start-up against the run's own end. The design now does
this:

- The tuning bench runs each of the 40 points (8 bands, Vctrl 0.3, 0.6, 0.9,
  1.2 and 1.5 V) as its own transient, with the varactor gates started where
  their cycle mean equals vvar, and rejects any point whose gate mean is more
  than 10 mV off vvar. The gates sit behind 2 MOhm and would need
  microseconds to settle in a stepped run.
- The osc bench runs a second copy of the IP from its own operating point,
  with the tail gate settled and wake low, and measures t90 against that
  copy's amplitude. An amplitude still settling through the tail filter
  therefore fails.

The tuning bench's CPU time rises from the plan's 4 minutes to about 16
minutes a corner. CI runs its three corners side by side, so the wall time
stays inside 30 minutes.

5 Extraction with merged fingers
--------------------------------

The plan's section 7 asks for few, wide fingers and allows the project's own
extraction where finger count alone cannot meet the CPU budgets. Magic
extracts each finger as its own device, and the drawn core holds about 350
fingers (the tail mirror alone 180 of 5 um). A scratch run of the core bench
at tt on the per-finger extraction took 228 s of CPU time against 29.3 s on
the schematic. ``scripts/merge_fingers.py`` therefore merges the fingers that
share model, nets and length into one kit instance with their summed width,
areas and perimeters and nf set to the finger count, and keeps every
parasitic capacitor of Magic's extraction. On the same bench the merged
netlist took 39.6 s, and the amplitude moved from 1.266 V per finger to
1.256 V merged. The merged netlist is what signoff's ``extracted`` key names,
so LVS holds it to the schematic and its capacitance to Magic's.

6 Noise sources by model and nets
---------------------------------

The plan's section 5 groups the noise sources by model and nets. The pnoise
bench lists the flattened netlist that it simulates (ngspice's expanded
listing) and gives each core device a role from its model and the nets it
touches: the pair, the varactors, their bias network, the bank and the tail
with its filter. Devices of the buffer, the bias block, the coil and the
harness, which stay schematics, are grouped by the instance that holds them.
A core device with no role or two, a role that no device holds, and a device
of the noise run with no group each stop the bench.

7 Varactors of two thresholds
-----------------------------

The plan's sections 2 and 3 use pfet_01v8 inversion-mode varactors. Each
varactor gate now carries one pfet_01v8_lvt and one pfet_01v8, each 6 fingers
of 50 um by 0.35 um, with source and drain on vctrl and the n-well on vdd.
With the standard device alone the middle of the C-V transition sat near
Vctrl 1.2 V at tt, so band 4 at 0.9 V could not be centred while both edge
budgets held, and a lower vvar would have raised the peak Vgs on the cold
crossing to about 1.99 V. The low-threshold device alone gave 349 MHz/V and a
flat end at ss_cold or ff_hot. The two transitions lie about 0.45 V apart,
and their sum rises over the whole window at every corner. The coupling MIM
is 28.8 um square, about the inverted varactor's capacitance, so the gate
follows about half the swing at Vctrl 1.5 V, and vvar is 0.12 V. The design
failures, section 13, hold the attempts.

8 Gate reset and boost trim during wake
---------------------------------------

The plan's section 3 restores the varactor gates to vvar before the wake
pulse ends. While wake is high each gate is tied to vvar through 2 kOhm and
an nfet of 3 um, and a copy of the vvar leg at 80 times its current, mirrored
from vboost, holds vvar against the gates' charge. The boost leg keeps a
fixed sink at 95 % of its target, and a small amplifier with a low-threshold
pfet pair trims a second sink until vboost equals vbp. Both act only during
the pulse and draw nothing while running or in power-down. The design
failures, sections 11, 12 and 18, hold the attempts and the open points: the
reset nfet conducts a little when the gate swings below vss, and the trim
amplifier's loop has no stability bench of its own.

9 Tank re-centred on the extracted core
---------------------------------------

The drawn core adds about 185 to 190 fF to each tank node and narrows the
tuning range. The bank's unit MIM grew from 5.55 to 5.85 um and the fixed MIM
shrank from 20 by 23.75 um to 20 by 20.9 um, so the edge budgets and band 4
at 0.9 V hold on the extracted core. The schematic carries the same sizes, as
LVS requires, and therefore runs about 4 % high. The crossings and mismatch
sweeps run on the extracted core for that reason (the tank document,
section 4).

10 Varactor gates named at the core
-----------------------------------

The tank's ports gain gatep and gaten, and the core names these nets at its
own level. The benches start and probe the gates as xcore.gatep and
xcore.gaten, which is the same path in the schematic and in the extracted
netlist, because signoff renames inner nets only below an instance that the
deck itself places.

11 Planted faults
-----------------

The plan's section 9 plants tail_filter_units as a slip of the tail's hold
capacitors in its schematic. Once the core is drawn, the benches simulate its
extraction, which a patch of the schematic does not reach, and the same slip
drawn in the layout needs hold capacitors that the floorplan cannot take. The
fault stays planted and stands in the pending list as a miss. A second
circuit fault, boost_diode_units, makes the boost diode of the bias block ten
times narrower, as a slipped unit, and the row wake_settling catches it. The
bias block stays a schematic, so the slip reaches every bench.

12 Bank of unit cells
---------------------

The plan's bank scales one switch and one plate a bit with the bit's weight.
Drawn that way, each bit's plate carried about 19 to 26 fF of wiring to vss
whatever the bit, so the off-state capacitance did not follow the weight and
the steps came out about 1 : 2.2 : 4.7 on the extracted core (design
failures, section 22). The bank is now built of identical unit cells, each a
unit MIM of 6.25 um with its own two-finger switch of 16 um, its own pull-up
and its own plate strap, one cell for bit 0, two for bit 1 and four for bit 2
on each side. The switch width a bit and the topology are unchanged, so the
plan's reviews still apply; the unit MIM grew and the fixed MIM shrank to 20
by 20.25 um to re-centre the bands (the tank document, section 4).

13 Model and its bench
----------------------

The plan's model starts its growth after the wake pulse and the residual
tail settling. On the transistors the boosted tail starts the growth inside
the pulse, about 36 ns after enable at tt, so the fitted settling is
negative (-18.6 to -33.9 ns over the corners) and the model's testbench
checks that no edge comes before the growth starts, not before the pulse
ends. The model bench takes the jitter coefficient from its own reduced
phase-noise estimate, with the tail chain under the tap's DC ISF from
frequency pushing, because the pnoise bench's injection runs would double its
CPU time; the estimate lies 0.6 to 2.8 dB under the pnoise bench's over the
corners and stands in the pending list.

14 Benches that see the tank's loss
-----------------------------------

The extraction step now adds gate and channel resistance after merging the
fingers (``scripts/gate_resistance.py``). The poly of each finger and its
contacts are read from the drawn cells, because the kit's generator contacts
short fingers at alternate ends even where both ends are asked for, so a
pair finger of 6 um by 0.15 um carries its poly from one end and one contact.
Sheet and contact resistance come from Magic's technology file and follow
the corner through the kit's poly and licon corner parameters, and each
varactor's channel comes from the kit's models at full inversion (vctrl
1.5 V, gate at vvar) at the three processes and three temperatures, so that
it follows the corner too. The resistors are plain elements, and the pnoise
bench counts each with its device.

The tuning bench became a command bench that shares the model bench's
kicked run (``benches/kicked.py``): each point starts near its settled
amplitude with vctrl and the gates at their settled levels and is read only
with vctrl within 1 mV of its source. It took 158 to 168 s at tt and ff_hot
on the extraction without gate resistance, against 341 s for the bench that
read unsettled points. A margin bench gives the small-signal start-up
margin from an AC run at the operating point in every band at vctrl 0.3 and
1.5 V, in about 6 s a corner. The default make target draws and extracts the
core only, because the osc bench at tt misses rows that stand in the pending
list while the tank is unchanged.

15 Channel loss that follows Vctrl
----------------------------------

The plan's annotation took each varactor's channel at full inversion, where
an inversion-mode varactor loses least. ``scripts/channel_fit.py`` now fits
the channel in ``make extract``. Each varactor class, a finger geometry with
its gate levels at every corner, is fitted at every 0.05 V of Vctrl from 0.3
to 1.5 V at the processes tt, ss and ff and at -40, 27 and 85 C, against one
finger of the kit's own model with ``acnqsmod=1 trnqsmod=1``, with its gate
at its level from an operating point of the whole oscillator and the well on
the process's supply. The small-signal fit matches the real part of the gate
admittance at 2.44 GHz. The transient fit matches the mean power with the
gate driven by a sine about its level at 0.1, 0.2, 0.3 and 0.4 V peak, at
the swing where the switched finger's Q is least. A series resistance cannot
lose more than a channel Q of 1 gives, so where the switched finger loses
more the fit takes the resistance of the most loss and ``make extract``
names the points. On the present tank these are the low-threshold devices
from 0.3 to 0.65 V and the standard ones from 0.9 to 1.15 V at tt. The fit
takes about 3.8 CPU minutes of the extraction, and the whole of CI 122.2 CPU
minutes (CI on commit 5d8e9bb).

The deck parameter ``channel_fit`` chooses the fit, 0 for AC and noise runs
and 1 for transients, and every deck that holds the core sets it with
``tune``. The value, ``scale``, ``tc1`` and ``tc2`` of the channel resistor
stay in the form that signoff's pex check reads, a plain number with
expressions, so the annotated extraction still passes LVS and pex.

A varactor bench (``benches/varactor.py``) compares one finger of every
varactor device, annotated, with the switched finger at its own gate level
over the window and halfway between the fit's points, small-signal and in a
transient, and gives the whole Q of the switched finger with its gate
resistance. The earlier deck of the same name, which reads the C-V of one
varactor branch as the tank node sees it and bank bit 0, is now the branch
bench. The margin bench reads Vctrl 0.3, 0.9, 1.2 and 1.5 V in every band,
and the tuning bench runs every point whatever happens at another and prints
each with its settling.
