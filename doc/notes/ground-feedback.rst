Feedback through the supply bond wires
======================================

With two VDD and three VSS bond wires of 1 nH on the test board, and the
ladder retuned for S11, mu fell to 0.60 at tt and 0.42 at fast_hot near
8 GHz. S12 there was -13 dB, and both S11 and S22 were close to total
reflection, so a small reverse path was enough. Making either the VDD or
the VSS wires ideal brought mu back above 1.19 at fast_hot, so both supply
wires carry the loop. A separate ground pad for the buffer alone made mu
worse (0.85 at tt), so it was not kept.

The board now bonds three VDD and six VSS pads, and the ladder uses a
0.5 nH bond wire, a 14 x 14 um top-up and a 1.5 nH series coil. This
trades 3 dB of fast_hot S11 margin for mu. At tt mu is 1.23 and S11 is
-13.6 dB (``signoff sim`` of sparam at tt). Shorter series coils raise mu
further and cost S11 at fast_hot.
