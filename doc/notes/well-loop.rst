Well-bias loop
==============

lna_wellbias holds a 1/18 replica of the inverter at a fixed multiple of
IREF by moving the input stage's wells. A sense NMOS on the replica's trip
point compares its current with a PMOS mirror of IREF, and the comparator's
output (COMPARE) drives a class-A NMOS sink on VNW and, through a PMOS
mirror, a push into VPW. An 8 kohm rppd pulls each well back to its own
rail, a diode-connected device clamps each well at about 0.44 V of forward
bias, and 2.4 pF of cap_cmim decouples each well to its rail. In power-down
two series devices return each well to its rail, and the resets are held
for about 1.5 ns after ENI rises, because the input stage's nodes fall
about 1 V at enable and would otherwise kick VPW below VSS through the
junctions.

The loop is judged by the loopgain bench, which builds the loop from its
blocks on an ideal supply and breaks it between COMPARE and DRIVE. COMPARE
and DRIVE are two ports of lna_wellbias joined in lna_core for that
purpose.

Instability at 0 C and 1.14 V
-----------------------------

The first cut met every row of the amplifier, but its loop was unstable at
typical process, 0 C and 1.14 V: the phase margin was -6.6 degrees at
190 MHz, with the wells at 0.30 V of forward bias. The loop gain there was
flat at 7 dB up to about 40 MHz and then lost more than 180 degrees near
100 to 250 MHz. A capacitor on COMPARE cured that condition but pulled the
margin at -40 C and 1.2 V down to 35 to 39 degrees, so it was not kept.

Splitting the loop gain into its paths showed two fast paths that bypass
the wells. The drivers' current returned through the comparator's own
switched rail, so DRIVE moved the comparator's source directly, a positive
path with a gain of about 2.6 and no well pole. It cancelled most of the
loop's DC gain. The current-limit devices of the drivers also sat in
triode, so their gates coupled DRIVE into NBIAS, which is the comparator's
reference.

The drivers now have their own switched rails (VDDP for the push and VSSD
for the limits), and the limits take NBIAS through a 10 kohm rppd filter.
The clamps, the well capacitors and the comparator are unchanged.

.. list-table::
   :header-rows: 1

   * - tt
     - first cut, 1.14 V
     - fixed, 1.14 V
     - first cut, 1.2 V
     - fixed, 1.2 V
   * - -40 C
     - loop dead on the soft clamps
     - loop dead on the soft clamps
     - 50 deg
     - 73 deg
   * - -30 C
     -
     - 141 deg
     -
     - 78 deg
   * - 0 C
     - -6.6 deg
     - 73 deg
     - 82 deg
     - 91 deg
   * - 27 C
     - 57 deg
     - 86 deg
     - 99 deg
     - 104 deg
   * - 60 C
     - 88 deg
     - 98 deg
     - 164 deg
     - 158 deg
   * - 105 C
     -
     - 127 deg
     -
     - n-well on its rail

The figures are from ``signoff sim signoff/goodwake_lna.toml loopgain
--corner tt --samples 0`` with ``--at temp=... --at vdd=...``, run on
2026-12-24 with lna_input and lna_gain from their layouts. The rows
well_loop_margin, well_loop_margin_cold and well_loop_margin_hot hold the
margin at the coldest and hottest conditions where both wells are inside
their range. The bench leaves the drivers' gate capacitance off COMPARE,
and a double-injection check of the closed loop, run outside the project,
read 10 to 15 degrees lower (54.6 degrees at -40 C and 1.2 V).

With lna_wellbias drawn and extracted as well, the same bench gave 60 degrees
at -40 C and 1.2 V, 67 degrees at -30 C and 1.2 V, 74 degrees at 27 C and
1.14 V and 125 degrees at 105 C and 1.14 V, and the loop was still dead on
its soft clamps at -40 C and 1.14 V.

Settling
--------

At tt the wells settle within 10 mV about 25 ns after EN, against the
architecture's 15 ns, because the well target moves about 6 mV for each
1 mV of error on NBIAS, and NBIAS approaches its final value slowly after
its start-up kick ends. This is inside the specification's 40 ns wake-up
time, and the row well_settling holds it there.
