Gain stage short of gain
========================

The first gain stage (40u/0.3u at 1.0 mA, 250 ohm RD, 2 nH coil) gave
+2 dB at 1 GHz and lost 4 dB at 4 GHz on the whole chain at tt. The
common-source device sat at the edge of triode (VDS 0.25 V against a VDSAT
of 0.23 V, gds 0.85 mS), its gm/ID was only 7.7 at the trip point, and RD
with the follower's 0.3 pF on GOUT put the output pole near 2 GHz.

The stage then ran at 3.5 mA (120u/0.3u), with a 200u/0.3u cascode whose
low VGS kept the common-source device saturated at tt and slow_cold. RD
is about 50 ohm, so the 3.5 nH coil to VDD set the band gain and tuned
GOUT near 5 GHz, where the TIA has fallen. The footer was scaled to 320u, and
the source resistor was about 2.5 ohm because a 14 ohm one cost 1 dB. The
stage was later given a bias loop of its own (design note *Gain held over
supply and temperature*).

Two bias changes went with it. The VCAS bypass grew from 0.2 pF to 1.2 pF,
because the cascode's gate made a 0.2 pF bypass a poor RF ground, and the
VCAS branch now runs at 200 µA so that the larger bypass still settles in
a few nanoseconds. The VCAS resistor sets MID near 0.34 V. At fast_hot the
common-source device then sat about 0.06 V into triode, because a higher
VCAS there lifted S21 by 1 dB but pulled mu to 0.96.

A 2.4 pF bypass on the 50 µA branch first took the start-up bench to 73 ns
at tt, because VCAS then settled with a time constant of about 20 ns after
the kick. The 200 µA branch brought it back under 25 ns at every corner.

Figures are from plain ngspice runs of the sparam bench's deck (.sp from 0.1 to 20 GHz) on the test board, made on 2026-12-23 while the blocks were sized, schematic, at the three corners. The start-up
times are from ``signoff sim`` of the startup bench on the same day.
