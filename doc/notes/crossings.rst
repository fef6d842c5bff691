Crossings of the ranges
=======================

The signoff corners pair slow process with low supply and cold, and fast
process with high supply and hot. The crossings below pair them the other
way, and ``make crossings`` runs the shortest bench of each block there on
``signoff/crossings/crossings.toml``, outside CI. All five drawn blocks run
from their extraction. The junctions bench probes devices by name, so it
runs on the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Passives
   * - ss_cold_bcs
     - ss
     - 1.14 V
     - -40 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 105 C
     - bcs
   * - ss_hot_high
     - ss
     - 1.32 V
     - 105 C
     - wcs

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold_bcs
     - ff_hot_low
     - ss_hot_high
   * - sparam, S21 least over the band
     - 11.25 dB
     - 11.01 dB
     - 10.76 dB
   * - sparam, S11 most over the band
     - -17.47 dB
     - -16.96 dB
     - -19.53 dB
   * - sparam, least mu
     - 1.20
     - 1.24
     - 1.25
   * - noise figure at 4 GHz, and most over the band
     - 4.13 dB, 4.32 dB
     - 4.75 dB, 4.91 dB
     - 4.81 dB, 5.00 dB
   * - startup, settle_ns
     - 17.3 ns
     - 26.3 ns
     - 51.4 ns (misses)
   * - wake, wake_ns and wells_ns
     - not run
     - not run
     - 14.3 ns, 50.6 ns (wells miss)
   * - powerdown, supply current
     - 0.07 µA
     - 2.85 µA
     - 0.21 µA
   * - input_block, trip point and input resistance at 4 GHz
     - 0.557 V, 45.1 ohm
     - 0.564 V, 21.8 ohm
     - 0.635 V, 24.9 ohm
   * - buffer_block, gain at 4 GHz and current
     - -4.43 dB, 3.74 mA
     - -4.96 dB, 3.96 mA
     - -5.02 dB, 3.81 mA
   * - bias_block, bias_settle_ns
     - 6.9 ns
     - 24.0 ns
     - 26.7 ns
   * - junctions, forward bias of VNW and VPW
     - 434 mV, 433 mV
     - 4 mV, 7 mV
     - 8 mV, 15 mV
   * - loopgain
     - wells on their clamps
     - n-well on its rail
     - n-well on its rail

Every block works at every crossing. The specification's rows hold there,
and the wake-up row, run at ss_hot_high as the slowest case, is 14.3 ns.
Two of the project's settling rows miss at ss_hot_high: start-up from a
discharged state takes 51.4 ns and the wells settle in 50.6 ns, against
40 ns for each. In both runs VPW is the last line. It rests 16 mV above
VSS there, and after the enable kick it returns the last 10 mV through its
8 kohm pull-back and 2.4 pF well capacitor, a time constant of about 19 ns.
The output envelope is within 1 dB of its final value long before, at
14.3 ns.
Both misses are listed in ``signoff/pending``. A faster pull-back would
raise the block's current at the clamps and move the loop's dominant pole,
so it is left for a revision of lna_wellbias with its loop margin rerun.

When lna_wellbias still ran from its schematic here, start-up at
ss_hot_high took 38.5 ns. The extracted block's wiring and the removal of
the estimated wire loads between blocks moved it to 51.4 ns.

The loop cannot be broken at these crossings, because the wells rest on
their clamps or their rails there, as intended. Its margin is held by the
well_loop_margin rows at typical process.

Well junctions when hot
-----------------------

At ss_hot_high the loop rests on its rails, so the input stage's wells are
not forward-biased at 105 C and 1.32 V. The largest forward bias at 105 C
comes at low supply: at ss, 105 C and 1.14 V the wells sit at 323 mV and
333 mV, and the source junctions of the inverter, its load and the gain
stage's common-source device carry 5.0 nA (NMOS) and 65 nA (PMOS), well
under the 1 µA of the architecture. At 1.2 V they carry 0.6 nA and 17 nA.
The kit's diode models leave out bipolar action, so no run shows a
parasitic collector current.

The figures were made on 2026-12-24 by ``signoff sim
signoff/crossings/crossings.toml BENCH --samples 0`` for each bench of
``make crossings`` on the drawn blocks of the layout script at that date,
the wake figures by the same command with ``--corner ss_hot_high``, and
the hot junction figures by ``signoff sim signoff/crossings/crossings.toml
junctions --schematic --samples 0 --corner ss_hot_high --at vdd=1.14,1.2``.
An earlier powerdown run failed, because the bench still probed the
buffer's header by name after the buffer was drawn. The bench now takes
only branches that can be reached from outside the drawn blocks.
