.. ------------------------------------------------------------------------------
.. datasheet.rst   NatTankVCO datasheet
.. ------------------------------------------------------------------------------

=====================
NatTankVCO datasheet
=====================

1 Description
=============

NatTankVCO is a 2.4 GHz LC voltage-controlled oscillator hard block for the
synthesizer of a short-range radio transceiver, in SKY130 at 1.8 V. It covers
the 2400 to 2483.5 MHz channel in eight bands with Vctrl between 0.3 and 1.5 V
at every corner, drives a divider's input gate with a differential clock of
about 1 Vpp, and wakes from power-down within about 55 ns.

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

TABLES
