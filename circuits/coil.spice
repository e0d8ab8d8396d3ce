* ------------------------------------------------------------------------------
* coil.spice   lumped model of the centre-tapped tank coil
* ------------------------------------------------------------------------------

* Met5 octagon, 3 turns, 273 um outside, 18 um wide, 2 um spacing, with met4
* underpasses. Every value is derived in the coil document. Metal resistances
* carry the met5 coefficients about 27 C.

.subckt coil p1 p2 tap vss

* Metal resistances scale with the kit's met5 sheet resistance rm5, which the
* corner's resistor file sets (0.0234 to 0.0336 Ohm per square against 0.0285).
.param metal = {rm5 / 0.0285}

* ------------------------------------------------------------------------------
* Lead-in lines to the core
* ------------------------------------------------------------------------------

llead1   p1       lead1    22.4p
rlead1   lead1    end1     {0.079 * metal}  tc1=3.5e-3 tc2=-7.5e-7
llead2   end2     lead2    22.4p
rlead2   lead2    p2       {0.079 * metal}  tc1=3.5e-3 tc2=-7.5e-7
* negative because the two leads carry opposite currents in the differential mode
klead    llead1   llead2   -0.434
clead1   p1       vss      8.6f
clead2   p2       vss      8.6f
cpair    p1       p2       3.1f

* ------------------------------------------------------------------------------
* Half-coils with skin and eddy branches
* ------------------------------------------------------------------------------

rs1a     end1     skin1    {3.463 * metal}  tc1=3.5e-3 tc2=-7.5e-7
rpa      end1     eddy1    {3.463 * metal}  tc1=3.5e-3 tc2=-7.5e-7
lpa      eddy1    skin1    0.135n
ls1a     skin1    centre   0.904n

ls1b     centre   skin2    0.904n
rs1b     skin2    end2     {3.463 * metal}  tc1=3.5e-3 tc2=-7.5e-7
rpb      skin2    eddy2    {3.463 * metal}  tc1=3.5e-3 tc2=-7.5e-7
lpb      eddy2    end2     0.135n

* both halves are dotted in the sense of the differential current
k1       ls1a     ls1b     0.547

* ------------------------------------------------------------------------------
* Tap branch
* ------------------------------------------------------------------------------

* The tap line runs on the symmetry axis, so it couples to the two halves with
* opposite signs and the differential mode induces nothing on it.
ls2      centre   tapline  59.3p
rs2      tapline  tap      {0.418 * metal}  tc1=3.5e-3 tc2=-7.5e-7
k2a      ls1a     ls2      0.010
k2b      ls1b     ls2      -0.010
ctap     tap      vss      14.0f

* ------------------------------------------------------------------------------
* Interwinding, fill and oxide capacitance
* ------------------------------------------------------------------------------

cs       end1     end2     38.2f
cfill1   end1     vss      3.4f
cfill2   end2     vss      3.4f

coxa     end1     sub1     59.0f
coxb     end2     sub2     59.0f
coxc     centre   subc     235.9f

* ------------------------------------------------------------------------------
* Substrate
* ------------------------------------------------------------------------------

rsuba    sub1     vss      1560
csuba    sub1     vss      6.6f
rsubb    sub2     vss      1560
csubb    sub2     vss      6.6f
rsubc    subc     vss      390
csubc    subc     vss      26.6f

.ends coil
