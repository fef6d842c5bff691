Feedback through the supply bond wires
======================================

The output current of the follower returns to the test port through the
chip's ground wires, and the single-ended input stage is referred to that
same ground, so the supply wires close a loop around the whole amplifier.
With two VDD and three VSS bond wires of 1 nH on the test board, and the
ladder retuned for S11, mu fell to 0.60 at tt and 0.42 at fast_hot near
8 GHz. S12 there was -13 dB, and both S11 and S22 were close to total
reflection, so a small reverse path was enough. Making either the VDD or
the VSS wires ideal brought mu back above 1.19 at fast_hot, so both supply
wires carry the loop. A separate ground pad for the buffer alone made mu
worse (0.85 at tt), so it was not kept.

Uncoupled wires
---------------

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

These figures are from plain ngspice runs of the sparam bench's deck
(.sp from 0.1 to 20 GHz) on the test board, made on 2026-12-23 while the
blocks were sized, schematic.

Coupled wires
-------------

Wires that run side by side couple, so ten wires in parallel are not a
tenth of one. The board now couples neighbouring wires with k of 0.3 and
the next but one with 0.1, as mutual inductance between the coil models.
With the wells held at their rails, which is where the well loop rests at
fast_hot, the first-cut board of three VDD and ten VSS wires side by side
failed as expected. Each row below gives least mu at fast_hot on the
sparam and sparam_wires benches (1 nH and 1.5 nH wires). A dot is an
unbonded pad, D a VDD wire and G a VSS wire, in pad order.

.. list-table::
   :header-rows: 1

   * - Board
     - Pads
     - sparam
     - sparam_wires
     - Kept
   * - DDDGGGGGGGGGG, uncoupled (the first cut)
     - 13
     - 1.24
     - 1.08
     - no
   * - DDDGGGGGGGGGG, coupled
     - 13
     - 0.96
     - 0.68
     - no
   * - GDGDGDGGGGGGG, supply and ground interleaved
     - 13
     - 0.96
     - 0.67
     - no
   * - G.G.G.G.G.G.G.G.G.G.D.D.D, every pad one apart
     - 13
     - 1.21
     - 0.97
     - no
   * - VSS down-bonded side by side to a paddle of 0.05 nH, ten bonds
     - 13
     - 1.11
     - 0.87
     - no
   * - D.D.D, eight VSS down-bonds one pad apart, paddle 0.03 nH
     - 11
     - 1.24
     - 1.04
     - yes
   * - D.D.D, six VSS down-bonds one pad apart, paddle 0.03 nH
     - 9
     - 1.18
     - 0.95
     - no
   * - as the kept board, with 30 pF of decoupling in place of 20 pF
     - 11
     - 1.24
     - 1.04
     - no, mu moved by 0.005

A down-bond is taken as half the length of a package wire (0.5 nH at the
1 nH estimate), and the exposed paddle reaches the board's ground plane
through its via field with 0.03 nH. Both scale with the wire estimate on
the sparam_wires bench. Down-bonds that leave the die one pad apart couple
only to the next but one, and they run at an angle to the VDD wires, so
the model couples no VDD wire to a VSS down-bond.

The board therefore bonds three VDD pads one pad apart and down-bonds
eight VSS pads one pad apart to a grounded paddle, 11 pads in all against
13 before. The ladder, the ESD clamps and the buffer share that ground,
because every ground of the chip taps the one substrate. These figures are
from ``signoff sim signoff/goodwake_lna.toml sparam --samples 0`` and the
same for sparam_wires, run on 2026-12-24 on a copy of the schematic whose
wells were held at their rails, before the well-bias block was added.
