Design review
=============

The plan was reviewed twice before the first circuit was built, and again
when the input stage's wells were given a forward-bias loop (rows RV1 to
RV3), each time by reading and hand calculation against the specification.
The table keeps each fault
that held, the fix, and the test or run that covers it now. A row marked
pending names the open item in ``signoff/pending``. The figures of a failing
case are the reviewers' hand calculations unless a simulation is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The TIA's gain follows the inverter's A0. At 55 mS and 50 ohm input
       resistance the bare inverter gives 21 dB or more, which the IIP3
       budget cannot carry, and lowering gm to cut it costs noise.
     - high
     - Budget the TIA from A0 of about 10 (about 16 dB, Rf about 400 ohm),
       set with a small self-biased load inverter on the output.
     - ``make sizing`` prints Rin, gain and gm·RL in closed form beside
       ngspice at each corner, and ``tests/test_sizing.py`` holds the two
       together at tt. Rows s11_band and s21_band at every corner.
   * - DR2
     - The first noise budget left the worst corner at 5.3 to 6.0 dB.
     - high
     - 16 dB in the TIA shrinks the gain stage's share, the inverter runs at
       3.5 mA, and the ladder is budgeted at 1.0 dB.
     - Row noise_figure at every corner, and ``make sizing`` printing the
       closed-form noise of Rf and the inverter's channels beside each
       group of ``.noise``.
   * - DR3
     - Both gain stages follow the inverter's gm, which falls to about a
       third of typical at slow_cold at minimum length, so S21 falls 5 to 7 dB.
     - high
     - Choose the two gate lengths apart, keep each enable switch at or
       below 15 mV, scale the gain stage's footer from the inverter's, add
       an rppd source resistor, and budget S21 stage by stage.
     - Rows s21_band and tone_gain at slow_cold, and the stage gains of
       ``make sizing``. The crossing at ss, -40 C and 1.14 V with bcs
       passives is recorded in the design note *Crossings of the ranges*.
   * - DR4
     - A DC fit of the follower without its 50 ohm load overstates its
       intercept about a hundredfold, so the model would pass an amplifier
       whose IIP3 is close to the limit.
     - high
     - Run the follower at 4 mA, and fit its DC sweep with 50 ohm returned
       to its own output level.
     - The model bench fits the follower's DC sweep with 50 ohm returned to
       its own output level at every corner, and row iip3 judges the
       result. The planted fault ``gate_coil_digits`` moves the model's
       IIP3 below the limit at every corner.
   * - DR5
     - Above about 1 pF of Cin no third-order ladder holds S11 at -7 dB.
     - high
     - Budget Cin at 0.6 pF or less and size the ladder against the stage's
       simulated input admittance.
     - Cin at 5 GHz in ``make sizing``, in closed form with the junction,
       overlap and Miller capacitance beside ngspice, and row s11_band at
       every corner.
   * - DR6
     - A nF-class DC block at the test port recharges in about 75 ns, so
       the envelope at 100 ns is itself unsettled.
     - medium
     - Use a 20 pF block in every bench, and fail the wake measurement
       unless the envelope at 100 ns and 200 ns agree within 0.1 dB.
     - The wake bench, and ``test_wake_fails_on_slowly_settling_envelope``.
   * - DR7
     - Lone off devices across the supply leak about 5 µA at fast_hot.
     - medium
     - Put two off devices in series on every power-down path, give the gain
       stage its footer, float the inverter, and stack the follower's header.
     - Row powerdown_current at fast_hot. The bench prints the gain stage's
       branch beside idd_ua, because the drawn blocks cannot be probed by
       device name.
   * - SR1
     - The S21 budget leaves out the inverter's output capacitance. At
       slow_cold the TIA measured 4.9 dB at 5 GHz against 10.7 dB at tt
       (an .ac run of ``lna_input`` loaded by the first gain stage, plain
       ngspice on 2026-12-23, schematic).
     - high
     - Add a series peaking coil between the inverter's output and the gain
       stage's gate, outside the drawn core, through two core ports, and
       re-split the current into a 3.5 mA gain stage. This recovers about
       1.5 dB, and the corner still misses.
     - Rows s21_band and tone_gain at slow_cold. Both missed (6.45 dB and
       8.70 dB on the schematic) until the well bias of RV1 to RV3 was
       added, and both are met on the extracted blocks now. The design note
       *Gain at slow_cold* keeps each attempt.
   * - SR2
     - No bench had supply or ground bond wires, so feedback through the
       chip's ground was never simulated.
     - high
     - Every bench feeds VDD and returns VSS through bond wires of 1 nH,
       with both RF ports on board ground. With two VDD and three VSS wires
       mu fell to 0.42 at fast_hot (an .sp run of the sparam bench's deck,
       plain ngspice on 2026-12-23, schematic), so three VDD and ten VSS
       pads are bonded, the IP carries 20 pF of decoupling, and the ladder
       was retuned for mu.
     - Rows stability, s21_band and s11_band at every corner on the common
       test board, and the project's row stability_wire_margin, which runs
       the sparam bench with every supply wire at 1.5 nH.
   * - SR3
     - Every binding row is judged on the schematic, and no run puts the
       extracted core into the amplifier.
     - high
     - Draw each leaf block of the core, sign it off in a configuration of
       kind analog of its own (DRC, LVS and extraction), and give it its
       layout key in the models configuration, so that every bench simulates
       its extraction inside ``goodwake_lna``. The wiring between blocks
       stays an estimated load in lna_core.
     - Every row of ``signoff/goodwake_lna.toml``, with the five drawn
       blocks extracted. lna_core is drawn as one layout and passes DRC,
       LVS and its own row in ``signoff/lna_core.toml``. The benches still
       join the extracted blocks through lna_core's schematic, so its drawn
       wiring is listed in ``signoff/pending`` (core_wiring).
   * - RV1
     - Wires side by side couple (k of 0.3 to a neighbour, 0.1 to the next
       but one), so ten 1 nH ground wires act as 0.168 nH and three supply
       wires as 0.484 nH. On that board mu fell to 0.96 at fast_hot and to
       0.68 with 1.5 nH wires (the sparam and sparam_wires benches, wells
       at their rails, schematic, 2026-12-24).
     - high
     - The board couples its wires. The three VDD pads are bonded one pad
       apart, and eight VSS pads are down-bonded one pad apart to a grounded
       paddle, 11 pads in all. The design note *Feedback through the supply
       bond wires* keeps every board that was tried.
     - Rows stability and stability_wire_margin at every corner, on the
       coupled board of ``benches/board.inc``.
   * - RV2
     - The well loop's phase margin cannot be seen at slow_cold or fast_hot,
       where the loop rests on its clamp or its rails, and its gain is
       about twice tt's at a cold crossing.
     - medium
     - Break the loop at its high-gain node at tt and at the coldest and
       hottest conditions where both wells are inside their range, and fail
       if a well sits on a rail or a clamp there. Class-A well drivers with
       a pull-back, and a 0.4 mA budget for the block.
     - The loopgain bench and the project's rows well_loop_margin,
       well_loop_margin_cold and well_loop_margin_hot (at least 45 degrees),
       VNW and VPW among the lines of the startup row, and the project's row
       well_settling from the wake bench. The planted fault
       ``tests/faults/input_wells_on_rails.patch`` must fail s21_band. The
       fault ``tests/faults/well_drivers_exchanged.patch`` is a listed miss,
       because it patches the schematic of a block that is now simulated
       from its layout.
   * - RV3
     - The model would take the TIA from a block run with its wells on the
       rails, about 4 dB low at slow_cold.
     - medium
     - Characterise lna_input together with lna_wellbias and the bias
       branches that feed it, and give the model a second settling time
       constant for the wells.
     - The model bench runs the input stage inside the whole core, with
       lna_wellbias and lna_bias driving it, and fits the wells' settling
       time from the same core. Row model_s21 at every corner.
