Drawing the first blocks
========================

This note records the first drawing of the blocks and of lna_core. The core
has since been redrawn with the matching that the plan asks for, and every
bench now simulates it as one extracted cell. The design note *Signing off
the drawn core* describes it as it is now.

Every leaf block of the core (lna_input, lna_gain, lna_buffer, lna_bias and
lna_wellbias) is drawn by the layout script (now ``goodwake/layout/``) from the kit's PCells and
passes the kit's DRC deck and LVS in its own configuration
(``signoff/lna_input.toml`` and the like). The models configuration
simulates all five from their extraction. lna_core places the five drawn
blocks and wires them as one layout, which passes in
``signoff/lna_core.toml`` (section *Drawing lna_core*). Five problems were
met on the way to the blocks.

In the first drawing the reference diode of lna_bias was not in one row with
the 40 sink units of lna_buffer, as the plan asks. The diode had a
dummy on each side in lna_bias and the sink has its own dummies in
lna_buffer, and the ratio between them was not matched by a shared row. In
the same way the replica of lna_wellbias sat in wells of its own, not
beside the inverter in the input stage's wells.

Source resistor under the kit's least length
--------------------------------------------

The gain stage's rppd source resistor was 48 µm wide and 0.2 µm long in the
schematic. The kit's least rppd length is 0.5 µm (rule Rppd.e), and its PCell
draws 0.5 µm without a word, so LVS refused the size. The resistor was then
drawn 78 µm wide and 0.5 µm long, as three parallel parts, which kept it
near 2.5 ohm. The gain stage's bias loop later took its place (design note
*Gain held over supply and temperature*).

Bypass larger than one MIM
--------------------------

The follower's 10 pF drain bypass was one cap_cmim of 82 x 82 µm. The kit
allows at most 75 x 75 µm for one MIM (rule Mim.g), which its KLayout deck
does not check. The bypass is now four units of 41 x 41 µm on one plate,
which keeps the same area.

Estimated wire loads in a drawn block
-------------------------------------

Signoff's LVS refuses the ``cparasitic`` wire loads of a schematic as ideal
elements. They were taken out of every drawn block, whose wiring now comes
from the extraction, and out of lna_core once it was drawn.
RFOUT carries 94 fF inside the buffer against its 10 fF estimate.
The extraction gave 89 fF on VX against the 10 fF estimate, most of it
finger-to-finger coupling to the switched supplies, and about 50 fF on the
cascode's inner node against 2 fF. Together they cost about 1.2 dB of S21 at
slow_cold (design note *Gain at slow_cold*).

Isolated p-well
---------------

Magic extracts no isolbox device, and the kit's netgen setup names none, so
the schematics hold no isolbox and LVS matches without one. Each drawn
isolbox's ring is tied to VNW, which never falls below VPW. Its two
junctions (VPW to the ring, and the ring to the substrate) are placed in
goodwake_lna as the kit's isolbox device at the drawn sizes (25.7 x 10.5 µm
in lna_input, 20.32 x 10.5 µm in lna_gain, 24.5 x 10.5 µm in lna_wellbias),
so every bench of the whole amplifier simulates them. They sat in lna_core
until it was drawn. Signoff will not extract a cell whose schematic holds an
isolbox, so lna_core now brings VNW and VPW out as ports for them, and the
benches probe the wells as ``xdut.vnw`` and ``xdut.vpw``. The move leaves the
junctions on the same nets, and the junctions bench gives the same figures.
The row ``isolbox_junctions`` in ``signoff/pending`` keeps this open against
the tool. lna_gain has no supply port, so it gained a VNW port for its ring.

Simulation time
---------------

Signoff extracts every finger as a device of its own, which turns the
input stage's six transistors into about 240, the gain stage's three into
about 130, the buffer's six into 204, the bias block's 28 into 44 and the
well-bias block's 42 into 151. The transient benches slowed about five
times: with only the input and gain stages drawn, ``signoff run
signoff/goodwake_lna.toml`` took 17 minutes of wall time on eight cores on
2026-12-24, against 79 seconds on the schematic, and the wake bench at tt
alone about 15 minutes.

With every block drawn, the tone and wake benches at tt stopped at their
first step with "Timestep too small" on node vdd, at a step of 2 ps, while
slow_cold and fast_hot ran on. At a step of 5 ps tt started and slow_cold
stopped in the same way at 100 fs. Both benches now take a first step of
1 ps and a maximum of 5 ps, which started at all three corners in a 1 ns
trial. At 50 points to a 4 GHz period the envelope is still resolved well
inside the 1 dB window.

