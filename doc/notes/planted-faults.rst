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
   * - gain_beta_short
     - the beta resistor of the gain stage's bias loop drawn 12 µm long
       instead of 15 µm in the layout script
     - LVS of lna_gain
     - caught
   * - core_wells_on_rails
     - the core's VNW and VPW pins wired to VDD and VSS in goodwake_lna
     - s21_band (6.39 dB at slow_cold)
     - caught
   * - isolbox_terminals_exchanged
     - the isolated p-well and ring terminals of the input stage's isolbox
       exchanged in lna_core's junction lines
     - powerdown_current (416.6 µA at fast_hot)
     - caught
   * - gate_coil_digits
     - the gate coil written as 4.2 nH instead of 2.4 nH in goodwake_lna
     - iip3, from the model (-13.05, -13.00 and -12.48 dBm)
     - caught
   * - input_wells_on_rails
     - the input stage's well ports wired to VDD and VSS in lna_core
     - s21_band
     - missed, listed in ``signoff/pending``
   * - well_drivers_exchanged
     - the outputs of the two well drivers exchanged in lna_wellbias
     - s21_band (5.19 dB at slow_cold on the schematic)
     - missed, listed in ``signoff/pending``

The core is simulated from its own extraction, so a patch to the schematic
of lna_core or of one of its blocks reaches no bench. The last two faults
are such patches. They were caught while the schematics they change were
simulated, and they stay in as listed misses. The slips that guard the well
bias now are made where the benches see them: at the level above the core
(core_wells_on_rails), and in the junction lines that ``make layout`` adds
to the core's extraction (isolbox_terminals_exchanged, whose [[fault]]
entry rebuilds that netlist with ``python3 -m goodwake.wells``).

The figures and verdicts are those of the faults check in ``make signoff``
on commit 02d7753, 2026-12-26, the run that the datasheet names.

The gate coil fault is aimed at the model. With 4.2 nH the coil resonates
with the gain stage's gate inside the band rather than above it, S21 at
4 GHz rises by 2.1 to 2.9 dB, and the gain stage and the follower see
more swing than their linear range takes. The model bench, fitted again to
the patched circuit, then gives its IIP3 at tt, slow_cold and fast_hot as
-13.05, -13.00 and -12.48 dBm, from -10.94, -11.46 and -9.61 dBm, in the
make signoff run named above. The model's S21 followed the patched
transistors within 0.47 dB, so row model_s21 does not see this slip.

The gain stage's bias loop sets its gm from the beta resistor alone, so a
resistor drawn at the wrong length moves the gain at every corner. LVS
compares the resistor's length, and the fault gain_beta_short is caught
there, in ``signoff/lna_gain.toml``.
