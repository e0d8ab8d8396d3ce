.. ------------------------------------------------------------------------------
.. coil.rst   tank coil model, derivation and figures
.. ------------------------------------------------------------------------------

==========================
NatTankVCO tank coil model
==========================

1 Design
========

The tank inductor is a centre-tapped, symmetric met5 octagon of 3 turns. It is
not drawn. ``circuits/coil.spice`` holds a lumped three-port model of it, placed
outside the drawn core, with ideal R, L, C and K elements. The topology follows
the centre-tapped model of "Modeling and simulation of differential inductance
and its application in oscillator circuit" (Li, Wan, Zhu and Xue), section 1
and figure 1, with the fill and lead-in additions of its sections 2.1, 2.2 and
3.2. The model meets Ldiff 3.0 nH and Qdiff 10 at 2.44 GHz and 27 C, and its
self-resonance lies above 13 GHz.

The drawn geometry that every value is derived from is listed below.

=========================  ===========  ==================================================
Quantity                   Value        Note
=========================  ===========  ==================================================
Shape                      octagon      symmetric, centre tap on the axis
Turns n                    3            two crossover pairs on met4 underpasses
Outer size dout            273 um       flat to flat
Track width w              18 um        met5, 1.2 um thick
Spacing s                  2 um
Inner size din             157 um       dout - 2 n w - 2 (n - 1) s
Lead-in lines p1, p2       50 um        met5, 18 um wide, 20 um pitch, coil edge to core
Tap line                   89 um        met4, 10 um wide, centre to the tail
Fill keep-out              20 um        fill ring outside the outer turn
=========================  ===========  ==================================================

The outer size is larger than a first estimate of 250 um. At 0.0285 Ohm per
square a 250 um coil of 3 nH leaves almost no loss budget above its DC
resistance and substrate loss, so the track was widened to 18 um and the
coil grown until Ldiff reached 3.0 nH.

The ports are listed below.

=====  ====================================================================
Port   Function
=====  ====================================================================
p1     tank node, through the lead-in line
p2     tank node, through the lead-in line
tap    centre tap, fed by the PMOS tail (high impedance)
vss    substrate and fill reference
=====  ====================================================================

2 Model values
==============

2.1 Inductance
--------------

The total inductance of the spiral is taken from "Simple accurate expressions
for planar spiral inductances" (Mohan, Hershenson, Boyd and Lee), with the
octagon coefficients of its modified Wheeler and current-sheet expressions.
With davg = (dout + din) / 2 = 215 um and fill ratio
rho = (dout - din) / (dout + din) = 0.270:

* modified Wheeler, L = 2.25 mu0 n^2 davg / (1 + 3.55 rho) = 2.795 nH
* current sheet, L = mu0 n^2 davg 1.07 / 2 (ln(2.29 / rho) + 0.19 rho^2) = 2.800 nH

The mean, 2.798 nH, is used. The split into two half-coils and their coupling
is not given by those expressions. It was computed by a partial-inductance sum
in the manner of Greenhouse, "Design of planar rectangular microelectronic
inductors": every straight piece of the drawn path is a centreline filament,
mutual terms are the Neumann integral, and self terms are the rectangular-bar
formula L = (mu0 l / 2 pi) (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l).
It gives 0.867 nH for each half and 0.474 nH between them (2.68 nH in all,
4 % below the expressions above), so k1 = 0.547. Ls1 is then set so that the
total matches the expressions, Ls1 = 2.798 nH / (2 (1 + k1)) = 0.904 nH.

The tap line (Ls2) and the lead-in lines use the same bar formula and
filament sum. The tap line lies on the symmetry axis, so its coupling to the
two halves has opposite signs (the sum gives +0.009 and -0.012, and the model
uses 0.010 for both). The two lead-in lines carry opposite currents in the
differential mode, and their coupling is negative in the model's dot
convention.

2.2 Resistance
--------------

