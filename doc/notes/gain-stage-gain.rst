Gain stage short of gain
========================

The first gain stage (40u/0.3u at 1.0 mA, 250 ohm RD, 2 nH coil) gave
+2 dB at 1 GHz and lost 4 dB at 4 GHz on the whole chain at tt. The
common-source device sat at the edge of triode (VDS 0.25 V against a VDSAT
of 0.23 V, gds 0.85 mS), its gm/ID was only 7.7 at the trip point, and RD
with the follower's 0.3 pF on GOUT put the output pole near 2 GHz.

The stage now runs at 2.5 mA (90u/0.3u), with a 160u/0.3u cascode whose
low VGS keeps the common-source device saturated at tt and slow_cold. RD
is about 50 ohm, so the 3 nH coil to VDD sets the band gain and tunes GOUT
near 5 GHz, where the TIA has fallen. The footer is scaled to 240u, and the
source resistor is about 2.5 ohm because a 14 ohm one cost 1 dB.

Two bias changes went with it. The VCAS bypass grew from 0.2 pF to 2.4 pF,
because the cascode's 0.25 pF gate made VCAS a poor RF ground (+0.9 dB at
tt). The VCAS resistor grew from 6 to 8 kohm, which lifts MID by about
0.06 V and takes the common-source device out of triode at fast_hot.

The stage gives +3.8 dB at 4 GHz at tt, against the first budget of
+6 dB. The buffer's input capacitance on GOUT limits what a 3 to 5 GHz
load can give at this current. Figures are from small-signal runs of the
whole amplifier on the test board, schematic, at tt.
