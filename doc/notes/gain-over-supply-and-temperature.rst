Gain held over supply and temperature
=====================================

The gain stage once took its bias from the inverter's trip point, so its
current followed the supply and the temperature, and the crossings of the
ranges that no configuration ran missed four rows of the specification.
This note keeps the cause and each attempt. A constant-gm loop in lna_gain
now sets the stage's gm, and the crossings configuration holds the rows
at those crossings.

Cause
-----

The common device's gate was VG, the inverter's trip point, and its source
footer had its gate on ENI, so the stage's current was a width ratio of the
inverter's current. The well loop regulates only the inverter's replica,
and at 1.32 V both wells rest on their rails. Hot at low supply both
stages lost gain, and cold at high supply both gained. The follower's
output intercept moves little, so each added dB of gain came off the IIP3,
and mu fell where S21 peaked.

These figures are from the earlier core (commit c96150e), extracted,
``signoff sim signoff/crossings/crossings.toml sparam noise`` on
2026-12-24 with the crossings added, and a two-tone transient of the whole
amplifier with tones at 3.95 and 4.05 GHz of -30 dBm each, one run for
each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21, least over the band
     - Other figures
   * - ss, wcs, 1.14 V, 105 C
     - 8.03 dB
     - noise figure 5.63 dB
   * - tt, 1.14 V, 105 C
     - 9.51 dB
     - noise figure 5.17 dB
   * - ff, bcs, 1.32 V, -40 C
     - 16.87 dB
     - mu 0.949, S11 -8.18 dB, IIP3 -14.21 dBm
   * - tt, 1.2 V, -40 C
     - 14.52 dB
     - IIP3 -13.20 dBm

Attempts
--------

Each attempt put a schematic of the gain stage into the earlier core's
extraction in place of its drawn cell, and ran the sparam bench at the
crossings with ``signoff sim`` (2026-12-24 and 2026-12-25). The spread is
the range of S21, least over the band, from ss at 1.14 V and 105 C to ff at
1.32 V and -40 C.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - The stage's current servoed to a copy of IREF
     - spread 7 to 14.5 dB, because gm at a fixed current still falls
       hot
   * - An rppd source resistor bypassed by cap_cmim, as the architecture's
       revision plans
     - spread about 5.7 dB, no better than before
   * - A beta-multiplier loop on the footer, with the source bypassed
     - spread held, but the transistor IIP3 at ff, 1.32 V, -40 C fell to
       about -17 dBm, because the bypass removed the degeneration
   * - The same loop unbypassed, without an offset current
     - 8.6 to 13.6 dB, because the loop can rest near zero current when hot
   * - A fixed 4 ohm degeneration
     - the weak corners ran out of headroom
   * - Wider common devices
     - S11 fell apart from the larger gate on VX
   * - A 0.13 µm or twice as wide cascode
     - no change in the spread

Fix
---

The common device now sits behind a 10 ohm rppd stopper from VG. Its
footer is driven by a beta-multiplier loop: two replicas of the common
device in the same isolated p-well, at 1/14 and 4/14 of its width, with
their gates on VG through a 10 kohm filter, footers and cascodes that copy
the stage's, a 1 kohm rppd beta resistor and a PMOS mirror. The loop sets
the replicas' gm from the beta resistor, and the footer's gate FOOTG
carries it to the stage. The footer's channel is left unbypassed, so it
degenerates the stage most where the devices are strongest. An offset of
about 90 µA from NBIAS into FOOTG leaves the loop no state at zero current,
and holds part of the current steady with temperature. In power-down the
mirror and the offset are held off and FOOTG is pulled to VSS.

With the loop the stage's gate resonance with the gate coil moved, so the
gate coil is now 2.4 nH and the peaking coil 2.8 nH. The stopper damps that
resonance, because with every supply wire at 1.5 times its estimate mu
otherwise fell to about 0.9. Two 60 µm cap_cmim units decouple the input
stage's switched supply to VSS, which lifted the IIP3 at ff, 1.32 V, -40 C
by about 0.4 dB.

The figures after the fix are in the datasheet's section *Crossings*.

Noise figure at tt
------------------

The loop costs noise at tt. The footer's channel now adds its thermal
noise as a degeneration resistor would, and the stopper adds its own, so
the noise figure at 4 GHz at tt rose from 3.90 dB to 4.10 dB on the
extracted core, above the specification's stretch of 4 dB. The row gates
nothing, and it is listed in ``signoff/pending``. Each attempt below was
run on the extracted core with the stopper, the coils or the beta resistor
changed in the core's netlist and in the schematic, with ``signoff sim`` of
the noise, sparam_wires and sparam benches (2026-12-25).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Noise figure at tt
     - What else moved
   * - Stopper 5 ohm
     - 4.02 dB
     - mu with long supply wires 1.08 at slow_cold
   * - No stopper, and a 1.5 kohm resistor across the gate coil, which
       damps the resonance more than the band
     - 3.97 dB
     - S21 0.35 dB higher, and the transistor IIP3 at ff, 1.32 V, -40 C
       -12.12 dBm at -30 dBm a tone, below the specification's -12 dBm
   * - The same with a beta resistor 10 % shorter
     - 3.88 dB
     - S21 a further 0.5 dB higher at ff, 1.32 V, -40 C
   * - The same resistor with a 2.5 nH peaking coil, or a 2.2 nH gate coil
     - 4.02 dB, 4.01 dB
     - S21 back down

Every change that lowers the noise figure does so by raising the gain
ahead of the gain stage's noise, and the IIP3 at ff, 1.32 V, -40 C has no
room for it. The stretch is not met within this input stage.
