Transistor two-tone run
=======================

The IIP3 row is judged on the behavioural model. ``make two-tone`` checks
the model against the whole amplifier on transistors, with every block
from its extraction, at tt and fast_hot. It runs ``benches/two_tone.sp``
once for each power (-40, -35, -30 and -25 dBm a tone, at 3.98 and
4.02 GHz), each run starting from power-down with EN rising at 5 ns, and
reads both tones and both third-order products from 60 to 110 ns. The
intercept is then fitted across the runs by ``measure.input_intercept_dbm``
where the slopes of 1 and 3 hold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
   * - tt
     - -10.69 dBm
     - -10.94 dBm
   * - fast_hot
     - -9.88 dBm
     - -9.61 dBm
   * - ff, bcs, 1.14 V, -40 C (``make two-tone-crossings``)
     - -12.08 dBm (misses)
     - -12.23 dBm (misses)
   * - ff, bcs, 1.32 V, -40 C (``make two-tone-crossings``)
     - -11.66 dBm
     - -10.94 dBm
   * - tt, 1.2 V, -40 C (``make two-tone-crossings``)
     - -11.26 dBm
     - -11.46 dBm
   * - ss, bcs, 1.32 V, -40 C (``make two-tone-crossings``)
     - -12.26 dBm (misses)
     - -12.21 dBm (misses)
   * - ss, bcs, 1.2 V, -40 C (``make two-tone-crossings``)
     - -12.09 dBm (misses)
     - -12.26 dBm (misses)

The transistor figures at tt and fast_hot are from ``make two-tone`` on
commit 02d7753, and those at the crossings from ``make two-tone-crossings``
on the same commit, both on 2026-12-26 on the drawn core's extraction. The
model figures at the crossings are from ``make crossings``, and those at tt
and fast_hot from ``make signoff``, both on the same commit. The model
reads the gain stage's cubic term from two tones at VG (design note
*Behavioural model*). It reads 0.25 dB below the transistors at tt,
0.27 dB above at fast_hot, 0.15 dB below at ff, 1.14 V, -40 C, 0.72 dB
above at ff, 1.32 V, -40 C, 0.20 dB below at tt, -40 C, 0.05 dB above at
ss, bcs, 1.32 V, -40 C and 0.17 dB below at ss, bcs, 1.2 V, -40 C. Three
cold crossings with bcs passives miss the specification's -12 dBm on
transistors and on the model; they are listed in ``signoff/pending``
(design note *Passives against transistors*). With the gain stage's
narrower footer of commit 557cb42 the transistors gave -11.77 dBm at ff,
1.14 V, -40 C, but that footer cost S21 at ff with wcs passives, 105 C.

On the earlier layout, with the gain stage biased from the trip point and
its cubic term read from a DC sweep, the model read 1.3 dB high at tt
(-10.08 dBm against -11.38 dBm) and 0.6 dB high at fast_hot.

The model's cubic terms of the input stage and the follower still come from
DC sweeps about each stage's operating point, so any nonlinearity of those
two stages that shows only at 4 GHz is outside it.

Failed runs
-----------

Five runs of the bench failed before the ones above. The first four were
on 2026-12-24 with every block extracted, by ``signoff sim
signoff/goodwake_lna.toml two_tone`` at tt and fast_hot as ``make
two-tone`` stood at the time, and the fifth on the drawn core.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - fast_hot
     - Cause and fix
   * - 1: -30, -25 and -20 dBm, read from 10 to 60 ns, EN high at the
       operating point
     - -10.15 dBm from one step only
     - no step held slopes of 1 and 3
     - The test board's EN driver starts its pulse at 0 V, so EN fell at
       0 s and rose again at 5 ns, and the window fell inside the wake-up.
       At -20 dBm the gain stage's output already compressed the tones.
   * - 2: -40 to -25 dBm, same window
     - no step held slopes of 1 and 3
     - ngspice stopped at 39 fs in the -35 dBm run
     - The settling gain spread each tone over its neighbouring bins and
       buried the products at low power. The bench now starts from
       power-down as every transient does, and reads from 60 ns.
   * - 3: -40 to -25 dBm in one ngspice run, from 60 to 110 ns
     - -11.38 dBm
     - ngspice stopped at 39 fs in the -35 dBm run
     - The run stepped the power with alterparam and reset. Each power now
       runs on its own, through ``--at power=...``.
   * - 4: one run for each power
     - -11.38 dBm
     - ngspice stopped at 39 fs in the -35 dBm run
     - The first step of 1 ps failed at fast_hot and -35 dBm only. A plain
       ngspice run of that deck passed with a 0.5 ps first step, and with
       the tones delayed by 0.1 ns. The bench takes the 0.5 ps first step.
   * - 5: the drawn core with the gain stage's bias loop, 2026-12-25
     - ngspice stopped on its first step at -35 and -25 dBm
     - all four powers ran
     - At tt, -40 C the -25 dBm run stopped on its first step too. A
       0.25 ps first step cured the -35 dBm run at tt but not the -25 dBm
       one. Tones that start at 1 ns cured all three, and the bench now
       starts them there.
