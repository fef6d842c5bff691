Design review
=============

The plan was reviewed twice before the first circuit was built, and again
when the input stage's wells were given a forward-bias loop (rows RV1 to
RV3), each time by reading and hand calculation against the specification.
The drawn core was then reviewed against the plan's *Layout* section and the
sign-off files (rows LR1 to LR11), and against runs at the crossings of the
ranges and the documents (rows LR12 to LR15).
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
     - Every row of ``signoff/goodwake_lna.toml``. The benches now simulate
       lna_core from its own extraction as one cell (row LR1).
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
       ``tests/faults/core_wells_on_rails.patch`` must fail s21_band. The
       faults ``input_wells_on_rails`` and ``well_drivers_exchanged`` are
       listed misses, because they patch schematics of the drawn core, which
       no bench simulates.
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
   * - LR1
     - The benches joined the five extracted blocks through lna_core's
       schematic, so the drawn wiring between them (about 0.2 pF: lna_core
       extracted with 1588 fF against 1385 fF for the five blocks) was in no
       figure, and the open item that listed it gave 1.6 pF.
     - high
     - List lna_core as the one drawn cell of ``signoff/goodwake_lna.toml``
       and of the crossings configuration, with its layout and the six
       schematics, and probe the extracted core's net names. What stays
       estimated lies outside the core (coils, pad, ESD clamps, bond wires).
     - Every row of ``signoff/goodwake_lna.toml`` in the clean-clone
       ``.ci/run`` of the datasheet, on lna_core's own extraction
       (figure lna_core.wiring_fF in ``signoff/lna_core.toml``).
   * - LR2
     - The open item on the isolbox junctions blamed the tool without trying
       signoff's ``extracted`` route, the schematic placed the well-bias
       isolbox at 24.5 µm where 24.45 µm was drawn, and nothing held the
       n-well to substrate junction of VNW.
     - medium
     - ``make layout`` (``goodwake/wells.py``) reads each drawn isolbox and
       the n-well beside it from the GDS, fails unless the sizes typed in
       ``circuits/lna_core.sp`` and ``benches/loopgain.sp`` agree within 1%,
       and writes the core's netlist from Magic's extraction with the kit's
       isolbox at each drawn size and each VNW n-well as its zero-bias
       junction capacitance. The route was tried and works for the
       isolboxes. Two refusals of signoff are what remains, and the
       ``well_junctions`` row in ``signoff/pending`` says what was seen.
     - ``make layout`` in every ``.ci/run``, and the planted fault
       ``isolbox_terminals_exchanged``, which must fail powerdown_current
       through the junction lines (415.6 µA in a trial run).
   * - LR3
     - The buffer's 40:1 mirror was split across the die. The reference
       diode sat in lna_bias about 170 µm from the 40 sink units, with the
       whole VSS strap between their sources, about a tenth of the 4 mA by
       hand estimate, which a capacitance-only extraction cannot show.
     - high
     - Move the diode into lna_buffer, at the end of the sink's row on the
       sink's own source rail, with a dummy beyond it.
     - LVS of lna_buffer and lna_core, the row of ``signoff/lna_buffer.toml``,
       and every row of ``signoff/goodwake_lna.toml`` on the drawn core.
   * - LR4
     - The core's VSS detour rested on a comment that called the buffer's
       bypass plate its drain. The plate is VSS, and the strap stopped 3 µm
       short of it.
     - low
     - Run the core's VSS strap onto the bypass plate, drop the buffer's VSS
       rail straight down to it, and say what is drawn.
     - DRC and LVS of ``signoff/lna_core.toml``, and its supply_current row.
   * - LR5
     - The load inverter sat beyond the inverter's dummies with 3.4 and
       2.55 µm fingers, and the well-bias replica sat in wells of its own
       about 90 µm away, so the loop held only the replica.
     - high
     - Give the load whole 5 µm fingers (5/10 µm, S21 within 0.04 dB of the
       old 6.8/10.2 µm on the schematic) and interleave it at the centre of
       the inverter's rows, with dummies at the outer ends. Move the
       replica and the comparator's sense device into the input stage's
       isolbox and n-well at the rows' ends, on the inverter's own switched
       rails. The sense device then lost the extra 10 mV of gate drive that
       its separate footer gave it, so the comparator's mirror went from
       2.05 to 1.7 times the reference to keep the forward bias at tt near
       0.1 V.
     - LVS of lna_input and lna_core, the row pwell_forward_bias of
       ``signoff/lna_wellbias.toml`` at three corners, and the rows
       well_loop_margin, well_loop_margin_cold and well_loop_margin_hot.
   * - LR6
     - A wrong layer number in ``goodwake/rules.py`` passed everything,
       because a layer with no shapes reports no violation.
     - medium
     - Hold the layer table to the layer definitions of the kit's DRC deck
       in a test, and fail a drawn cell that has no shapes on a metal below
       one that it draws.
     - ``test_layer_table_matches_kit``,
       ``test_wrong_metal_number_fails_a_drawn_block`` and
       ``test_top_metal_without_the_metal_below_fails`` in
       ``tests/test_rules.py``.
   * - LR7
     - The layout script had grown to 1,986 lines with 44 repeated runs, a
       track allocator and clearance search, its own GDS writer for one
       block, and the picture code.
     - medium
     - One file a block under ``goodwake/layout/``, one helper for each
       repeated pattern (MIM arrays, ties, resistor heads, rail joins, GDS
       writing), fixed tracks in lna_wellbias, and the pictures in
       ``goodwake/plots.py``. The package is 1,236 lines. PCells are cached
       by their parameters, so the whole core draws in seconds.
     - DRC and LVS of every block and of lna_core in their own
       configurations, ``tests/test_layout.py``, and ``duplicates``.
   * - LR8
     - At ss, 105 C and 1.32 V with wcs passives, start-up and well settling
       missed 40 ns, because VPW settles slowly near its rail.
     - medium
     - Three attempts are recorded in the design note *Crossings of the
       ranges*. A stronger pull-back settles the crossing but leaves the
       loop dead at tt, 60 C and 1.2 V, where a row of the project holds it,
       so the 8 kohm pull-backs stay and the crossing stays open.
     - ``make crossings``, recorded in the design note, and the open item
       crossing_settling in ``signoff/pending``.
   * - LR9
     - The power-down figure at fast_hot was still rising at the end of its
       270 ns transient.
     - medium
     - Run 2 µs, where the current peaks about 200 ns after EN falls and is
       flat from about 1 µs, and fail the measurement unless the last tenth
       of the time after the edge changes by less than 1%.
     - Row powerdown_current, and ``test_powerdown_still_rising_fails``.
   * - LR10
     - The loop-gain bench called a well clamped only above 0.42 V, while
       at 105 C the clamps hold the wells near 0.32 V.
     - medium
     - Take each clamp's current beside its driver's, and call the well
       clamped once the clamp carries more than half. The new test found
       one condition of the row well_loop_margin, tt at -30 C and 1.14 V,
       where the n-well clamp carries 59% at 350 mV, so that run gives no
       margin and the row stays open in ``signoff/pending``.
     - The rows well_loop_margin, well_loop_margin_cold and
       well_loop_margin_hot, and
       ``test_hot_clamp_is_caught_below_the_cold_clamp_voltage``.
   * - LR11
     - The README's set-up began with ``sudo apt-get install``, which fails
       as root on a machine with no sudo.
     - low
     - ``./run.sh signoff``, ``./run.sh test`` and ``./run.sh check``
       install make through apt, with sudo only where it is there and
       needed, and the Python packages, then run their job.
     - ``.ci/run``, which runs ``./run.sh check`` with an empty HOME.
   * - LR12
     - Gain followed supply and temperature; hot, low-supply crossings missed S21 and noise figure, cold, high-supply ones IIP3 and mu.
     - high
     - Constant-gm loop on the gain stage's footer.
     - Crossing rows, ``make two-tone-crossings``.
   * - LR13
     - Capacitance at IREF lengthens wake-up; the documents were silent.
     - medium
     - The datasheet and README ask for a small pin capacitance.
     - No bench; a wake run at fast_hot gave 41.75 ns with 5 pF at IREF.
   * - LR14
     - Gain still rose at fast process and 1.14 V; transistor IIP3 at ff, 1.14 V, -40 C read -12.08 dBm, a crossing no run held.
     - high
     - Footer at twelve times footerA, beta resistor 14 µm; taken out again
       under LR15. Pending crossing_iip3.
     - Crossing ff_cold_low, ``make two-tone-crossings``.
   * - LR15
     - Beta resistor follows the passives; narrower footer gave S21 9.85 dB at ff, wcs, 1.14 V, 105 C (``signoff sim``).
     - high
     - Gain stage of c28698c back; pending crossing_iip3.
     - Crossings ff_hot_wcs_low to ss_cold_bcs_nom, ``make two-tone-crossings``.