Resistances come from the sheet resistances of the kit's technology LEF
(sky130_fd_sc_hd, nominal, LAYER met5 and LAYER met4): 0.0285 Ohm per square
for met5 and 0.047 Ohm per square for met4. Each half-coil holds 1047 um of
met5 and 28 um of met4 underpass, so its DC resistance is 1.73 Ohm. Via4
arrays are neglected. Each lead-in line adds 0.079 Ohm, and the tap line
0.418 Ohm.

2.3 Skin and eddy branches
--------------------------

Each half-coil resistance is split into Rs1 in parallel with a branch Rp + Lp,
in the manner of the skin-effect ladder of Cao et al., "Frequency-independent
equivalent-circuit model for on-chip spiral inductors". Rs1 = Rp = 2 Rdc
(3.463 Ohm) keeps the DC resistance at the value of section 2.2. Lp is
**tuned** so that the model meets Qdiff 10 at 2.44 GHz, and it lumps skin and
proximity effect in the tracks together with the eddy loss in the fill that
the reference paper treats in its section 2.1. The tuned Lp of 0.135 nH puts
the branch corner (Rs1 + Rp) / (2 pi Lp) at 8.2 GHz and raises the series
resistance by 8 % over DC at 2.44 GHz.

2.4 Capacitance
---------------

Area and fringe capacitance to substrate come from the technology LEF: met5
6.32 aF/um2 and 38.85 aF/um, met4 8.42 aF/um2 and 36.68 aF/um. Sidewall and
overlap coefficients come from the sky130A Magic technology file, extract
section (style ngspice): met5 sidewall 155 aF/um divided by (spacing + 0.5 um),
which is 62.0 aF/um at 2 um, and met5 over met4 68.33 aF/um2.

* Cox. The spiral covers 38472 um2 (243.2 fF). Its free edges count fully and
  edges that face another track count half, 2850 um in all (110.7 fF), so the
  total is 353.9 fF. A half-coil's potential falls linearly from its port to
  the centre, so its distributed capacitance appears at the port as one third.
  Cox/6 (59.0 fF) is placed at each coil end and the remaining 2 Cox/3
  (235.9 fF) at the centre node.
* Cs. In differential mode the adjacent tracks 0 and 1 differ by 2/3 of the
  port voltage along their whole length, and tracks 1 and 2 by 1/3. With
  389 um and 323 um of shared edge on each side, the sidewall term is
  62.0 aF/um x 2 (389 x 4/9 + 323 x 1/9) = 25.9 fF. The two crossovers (18 by
  18 um each, 22.1 fF) see 2/3 and 1/3 of the voltage and add 12.3 fF, so Cs
  is 38.2 fF between the coil ends.
* Fill. The fill ring lies 20 um outside the outer turn. The met5 sidewall
  coefficient at that spacing (7.6 aF/um) over the 905 um outer perimeter
  gives 6.8 fF, placed half at each coil end.
* Lead-in lines. Each line is 50 by 18 um of met5, 5.7 fF of area and 2.9 fF
  of fringe (its inner edge faces the other line and counts half), so 8.6 fF
  to ground. The 2 um gap between the lines adds 3.1 fF between p1 and p2.
* Tap line. 89 by 10 um of met4 gives 14.0 fF to ground.

2.5 Substrate
-------------

The kit files give no substrate resistivity. A lightly doped p substrate of
10 Ohm cm is assumed, with an effective depth of 100 um (about the coil's
radius). Following the per-area form of Yue and Wong, "On-chip spiral
inductors with patterned ground shields for Si-based RF ICs", this gives
Gsub = 1e-7 S/um2 and Csub = 1.04 aF/um2 under the spiral's area, split in
the same 1/6, 1/6, 2/3 ratio as Cox. The time constant Rsub Csub = 10.4 ps does
not depend on the assumed depth. The substrate costs about 8 % of the Q at
2.44 GHz, and a different resistivity would move Lp in section 2.3.

2.6 Temperature coefficient
---------------------------

