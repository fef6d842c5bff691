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
   * - core_wells_on_rails
     - the core's VNW and VPW pins wired to VDD and VSS in goodwake_lna
     - s21_band (5.26 dB at slow_cold in a trial run)
     - caught
   * - isolbox_terminals_exchanged
     - the isolated p-well and ring terminals of the input stage's isolbox
       exchanged in lna_core's junction lines
     - powerdown_current (415.6 µA at fast_hot in a trial run)
     - caught
   * - gate_coil_digits
     - the gate coil written as 4.1 nH instead of 1.4 nH in goodwake_lna
     - iip3, from the model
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

The trial figures of the two new faults are from ``signoff sim
signoff/goodwake_lna.toml sparam --corner slow_cold`` and ``signoff sim
signoff/goodwake_lna.toml powerdown --corner fast_hot`` on patched copies of
the project with the drawn core extracted, 2026-12-24. The caught and missed
verdicts are those of the clean-clone sign-off run of the datasheet.

The gate coil fault is aimed at the model. With 4.1 nH the coil resonates
with the gain stage's gate near 4 GHz, S21 at 4 GHz rises by about 2 to 4
dB, and the gain stage and the follower see more swing than their linear
range takes. The model bench, fitted again to the patched circuit, then
gives its IIP3 about 3.5 dB lower (-13.55, -13.03 and -13.04 dBm at tt,
slow_cold and fast_hot in a trial run on the five extracted blocks before
the core was extracted as one). The model's S21 followed the patched
transistors within 0.25 dB, so row model_s21 does not see this slip.
