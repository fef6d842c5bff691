Feedback through the supply bond wires
======================================

With two VDD and three VSS bond wires of 1 nH on the test board, and the
ladder retuned for S11, mu fell to 0.60 at tt and 0.42 at fast_hot near
8 GHz. S12 there was -13 dB, and both S11 and S22 were close to total
reflection, so a small reverse path was enough. Making either the VDD or
the VSS wires ideal brought mu back above 1.19 at fast_hot, so both supply
wires carry the loop. A separate ground pad for the buffer alone made mu
worse (0.85 at tt), so it was not kept.

The board first bonded three VDD and six VSS pads, with the ladder on a
0.5 nH bond wire, a 14 x 14 um top-up and a 1.5 nH series coil, which
traded 3 dB of fast_hot S11 margin for mu. That held mu above 1.09 at every
corner with 1 nH wires, but a check with every supply wire at 1.5 nH, half
again the estimate, gave 0.92 at tt and 0.81 at fast_hot. The margin is
kept as the project's row stability_wire_margin (the sparam_wires bench).

Three changes were tried against that row, each at 1.5 nH, as least mu at
tt and fast_hot:

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - fast_hot
     - Kept
   * - on-chip decoupling from 10 pF to 20 pF
     - 0.97
     - 0.86
     - yes
   * - half of the 20 pF through an rppd damper of about 3 ohm
     - 0.96
     - 0.86
     - no
   * - eight VSS pads, then ten
     - 1.10, 1.21
     - 0.98, 1.08
     - ten

The board now bonds three VDD and ten VSS pads, and the IP carries 20 pF
of decoupling. Figures are from plain ngspice runs of the sparam bench's deck (.sp from 0.1 to 20 GHz) on the test board, made on 2026-12-23 while the blocks were sized, schematic.