Every metal resistance (Rs1, Rp, Rs2 and the lead-in lines) carries the met5
coefficients of the kit's ngspice model sky130_fd_pr__res_generic_m5 (resistor
and capacitor parameters, tc1rm5 and tc2rm5): tc1 = 3.5e-3 per K and
tc2 = -7.5e-7 per K2. The kit quotes them about 30 C. The model applies them
about ngspice's nominal 27 C, where the sheet resistance is taken as
0.0285 Ohm per square. The met4 lines use the same figures, since the kit's met4
coefficient (tc1rm4, 3.424e-3 per K) differs by 2 %. The substrate resistances carry no
coefficient.

Every metal resistance is also scaled by rm5 / 0.0285, where rm5 is the met5
sheet resistance that the kit's resistor and capacitor corner file sets
(0.0285 Ohm per square typical, 0.03361 with high and 0.02339 with low
resistors and capacitors, and 0.0358 and 0.0212 for the mixed files). The
coil therefore follows the corner's metal as well as its temperature, and the
hot coil with high metal resistance, its worst case for Q, appears at the
crossing of fast transistors with high passives. The coil bench gave these
figures (``signoff sim signoff/nattankvco.toml coil`` at each corner):

=========  =============  ======  =========
Corner     rm5            Qdiff   Rp
=========  =============  ======  =========
tt         0.0285         9.99    463 Ohm
ss_cold    0.03361        10.86   503 Ohm
ff_hot     0.02339        10.11   469 Ohm
=========  =============  ======  =========

The same bench at two crossings of benches/crossings.toml (``signoff sim
benches/crossings.toml coil --corner CORNER``) gave Qdiff 14.06 and Rp
647 Ohm at ss_cold_low_passives (rm5 0.02339, -40 C), the coil's best case,
and Qdiff 7.48 and Rp 350 Ohm at ff_hot_high_passives (rm5 0.03361, 85 C),
its worst.

2.7 Value table
---------------

The element values of ``circuits/coil.spice`` are listed below.

==================  ================  ============================================
Element             Value             Origin
==================  ================  ============================================
Ls1 (each half)     0.904 nH          Mohan expressions, split by k1
k1                  0.547             partial-inductance sum
Rs1 (each half)     3.463 Ohm         2 Rdc, metal (section 2.3)
Rp (each half)      3.463 Ohm         2 Rdc, metal (section 2.3)
Lp (each half)      0.135 nH          tuned to Qdiff 10
Ls2                 59.3 pH           bar formula, tap line
Rs2                 0.418 Ohm         met4 tap line
k2                  +0.010, -0.010    partial-inductance sum, opposite signs
Llead (each)        22.4 pH           bar formula
Rlead (each)        0.079 Ohm         met5 lead-in line
klead               -0.434            filament sum, opposite currents
Clead (each)        8.6 fF            LEF area and fringe
Cpair (p1 to p2)    3.1 fF            Magic sidewall
Cs                  38.2 fF           Magic sidewall and overlap, energy weighted
Cfill (each end)    3.4 fF            Magic sidewall at 20 um
Cox (each end)      59.0 fF           LEF, Cox/6
Cox (centre)        235.9 fF          LEF, 2 Cox/3
Rsub (each end)     1560 Ohm          assumed substrate
Csub (each end)     6.6 fF            assumed substrate
Rsub (centre)       390 Ohm           assumed substrate
Csub (centre)       26.6 fF           assumed substrate
Ctap                14.0 fF           LEF, met4 tap line
tc1, tc2            3.5e-3, -7.5e-7   met5, on every metal resistance
metal               rm5 / 0.0285      kit corner, on every metal resistance
==================  ================  ============================================

3 Differential reduction
========================

``measure/touchstone.py`` reads the bench's two-port file with scikit-rf and
forms the differential reflection by equation 1 of the reference paper,
then equations 2 to 4 for Zdiff, Ldiff and Qdiff:

* Sdiff = (S11 - S12 - S21 + S22) / 2
* Zdiff = 2 Z0 (1 + Sdiff) / (1 - Sdiff)
* Ldiff = Im(Zdiff) / omega, Qdiff = Im(Zdiff) / Re(Zdiff)
* Rp = abs(Zdiff)^2 / Re(Zdiff), the differential parallel loss resistance

