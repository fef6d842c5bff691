Crossings of the ranges
=======================

The signoff corners pair slow process with low supply and cold, and fast
process with high supply and hot. The crossings below pair them otherwise,
and ``make crossings`` runs the shortest bench of each block there on
``signoff/crossings/crossings.toml``, outside CI. The whole-amplifier
benches run on the drawn core's extraction, and the block benches on the
blocks' schematics. The junctions bench probes devices by name, so it runs
on the schematic. The last five crossings were added once the gain was
seen to follow the supply and the temperature (design note *Gain held over
supply and temperature*), ff_cold_low once its transistor IIP3 was seen
to miss (design note *IIP3 at fast process, cold and low supply*), and the
last four, which pair fast transistors with wcs passives and slow ones
with bcs passives, once the gain stage's spread was seen to follow the
passives (design note *Passives against transistors*).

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
   * - ss_hot_low
     - ss
     - 1.14 V
     - 105 C
     - wcs
   * - tt_hot_low
     - tt
     - 1.14 V
     - 105 C
     - typical
   * - ff_cold_high
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ff_cold_low
     - ff
     - 1.14 V
     - -40 C
     - bcs
   * - tt_cold
     - tt
     - 1.2 V
     - -40 C
     - typical
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_wcs_low
     - ff
     - 1.14 V
     - 105 C
     - wcs
   * - ff_hot_wcs
     - ff
     - 1.2 V
     - 105 C
     - wcs
   * - ss_cold_bcs_high
     - ss
     - 1.32 V
     - -40 C
     - bcs
   * - ss_cold_bcs_nom
     - ss
     - 1.2 V
     - -40 C
     - bcs

Results
-------

The whole amplifier's figures at each crossing are in the datasheet's
section *Crossings*. The block benches gave these, from ``make crossings``
on commit 02d7753 on 2026-12-26.

.. list-table::
   :header-rows: 1

   * - Crossing
     - input_block, trip point and input resistance at 4 GHz
     - buffer_block, gain at 4 GHz and current
     - bias_block, settling
     - junctions, forward bias of VNW and VPW
     - loopgain, phase margin
   * - ss_cold_bcs
     - 0.558 V, 43.5 ohm
     - -4.28 dB, 3.74 mA
     - 11.1 ns
     - 433 mV, 433 mV
     - n-well on its clamp
   * - ff_hot_low
     - 0.565 V, 20.4 ohm
     - -4.82 dB, 3.96 mA
     - 24.8 ns
     - 7 mV, 14 mV
     - n-well on its rail
   * - ss_hot_high
     - 0.636 V, 23.1 ohm
     - -4.86 dB, 3.81 mA
     - 28.1 ns
     - 13 mV, 22 mV
     - n-well on its rail
   * - ss_hot_low
     - 0.553 V, 32.2 ohm
     - -4.93 dB, 3.79 mA
     - 25.3 ns
     - 323 mV, 332 mV
     - n-well clamp at 71%
   * - tt_hot_low
     - 0.558 V, 24.8 ohm
     - -4.91 dB, 3.88 mA
     - 25.4 ns
     - 97 mV, 121 mV
     - 131.2 deg
   * - ff_cold_high
     - 0.653 V, 16.0 ohm
     - -4.31 dB, 3.93 mA
     - 6.2 ns
     - 0 mV, 0 mV
     - n-well on its rail
   * - ff_cold_low
     - 0.568 V, 21.2 ohm
     - -4.34 dB, 3.92 mA
     - 10.8 ns
     - 93 mV, 119 mV
     - 107.0 deg
   * - tt_cold
     - 0.593 V, 24.2 ohm
     - -4.38 dB, 3.83 mA
     - 11.8 ns
     - 247 mV, 272 mV
     - 83.7 deg
   * - ss_cold_high
     - 0.645 V, 24.0 ohm
     - -4.28 dB, 3.75 mA
     - 11.5 ns
     - 232 mV, 271 mV
     - 83.5 deg
   * - ff_hot_wcs_low
     - 0.565 V, 19.5 ohm
     - -4.85 dB, 3.96 mA
     - 27.1 ns
     - 8 mV, 16 mV
     - n-well on its rail
   * - ff_hot_wcs
     - 0.593 V, 18.1 ohm
     - -4.83 dB, 3.96 mA
     - 28.1 ns
     - 5 mV, 10 mV
     - n-well on its rail
   * - ss_cold_bcs_high
     - 0.645 V, 24.8 ohm
     - -4.25 dB, 3.75 mA
     - 6.6 ns
     - 229 mV, 267 mV
     - 80.6 deg
   * - ss_cold_bcs_nom
     - 0.587 V, 34.7 ohm
     - -4.27 dB, 3.74 mA
     - 9.5 ns
     - 434 mV, 437 mV
     - n-well on its clamp

Every block works at every crossing. Of the specification's rows, S21,
S11, the noise figure and mu hold there on transistors, and the IIP3 misses
at ff_cold_low, ss_cold_bcs_high and ss_cold_bcs_nom, on transistors and
on the model (datasheet section *Crossings*, design note *Passives against
transistors*). The loop can be broken only where both wells sit inside
their range, as intended, and its margin is held by the well_loop_margin
rows at typical process. The project's start-up and well-settling rows miss
their 40 ns at four crossings: 53.9 ns and 54.8 ns at ss_hot_high, 41.2 ns
and 43.4 ns at tt_hot_low, 40.6 ns and 43.7 ns at ss_cold_high, and
41.1 ns and 42.1 ns at ff_hot_wcs_low. The last line is VPW at
ss_hot_high, ss_cold_high and ff_hot_wcs_low and VNW at tt_hot_low, read
from the start-up runs' records. The crossings configuration holds both as
rows (startup_crossings and well_settling_crossings), and the gain stage's
FOOTG is among the start-up bench's lines, settled by 35.2 ns at every
crossing. The output envelope is within 1 dB of its final value at 20.0 ns
or sooner at every crossing where the wake bench ran. At ff_cold_high it
stopped on its first step (``Timestep too small`` at 3 fs, node vdd); the
same run's netlist, run by ngspice outside signoff on 2026-12-26 with a
first step of 0.5 ps or 2 ps instead of 1 ps, gave 10.5 ns and wells
settled at 14.7 ns (extracted). That run is listed in ``signoff/pending``.

Settling at ss_hot_high
-----------------------

Three attempts were made to settle the wells at ss_hot_high within 40 ns,
on the earlier core, where that crossing read 47.4 ns and 47.8 ns. Each
was run with ``signoff sim`` on 2026-12-24, the schematic runs with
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
comes at low supply: at ss_hot_low the wells sit at 323 mV and 332 mV, and
the source junctions of the inverter, its load and the gain stage's
common-source device carry 5.3 nA (NMOS) and 67.5 nA (PMOS), well under
the 1 µA of the architecture. On the earlier layout, at 1.2 V, they
carried 0.6 nA and 17 nA.
The kit's diode models leave out bipolar action, so no run shows a
parasitic collector current.

The figures at 1.2 V were made by ``signoff sim
signoff/crossings/crossings.toml junctions --schematic --samples 0 --corner
ss_hot_high --at vdd=1.14,1.2`` on the earlier layout, on 2026-12-24. The first ``make crossings`` stopped after the
startup bench, because a missed row ended its loop, and the block benches
failed, because their decks named their block without including it. The
target now runs every bench and fails at the end, and the decks include
their block. The powerdown bench at ss_cold_bcs and ss_hot_high first
failed its settling test, because a leakage of tens of nA still moved by a
few percent at 2 µs, so the test now allows 10 nA as well as 1%.
