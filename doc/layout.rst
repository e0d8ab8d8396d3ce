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
Bank            -20 to -56       MIMs on the trunks, switches and pull-ups outwards
Fixed MIM       -20 to -46       on the axis, between the trunks
Coupling        -59 to -95       coupling MIM on each trunk, varactor outwards
Gate bias       -96 to -123      snake poly resistor under each half
Tail gate       -125 to -153     filter resistor left, wake bypass right
Tail            -155 to -193     five rows of the mirror, hold MIMs two a side
vdd rail        -193 to -196     metal3 across the core, vdd port
==============  ===============  ==================================================

The tank nodes run as two metal4 trunks, 2.4 um wide, at x = -14 um (tankp)
and x = 14 um (tankn) from the top edge down to the coupling MIMs. Every MIM
top plate that belongs to a tank node is joined to its trunk on metal4. The
tap leaves the tail on metal4 and rises to the top edge on metal5 along the
axis. The bank switches' sources reach the vss rail through metal3 risers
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
wake    metal2  right edge, at the wake bypass
vctrl   metal2  left edge, across both varactors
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
size of every extracted transient. The kit's models bin pfet_01v8 and
nfet_01v8 by finger width up to 7 um, which bounds how wide a finger can be
drawn. The drawn fingers are listed below.

==================  ============  =======  ============  ================================
Device              W / L (um)    Fingers  Finger (um)   Reason
==================  ============  =======  ============  ================================
pair, each side     24 / 0.15     4        6             ABBA row, gates contacted at alternate ends
pair dummies        \-            2        6             one at each end of the row
tail                900 / 0.5     180      5             the bias diode's unit, for the mirror ratio
tail dummies        \-            10       5             one at each end of each row
wake bypass         20 / 0.15     4        5             as in tail.spice
varactor, each      220 / 0.35    44       5             as in tank.spice
bank switch bit 0   16 / 0.15     4        4             as in tank.spice
bank switch bit 1   32 / 0.15     8        4             as in tank.spice
bank switch bit 2   64 / 0.15     16       4             as in tank.spice
pull-up, each       0.42 / 1      1        0.42          as in tank.spice
==================  ============  =======  ============  ================================

The pair went from 8 fingers of 3 um to 4 fingers of 6 um a side, and
``circuits/pair.spice`` carries the new count and junction areas. Each gate
finger of the pair is contacted at one end only (the generator staggers the
contacts at L = 0.15 um), which gives about 160 Ohm of gate resistance a
device. The varactor gates are contacted at both ends and joined on metal3 at
both ends of their bars, because they carry the tank's swing. The tail keeps
the bias diode's 5 um unit, so its fingers stay at 180. At the 7 um bin limit
it could not go below 129.

3.2 Extracted devices
---------------------

``signoff extract signoff/nattankvco_core.toml core`` writes
``build/extracted/core.spice``. Its devices are counted below.

=========================  =======
Model                      Devices
=========================  =======
pfet_01v8                  284
nfet_01v8                  70
cap_mim_m3_1               13
res_high_po_0p35           3
Total                      370
=========================  =======

The three snake resistors are drawn with segment lengths chosen so that Magic
extracts 150 um and 2000 um, as in the schematics.

4 Checks
========

``signoff run signoff/nattankvco_core.toml`` gave the results below.

===============  ======  ==============================================================
Check            Result  Figure
===============  ======  ==============================================================
drc              pass    no violation in the kit's KLayout deck and Magic's full rules
lvs              pass    34 devices and 13 ports match, after parallel fingers merge
pex              pass    1938 fF of wiring capacitance (core.wiring_fF)
core_amplitude   pass    1.2661 V at tt, 1.2802 V at ss_cold, 1.3242 V at ff_hot
pair_cross_via   caught  lvs: 10 nfets in the layout against 9, a floating gate net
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
Core                        186.8 x 195.635  36545
Coil with keep-out          313 x 313        97969
Total                                        134514
==========================  ===============  ===========

6 Simulation time
=================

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
finger count alone cannot meet the budgets. The bins of the kit's models end
at 7 um a finger, and the tail alone then needs at least 129 fingers. Merging
the parallel fingers of each device in the extracted netlist (signoff's
``extracted`` key) would bring the core back to about 20 transistors.

7 Extracted capacitance
=======================

The extracted tank nodes carry about 225 fF of wiring each, where the
schematic estimated 25 fF. The largest parts are listed below, from
``build/extracted/core.spice``.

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