The paper's equation 1 carries a second term for a third (tap) port. That
term is exactly the reduction of the three-port with the tap port left open,
so a two-port taken with the tap open, as under the tail's current source,
needs only the first term. A run with the tap grounded (section 4) gives the
same figures to every printed digit, because the model is symmetric.

Zdiff is interpolated linearly in frequency. The self-resonance is the first
crossing of Im(Zdiff) from positive to negative. If there is none inside the
file's span, the command prints the top of the span as ``srf_min_ghz`` and says
so. The capacitance that the coil adds across the tank (``cdiff_ff``) is taken
as one parallel resonance against the inductance at the bottom of the span,
Cdiff = (1 / L(fmin) - 1 / Ldiff) / omega^2. A missing, truncated, garbled or
non two-port file, a frequency outside the span or above the self-resonance
makes the command exit nonzero.

4 Figures
=========

Every figure below comes from the model. ``benches/coil.sp`` drives p1 and p2
from two 50 Ohm ports of ngspice's S-parameter analysis, leaves the tap open,
and sweeps 0.5 to 10 GHz in 951 points. It was run with ngspice 45 on copies
of ``circuits/coil.spice`` and the deck, and each file was read with
``python3 -m measure.touchstone coil.s2p --freq 2.44e9``. The runs are listed
below. Each took 0.01 to 0.02 s of CPU time.

============  =====================================================================
Run           Content
============  =====================================================================
coil-27       the deck as written, .temp 27
coil-85       the deck with .temp 85
coil-m40      the deck with .temp -40
coil-wide     .temp 27, sweep to 30 GHz in 2951 points, for the self-resonance
coil-nocap    .temp 27, every capacitor of the model set to 1e-21 F
coil-tapgnd   .temp 27, tap grounded through a 0 V source
============  =====================================================================

The figures at 2.44 GHz are listed below.

=====================================  ===========  ============
Figure                                 Value        Run
=====================================  ===========  ============
Ldiff                                  2.995 nH     coil-27
Qdiff at 27 C                          9.99         coil-27
Qdiff at 85 C                          8.61         coil-85
Qdiff at -40 C                         12.27        coil-m40
Rp, differential parallel loss         463 Ohm      coil-27
Rp at 85 C                             401 Ohm      coil-85
Rp at -40 C                            567 Ohm      coil-m40
Cdiff, single-resonance estimate       49.4 fF      coil-27
Ldiff at 0.5 GHz                       2.894 nH     coil-27
Self-resonance                         13.33 GHz    coil-wide
Ldiff with no capacitance              2.884 nH     coil-nocap
Qdiff with no capacitance              11.32        coil-nocap
=====================================  ===========  ============

Within the standard span the deck prints ``srf_min_ghz = 10`` in place of a
self-resonance, and the coil-wide run places it at 13.33 GHz, well above the
7 GHz target. The row coil_q of the specification holds Qdiff at 2.44 GHz and
tt within 9.5 to 10.5.

5 Use in the tank
=================

Ldiff at 2.44 GHz already contains the coil's own capacitance. The rest of the
tank must therefore supply 1 / (omega^2 Ldiff) = 1.421 pF at 2.44 GHz, and the
coil's capacitance must not be counted a second time. Where a design step uses
the inductance without the model's capacitors (2.884 nH, run coil-nocap), the
coil adds 54 fF across the tank (the difference of the two susceptances). The
single-resonance estimate from the S-parameters alone is 49 fF, lower because
the skin branch raises the low-frequency inductance.

The tank loss of the coil is a differential parallel resistance of 463 Ohm at
27 C, 401 Ohm at 85 C and 567 Ohm at -40 C. Its noise is 4kT/Rp at the tank.

6 Limits of the model
=====================

The model's values are computed, not fitted to an electromagnetic simulation
or a measurement, and no such data exist for this coil. The substrate
resistivity is assumed (section 2.5), and Lp is tuned to the stated Q
(section 2.3). The coupling k1 rests on a filament sum that reads 4 % below
the Mohan expressions.
