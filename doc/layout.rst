.. ------------------------------------------------------------------------------
.. layout.rst   drawn core: floorplan, devices, checks and area
.. ------------------------------------------------------------------------------

=====================
NatTankVCO drawn core
=====================

1 Design
========

The core (pair, tail and tank) is one Magic cell, drawn by ``layout/core.tcl``
from the kit's device generators together with every strap between the
blocks. ``make layout`` runs the script in ``build/layout`` and writes
``build/layout/core.gds``, which is never committed. The script also runs
Magic's DRC on the finished cell and prints the error count to
``build/layout/magic.log``.

The axis of the coil's p1 and p2 is x = 0, and the top edge (y = 0) faces the
coil. Everything that hangs on tankp is on the left and everything on tankn is
a mirror image of it on the right. The centre tap, the pair, the fixed
capacitor and the tail sit on the axis. The sizes of the tank are held in one
table of variables (``tank(...)``) at the top of the script, so a resized tank
is redrawn by editing that table.

.. image:: core_layout.png

The picture is made by ``make layout-png`` (``scripts/layout_png.py``).

2 Floorplan
===========

The regions of the core are listed below from the top edge down.

==============  ===============  ==================================================
Region          y (um)           Content
==============  ===============  ==================================================
vss rail        0 to -2          metal3 across the core, vss port
Pair            -5 to -17        ABBA row of nfets with the cross-coupling buses
Bank            -20 to -79       rows of bit 2, 1 and 0, unit MIMs on the trunks
Fixed MIM       -20 to -44       on the axis, between the trunks
Coupling        -82 to -133      coupling MIM on each trunk, two varactors outwards
Gate bias       -135 to -162     snake resistor each half, gate reset on the axis
Tail gate       -162 to -195     filter resistor left, wake bypass right
Tail            -195 to -231     five rows of the mirror, hold MIMs two a side
vdd rail        -232 to -234     metal3 across the core, vdd port
==============  ===============  ==================================================

The tank nodes run as two metal4 trunks, 2.4 um wide, at x = -14 um (tankp)
and x = 14 um (tankn) from the top edge down to the coupling MIMs. Every MIM
top plate that belongs to a tank node is joined to its trunk on metal4.

Each bank row holds the unit MIMs of one bit (four, two and one of 5.85 um
a side) in a line from the trunk outwards, then the switch and the pull-up.
The units' top plates rise on metal4 to a bus above the row that meets the
trunk, because a straight strap would cross the bottom-plate straps of the
inner units. Their bottom plates are merged on metal3. Each gate carries a
low-threshold varactor next to the coupling MIM and a standard one outside
it, joined to the coupling MIM's bottom plate by metal3 sheets. The gate
reset of each side (switch and 2.1 um series resistor) sits between the axis
and the gate riser of its bias resistor, and the two switch gates meet on
metal3 across the axis and drop to wake at the bypass.

The tap leaves the tail on metal4 and rises to the top edge on metal5 along
the axis. The bank switches' sources reach the vss rail through metal3 risers
near both edges, and metal3 rails along both edges carry vdd from the bottom
rail up to the varactor wells and the bank pull-ups.

The ports are labelled on metal in the top cell. The table below gives their
layers and places.

======  ======  ==============================================
Port    Layer   Place
======  ======  ==============================================
tankp   metal4  left trunk, reaching the top edge
tankn   metal4  right trunk, reaching the top edge
tap     metal5  axis, from the tail to the top edge
vss     metal3  top rail
vdd     metal3  bottom rail
vbp     metal2  left edge, at the filter resistor
vboost  metal2  right edge, at the wake bypass
wake    metal2  right edge, at the wake bypass, up to both reset switches
vctrl   metal2  left edge, across all four varactors
vvar    metal2  left edge, under both gate-bias resistors
b0      metal2  bit line between the bit 0 switches
b1      metal2  bit line between the bit 1 switches
b2      metal2  bit line between the bit 2 switches
======  ======  ==============================================

3 Devices
=========

3.1 Fingers
-----------

Magic extracts every finger as its own device, so the drawn fingers set the
size of every extracted transient. The drawn fingers are listed below.

==================  ============  =======  ============  ================================
Device              W / L (um)    Fingers  Finger (um)   Reason
==================  ============  =======  ============  ================================
pair, each side     24 / 0.15     4        6             ABBA row, gates contacted at alternate ends
pair dummies        \-            2        6             one at each end of the row
tail                900 / 0.5     180      5             the bias diode's unit, for the mirror ratio
tail dummies        \-            10       5             one at each end of each row
wake bypass         20 / 0.15     4        5             as in tail.spice
varactor, each      300 / 0.35    6        50            as in tank.spice, lvt and standard
bank switch bit 0   16 / 0.15     1        16            as in tank.spice
bank switch bit 1   32 / 0.15     2        16            as in tank.spice
bank switch bit 2   64 / 0.15     4        16            as in tank.spice
pull-up, each       0.42 / 1      1        0.42          as in tank.spice
gate reset, each    3 / 0.15      1        3             as in tank.spice
==================  ============  =======  ============  ================================

The pair went from 8 fingers of 3 um to 4 fingers of 6 um a side, and
``circuits/pair.spice`` carries the new count and junction areas. Each gate
finger of the pair is contacted at one end only (the generator staggers the
contacts at L = 0.15 um), which gives about 160 Ohm of gate resistance a
device. The varactor gates are contacted at both ends and joined on metal3 at
both ends of their bars, because they carry the tank's swing. Their 50 um
source and drain strips are strapped to vctrl on metal2 over the middle 80 %
of their length, which keeps the strips' series resistance low. The bank
switches' 16 um strips are strapped over their lower 45 % to the source and
their upper 45 % to the drain.

