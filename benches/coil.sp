NatTankVCO coil model S-parameters
* ------------------------------------------------------------------------------
* coil.sp   two-port S-parameters of the coil model
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Coil between two 50 Ohm ports
* ------------------------------------------------------------------------------

* The tap stays open, as under the tail's current source, so Sdiff from the two
* ports equals the three-port reduction with the tap port unloaded.
xcoil   p1  p2  tap  0  coil
vport1  p1  0   dc 0  ac 1  portnum 1  z0 50
vport2  p2  0   dc 0  ac 1  portnum 2  z0 50

* wrs2p reads the reference resistance from here
.csparam Rbase=50

.control
set num_threads=1
sp lin 951 0.5e9 10e9
wrs2p coil.s2p
.endc

.end
