Signing off the drawn core
==========================

Every bench of ``signoff/goodwake_lna.toml`` simulates lna_core from its own
extraction, as one drawn cell with its layout and the schematics of its six
levels. The wiring between the five blocks is in every figure. Only the
coils, the pad, the ESD clamps and the bond wires outside the core are
estimates. Benches that probe an inner net use the extracted core's names,
which netgen takes from the schematic (the inverter's gate is
``xdut.xcore.xinput_gate``), so the startup bench no longer runs with
``--schematic``. The loop-gain bench still builds the well loop from the
blocks' schematics, because it breaks the loop between COMPARE and DRIVE,
which the drawn core joins.

Matching
--------

Three groups of devices moved so that each sits with the devices it is
matched to.

- The buffer sink's reference diode left lna_bias for the end of the sink's
  row in lna_buffer, on the sink's own source rail, with a dummy beyond it.
- The input stage's load inverter has whole 5 µm fingers (5 µm NMOS, 10 µm
  PMOS, in place of 6.8 and 10.2 µm) and sits at the centre of the
  inverter's rows. On the schematic S21 moved by 0.04 dB at every corner.
- The well-bias replica and the comparator's sense device left lna_wellbias
  for the ends of the inverter's rows, in the same isolbox and n-well, on
  the inverter's own switched rails. lna_input gained the port SENSED.

The sense device used to sit on a footer of its own with about 10 mV less
drop than the replica's, so it drew more current at the same wells than a
true copy. On the inverter's rail it lost that, and the loop pushed the
wells to 182 and 210 mV at tt instead of 78 and 102 mV. The comparator's
mirror went from 2.05 to 1.7 times the reference, which gives 80 and 104 mV
again, 436 mV (the clamps) at slow_cold and 3 and 7 mV at fast_hot
(``signoff sim signoff/lna_wellbias.toml wellbias_block --schematic`` at
each corner, 2026-12-24).

Well junctions
--------------

Magic extracts no isolbox. ``make layout`` therefore runs
``goodwake/wells.py``, which reads each isolbox (from the kit's recognition
layer) and the VNW n-well joined to its ring from the drawn GDS, fails
unless ``circuits/lna_core.sp`` and ``benches/loopgain.sp`` give the same
sizes within 1%, and writes the core's netlist from ``signoff extract`` with
the junctions added. signoff's ``extracted`` key then simulates that netlist
in every bench.

signoff serves this route only in part, which was found by trying each
step.

- A netlist of the project's own that holds the kit's isolbox is simulated,
  once the schematic holds the same isolboxes.
- signoff's lvs refuses such a schematic ("uses isolbox, which is neither a
  defined subcircuit nor a device of the kit"), also with the kit's
  ``diodes.lib`` listed beside it. lna_core's own LVS therefore reads the
  schematic less its isolbox lines, which ``goodwake/wells.py`` writes to
  ``build/wells/lna_core_lvs.sp``.
- The kit's n-well to substrate diode, ``ddnwpsub``, is refused both as a
  device of the schematic and inside the netlist ("douter is no kit device,
  resistor or capacitor"). Each VNW n-well is added as a capacitor to VSS
  instead, its zero-bias capacitance from one ngspice point of ``ddnwpsub``
  at the drawn size: 60.1 fF beside the input stage and 94.5 fF beside the
  well-bias clamps. At 105 C and 1.32 V of reverse bias the larger well
  gave 58 fF and 0.11 nA in a plain ngspice run of the kit's model, so the
  zero-bias value is the larger one and the left-out current is small.

The open item ``well_junctions`` in ``signoff/pending`` keeps these two
refusals.

Failures on the way
-------------------

Moving the diode out of lna_bias left the loop-gain bench without one,
because it builds the loop from lna_bias, lna_wellbias and the stages but
had no buffer. NBIAS rose toward VDD, the comparator's reference with it,
and the loop sat on its clamps (the n-well clamp carried 92 to 94% of its
driver's current at every temperature). The bench now includes lna_buffer
with its load, and the clamp test that found it is new too (row LR10 of the
design review). With the buffer in place, the same test still finds one
condition of the row well_loop_margin clamped: at tt, -30 C and 1.14 V the
n-well clamp carries 59% of its driver's current at 350 mV. The old bound
of 0.42 V would pass it (the earlier design was not run against the new
test). That run now gives no margin, and the row is open in ``signoff/pending``.

The sizing bench read the input stage and the gain stage from their block
subcircuits, which a flat extraction of lna_core does not have. It first
read the blocks' schematics instead, and signoff refused its figures
("never read $SIGNOFF_NETLIST"). It now reads both stages from the flat
core: the inverter and load by their gate nets, the gain stage by its inner
nets and its load to PEAK, with the common device's gate now behind the
stopper from VG. Its finder of enable switches then
took the replica and the sense device for switches, because they share the
inverter's switched rails. A switch is now a device whose far side is its
own bulk, which is a supply.

The model bench's buffer sweep cut GOUT in lna_core's schematic. It now
cuts the flat net where it meets the gate stopper (``split_net`` in
``goodwake/model.py``).

The power-down current at fast_hot was read 200 ns after EN fell, while it
still moved. A 20 µs run of the powerdown bench on the schematic at
fast_hot (2026-12-24) gave 3.72 µA at 250 ns, falling to 3.644 µA at 1 µs
and 3.643 µA from 2 µs to 20 µs. The bench now runs 2 µs and the
measurement fails unless the last tenth of the time after the edge changes
by less than 1%.