Note that a 50 um varactor finger holds 143 squares of poly. At the 48.2
Ohm/sq of Magic's rules and with both ends contacted, that is about 570 Ohm a
finger and about 48 Ohm for the twelve fingers of a gate, in series with the
gate's capacitance. No bench sees it, because the core is extracted with
capacitance only and the kit's models hold no gate resistance. The tail keeps
the bias diode's 5 um unit, so its fingers stay at 180.

3.2 Extracted devices
---------------------

``signoff extract signoff/nattankvco_core.toml core`` writes
``build/extracted/core.spice``. Its devices are counted below.

=========================  =======
Model                      Devices
=========================  =======
pfet_01v8                  208
pfet_01v8_lvt              12
nfet_01v8                  30
cap_mim_m3_1               21
res_high_po_0p35           5
Total                      276
=========================  =======

The three snake resistors are drawn with segment lengths chosen so that Magic
extracts 150 um and 2000 um, as in the schematics (149.49 um and 1999.91 um
in the extracted netlist). The straight series resistors extract at 2.1 um.

4 Checks
========

``signoff run -j 2 signoff/nattankvco_core.toml`` gave the results below.

===============  ======  ==============================================================
Check            Result  Figure
===============  ======  ==============================================================
drc              pass    no violation in the kit's KLayout deck and Magic's full rules
lvs              pass    48 devices and 13 ports match, after parallel fingers merge
pex              pass    2129 fF of wiring capacitance (core.wiring_fF)
core_amplitude   pass    1.2845 V at tt, 1.3272 V at ss_cold, 1.3115 V at ff_hot
pair_cross_via   caught  lvs: 12 nfets in the layout against 11, a floating gate net
===============  ======  ==============================================================

The row core_amplitude needs at least 0.7 V.

5 Area
======

The table below gives the core's bounding box (the LVS figure
core.area_um2 of ``signoff run signoff/nattankvco_core.toml``) and the total
with the coil. The coil's footprint is its 273 um outer size plus its 20 um fill
keep-out on each side.

==========================  ===============  ===========
Item                        Size (um)        Area (um2)
==========================  ===============  ===========
Core                        186.8 x 234.405  43787
Coil with keep-out          313 x 313        97969
Total                                        141756
==========================  ===============  ===========

6 Simulation time
=================

The figures of this section and the next were taken on the earlier drawing of
the tank (one varactor of 44 fingers a side, single bank MIMs) and have not
been rerun on the present one.

Each extracted finger is a BSIM4 instance of its own, so the extracted core
holds 354 transistors where the schematic core holds 18. The table below
gives the CPU time of single runs at tt on one thread.

=====  =========  =========  ======  ==========================================================================
Bench  Schematic  Extracted  Budget  Command
=====  =========  =========  ======  ==========================================================================
core   0.47 min   3.8 min    1 min   ``signoff sim signoff/nattankvco_core.toml core --corner tt``
osc    3.7 min    29.0 min   3 min   ``signoff sim signoff/nattankvco.toml osc --corner tt --samples 0``
=====  =========  =========  ======  ==========================================================================

The schematic figures add ``--schematic`` to the same commands. The osc deck
names the varactor gates as ``xsettled.xdut.xcore.xtank.gatep``, a path that
signoff does not rewrite for the extracted netlist, so ngspice stops with an
``.ic`` syntax error. The extracted figure comes from a copy of the deck with
the gates named ``xcore.xtank_gatep``. Under signoff it ran into the
30-minute time-out, so the deck signoff had written was run by ngspice alone
(1742 s of CPU) and measured with ``python3 -m measure.oscillation``.

The extracted core runs about eight times slower than the schematic, so
finger count alone cannot meet the budgets. The present drawing extracts 250
transistors, of which the tail holds 190. Merging
the parallel fingers of each device in the extracted netlist (signoff's
``extracted`` key) would bring the core back to about 20 transistors.

7 Extracted capacitance
=======================

On the present drawing, the capacitors of ``build/extracted/core.spice``
(written by ``signoff extract signoff/nattankvco_core.toml core``) sum to
185 fF on tankp and 190 fF on tankn, 182 fF on each varactor gate (76 fF of
it to vctrl) and 46 fF between the tank nodes.
The fixed MIM (``tank(fixed_w)`` and ``tank(fixed_l)`` in the script) is the
part that is trimmed to absorb this wiring.

On the earlier drawing the extracted tank nodes carried about 225 fF of
wiring each, where the schematic estimated 25 fF. The largest parts of that
netlist are listed below.

=================================  ========  ==============================================
Between                            fF        Source
=================================  ========  ==============================================
tankp and gatep (tankn and gaten)  108.5     metal4 over metal3 inside the coupling MIM
tankp and tankn                    50.2      the same inside the fixed MIM, and the pair
tank node and vss                  22 to 31  trunks, pair buses and bank straps
gatep and vctrl, vss, vdd          66        varactor bars, coupling MIM plate, well straps
bank plate and vss                 13 to 24  bottom plates and switch drains
=================================  ========  ==============================================

Magic's rules count 84 aF/um2 of metal4 over metal3 under every MIM, about
4.2 % of the MIM's own 2 fF/um2, although the MIM plate lies between them.
With these loads the osc run above gave 2363.1 MHz, 1.2831 V, t90 49.3 ns
and 10.72 mW at tt, against 2461.9 MHz, 1.3191 V, 50.3 ns and 10.59 mW on
the schematic.
