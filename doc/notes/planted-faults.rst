Planted faults
==============

Each planted fault is a patch in ``tests/faults/`` that signoff applies to
a copy of the project, and the row or check that it names must go from
pass to fail there.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Must fail
     - Result
   * - input_enable_labels
     - the ENI and ENB labels of lna_input placed from the wrong bars
     - LVS of lna_input
     - caught
   * - input_wells_on_rails
     - the input stage's well ports wired to VDD and VSS in lna_core
     - s21_band (7.43 dB at slow_cold in a trial run)
     - caught
   * - gate_coil_digits
     - the gate coil written as 4.1 nH instead of 1.4 nH in goodwake_lna
     - iip3, from the model (-13.55, -13.03 and -13.04 dBm at tt,
       slow_cold and fast_hot in a trial run)
     - caught in the trial run
   * - well_drivers_exchanged
     - the outputs of the two well drivers exchanged in lna_wellbias
     - s21_band (5.19 dB at slow_cold on the schematic)
     - missed, listed in ``signoff/pending``

The third fault was written while lna_wellbias was still simulated from its
schematic, and a trial on that schematic took S21 at slow_cold to 5.19 dB.
Once the block was drawn, the models configuration simulated its
extraction, so the patched schematic no longer reached any bench and
s21_band stayed at 10.85 dB in the sign-off run of 2026-12-24. The fault
stays in as a listed miss. The same slip would have to be made in the
layout script to reach the extraction. The fault in lna_core, which is
simulated from its schematic in every bench, guards the well bias
meanwhile.

The trial figures are from ``signoff sim signoff/goodwake_lna.toml sparam
--samples 0`` on a patched copy, 2026-12-24: the 5.19 dB with lna_wellbias
from its schematic and the other four blocks from their extracted layouts,
the 7.43 dB with all five blocks from their extracted layouts. The
sign-off figure of 10.85 dB is from the clean-clone ``.ci/run`` of the
datasheet, with all five blocks extracted.

The gate coil fault is aimed at the model. With 4.1 nH the coil resonates
with the gain stage's gate near 4 GHz, S21 at 4 GHz rises by about 2 to 4
dB, and the gain stage and the follower see more swing than their linear
range takes. The model bench, fitted again to the patched circuit, then
gives its IIP3 about 3.5 dB lower. Its trial figures are from ``signoff sim
signoff/goodwake_lna.toml model --samples 0`` on a patched copy with all
five blocks extracted, 2026-12-24. The model's S21 followed the patched
transistors within 0.25 dB, so row model_s21 does not see this slip.