Drawing lna_core
----------------

The layout script draws lna_core after the blocks, from their GDS
files, as references to the drawn blocks with their labels taken off. The
three isolbox cells of the blocks stay as drawn. The build stops if a port
label of a block is no longer where the core wiring expects it, so you must
redraw the wiring after you move a block's port. ``python3 -m
goodwake.layout build/gds --core-only`` redraws lna_core alone from the
blocks already in the folder.

The input stage, the gain stage and the buffer sit in one row, in the order
of the signal. The buffer is mirrored, so that its bypass hangs down beside
the well-bias block and its gate stopper meets the cascode drain rail. The
bias block is turned half a turn under the input stage's DC block, so that
its ports face right, and the well-bias block sits under the gain stage.
The enables, NBIAS, VCAS and the two wells run on Metal4 trunks left of the
input stage and on a Metal3 bus under the input and gain stages. VSS is
collected on Metal5 and VDD on TopMetal1.

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
     - Place
   * - RFI
     - Metal5
     - lower left corner of the DC block's plate
   * - VX, VG
     - Metal5
     - 2 x 2 µm pads 3 µm apart between the input and gain stages, for the gate coil
   * - PEAK
     - Metal5
     - pad over the gain stage's load resistor
   * - RFOUT
     - Metal3
     - right edge
   * - EN, IREF
     - Metal4
     - lower edge, right of the trunks
   * - VNW, VPW
     - Metal3
     - bus under the input stage, for the isolbox junctions in goodwake_lna
   * - VDD
     - Metal4
     - input stage's top rail, under the TopMetal1 strap
   * - VSS
     - Metal5
     - left end of the strap under the input stage

The wiring that lna_core adds to each net is its capacitance in the
extraction of lna_core less that in the blocks' own extractions, both from
``signoff run signoff/lna_core.toml`` and the blocks' own configurations on
2026-12-24.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate that lna_core held
     - Drawn wiring
   * - VX
     - 10 fF
     - 1.7 fF
   * - VG
     - 10 fF
     - 2.0 fF
   * - GOUT
     - 8 fF
     - 2.9 fF
   * - RFOUT
     - 15 fF
     - 4.8 fF
   * - ENI
     - 20 fF
     - 27 fF
   * - ENB
     - 20 fF
     - 37 fF
   * - VNW
     - 10 fF
     - 34 fF
   * - VPW
     - 10 fF
     - 35 fF

The RFOUT figure ends at the core's edge, so the route to the pad must be
added at the level above. The enables and the wells run further than
estimated, which is small beside their gate loads and the wells' 40 µm
caps.

lna_core takes 417.1 x 173.3 µm (72294 µm²), 1.51 times the 47819 µm² of
the blocks. ``signoff/lna_core.toml`` runs DRC, LVS, extraction and one
row, the supply current at the operating point at each corner, in about
20 s of wall time and under one CPU minute.

The models configuration still lists the five blocks and runs lna_core from
its schematic, which now holds no wire loads. Listing lna_core's layout
there as well was tried on one S21 run at slow_cold (``signoff sim`` of the
sparam bench on a trial copy of the configuration, 2026-12-24). The first
figure is from the clean-clone CI run of commit 39825b7, the second from
that of commit 96f84f5, and all three have the five blocks extracted.

.. list-table::
   :header-rows: 1

   * - lna_core in the models configuration
     - Least S21 at slow_cold
   * - schematic with the wire estimates
     - 10.85 dB
   * - schematic without wire loads
     - 11.08 dB
   * - drawn layout, extracted as one
     - 11.02 dB

The benches that probe nets inside a block (``xdut.xcore.xinput.gate``)
must take the extraction's names (``xdut.xcore.xinput_gate``) before the
layout can be listed, and the planted fault ``input_wells_on_rails``, which
patches the schematic of lna_core, would then no longer be simulated.

Three things failed on the way to lna_core. Signoff refuses a drawn cell
whose schematic holds ``cparasitic`` wire loads or an isolbox, so the wire
estimates left lna_core.sp and the three isolbox junctions moved to
goodwake_lna, on two new ports VNW and VPW. The layout fault of lna_input
then stopped being caught, because its build redrew lna_core too, and the
core's wiring refused the exchanged enable labels before LVS could see
them, so the fault's build now draws the blocks only (``--no-core``). The
first placement took 103,666 µm², and mirroring the buffer brought it to
72,294 µm².

