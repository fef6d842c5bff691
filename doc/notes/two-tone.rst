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
     - Model, in the same CI run's build
   * - tt
     - -11.38 dBm
     - -10.08 dBm
   * - fast_hot
     - -10.02 dBm
     - -9.41 dBm

The model reads 1.3 dB high at tt and 0.6 dB high at fast_hot. Both
transistor figures meet the specification's -12 dBm, with 0.6 dB to spare
at tt. At tt the tones rise by only 0.85 dB a decibel from -30 to -25 dBm,
so the fit uses the three lower powers there, and at fast_hot it uses all
four. The transistor figures
are from ``make two-tone`` as it stands, run on 2026-12-24 against the
layouts of the clean-clone CI run that the datasheet names. The model
figures are from that CI run.

The model's cubic terms come from DC sweeps about each stage's operating
point, so any nonlinearity that shows only at 4 GHz, such as that of the
devices' capacitances or of the cascode's swing into the peaked load, is
outside it. The cause of the gap was not traced further. Until it is, read
the model's IIP3 with about 1.5 dB of margin.

Failed runs
-----------

Four runs of the bench came before the one above, all on 2026-12-24 with
every block extracted, by ``signoff sim signoff/goodwake_lna.toml
two_tone`` at tt and fast_hot as ``make two-tone`` stood at the time.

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
