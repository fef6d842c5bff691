Crossings of the ranges
=======================

The signoff corners pair slow process with low supply and cold, and fast
process with high supply and hot. The crossings below pair them the other
way, and ``make crossings`` runs the shortest bench of each block there on
``signoff/crossings/crossings.toml``, outside CI. The drawn blocks run from
their extraction and lna_wellbias from its schematic. The junctions bench
probes devices by name, so it runs on the schematic.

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
     - 11.01 dB
     - 10.86 dB
     - 10.56 dB
   * - sparam, S11 most over the band
     - -16.71 dB
     - -17.43 dB
     - -18.82 dB
   * - sparam, least mu
     - 1.20
     - 1.24
     - 1.25
   * - noise figure at 4 GHz
     - 4.16 dB
     - 4.75 dB
     - 4.82 dB
   * - startup, settle_ns
     - 15.3 ns
     - 26.0 ns
     - 38.5 ns
   * - powerdown, supply current
     - 0.08 µA
     - 2.86 µA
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

Every block works at every crossing, and every figure that has a row in the
specification meets it. Start-up at ss_hot_high is the closest, at 38.5 ns
against the 40 ns limit, because NBIAS and VCAS settle slowly at ss and
105 C (bias_block, 26.7 ns). It is not a signoff corner, so it stays
recorded here and is not a row.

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

The figures were made on 2026-12-24 by ``make crossings`` and by
``signoff sim signoff/crossings/crossings.toml BENCH --samples 0`` for the
benches that followed a failed powerdown run, and the hot junction figures
by ``signoff sim signoff/crossings/crossings.toml junctions --schematic
--samples 0 --corner ss_hot_high --at vdd=1.14,1.2``. The first powerdown
run failed, because the bench still probed the buffer's header by name
after the buffer was drawn. The bench now takes only branches that can be
reached from outside the drawn blocks.
