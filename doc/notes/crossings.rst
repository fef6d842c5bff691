Crossings of the ranges
=======================

The signoff corners pair slow process with low supply and cold, and fast
process with high supply and hot. The crossings below pair them the other
way, and ``make crossings`` runs the shortest bench of each block there on
``signoff/crossings/crossings.toml``, outside CI. The whole-amplifier
benches run on the drawn core's extraction, and the block benches on the
blocks' schematics. The junctions bench probes devices by name, so it runs
on the schematic.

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
     - 11.16 dB
     - 11.01 dB
     - 10.77 dB
   * - sparam, S11 most over the band
     - -17.17 dB
     - -17.24 dB
     - -19.55 dB
   * - sparam, least mu
     - 1.20
     - 1.24
     - 1.25
   * - noise figure at 4 GHz, and most over the band
     - 4.15 dB, 4.34 dB
     - 4.74 dB, 4.90 dB
     - 4.79 dB, 4.99 dB
   * - startup, settle_ns
     - 17.6 ns
     - 26.7 ns
     - 47.4 ns (misses)
   * - wake, wake_ns and wells_ns
     - 13.75 ns, 17.9 ns
     - 17.0 ns, 27.3 ns
     - 14.5 ns, 47.8 ns (wells miss)
   * - powerdown, supply current
     - 0.015 µA
     - 3.27 µA
     - 0.14 µA
   * - input_block, trip point and input resistance at 4 GHz (schematic)
     - 0.558 V, 44.5 ohm
     - 0.565 V, 20.9 ohm
     - 0.636 V, 24.0 ohm
   * - buffer_block, gain at 4 GHz and current (schematic)
     - -4.28 dB, 3.74 mA
     - -4.82 dB, 3.96 mA
     - -4.86 dB, 3.81 mA
   * - bias_block, bias_settle_ns (schematic)
     - 11.1 ns
     - 24.8 ns
     - 28.1 ns
   * - junctions, forward bias of VNW and VPW (schematic)
     - 433 mV, 433 mV
     - 7 mV, 14 mV
     - 13 mV, 22 mV
   * - loopgain
     - n-well on its clamp
     - n-well on its rail
     - n-well on its rail

Every block works at every crossing. The specification's rows hold there,
and the wake-up row, run at ss_hot_high as the slowest case, is 14.5 ns.
Two of the project's settling rows miss at ss_hot_high: start-up from a
discharged state takes 47.4 ns and the wells settle in 47.8 ns, against
40 ns for each (``signoff sim signoff/crossings/crossings.toml startup wake
--corner ss_hot_high --samples 0`` on the drawn core, 2026-12-24, and the
same figures again in ``make crossings`` on commit f4ead18). The crossings configuration holds both as rows
(startup_crossings and well_settling_crossings). VPW is the last line. The
loop holds it about 24 mV above VSS there, so its p-well driver carries
only about 3 µA into the 8 kohm pull-back, and its gm, and with it the
loop's speed, is lowest. The output envelope is within 1 dB of its final
value long before, at 14.5 ns.

Settling at ss_hot_high
-----------------------

Three attempts were made to settle the wells at ss_hot_high within 40 ns.
Each was run with ``signoff sim`` on 2026-12-24, the schematic runs with
``--schematic``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Start-up, wells at ss_hot_high
     - What else moved
   * - 4 kohm pull-backs (half of today's)
     - 35.4 ns and 36.1 ns on the extracted core, 29.7 ns and 30.6 ns on
       the schematic
     - the loop is dead at tt, 60 C and 1.2 V (loop gain 0.75 at 10 kHz),
       where the row well_loop_margin holds it; the cold margin fell from
       81 to 74 degrees, and the wells at slow_cold from 436 to 423 mV
   * - 5.3 kohm pull-backs
     - 34.6 ns and 35.5 ns on the schematic
     - the loop is dead at tt, 60 C and 1.2 V (loop gain 0.88 at 10 kHz)
   * - 8 kohm pull-backs with the well resets held about four times longer
       (a 0.6 pF delay capacitor)
     - wells 42.8 ns on the schematic, against 43.6 ns without
     - none, because VPW now rises to its rest from below, so a longer
       reset only holds it at the rail for longer

The first two show the trade. Near its rail the driver's current is the
well's forward bias over the pull-back, so a smaller pull-back gives the
driver more gm at the same bias and settles the well faster. At tt, 60 C
and 1.2 V the wells also sit near their rails, and there the same change
lowers the loop's gain below one. Both conditions are set by the driver's
standing current, and no pull-back meets both. A driver whose gm stays up
near the rail, with its own standing current, would, and it needs a
revision of lna_wellbias with its loop margin run again at every
condition of the well_loop_margin rows. The 8 kohm pull-backs stay, and the
crossing stays open in ``signoff/pending`` with its figures.

Before the core was drawn as one cell, the wells returned to their rest
from above at this crossing (51.4 ns and 50.6 ns on the extracted blocks),
because the comparator's sense device drew more current than the replica.
With the sense device on the replica's own rail (design note *Signing off
the drawn core*) the overshoot is gone.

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

The figures were made on 2026-12-24 by ``make crossings`` and ``signoff sim
signoff/crossings/crossings.toml BENCH --samples 0`` on the drawn core of
commit f4ead18 (the block benches on the blocks' schematics, with the
include of their own circuit that was added to those decks then), and the
hot junction figures above by ``signoff sim signoff/crossings/crossings.toml
junctions --schematic --samples 0 --corner ss_hot_high --at vdd=1.14,1.2``
on the earlier layout. The first ``make crossings`` stopped after the
startup bench, because a missed row ended its loop, and the block benches
failed, because their decks named their block without including it. The
target now runs every bench and fails at the end, and the decks include
their block. The powerdown bench at ss_cold_bcs and ss_hot_high first
failed its settling test, because a leakage of tens of nA still moved by a
few percent at 2 µs, so the test now allows 10 nA as well as 1%.
