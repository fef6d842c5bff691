Drawing the first blocks
========================

Every leaf block of the core (lna_input, lna_gain, lna_buffer, lna_bias and
lna_wellbias) is drawn by ``goodwake/layout.py`` from the kit's PCells and
passes the kit's DRC deck and LVS in its own configuration
(``signoff/lna_input.toml`` and the like). The models configuration
simulates all five from their extraction. lna_core itself is not yet drawn
as one layout, so the wiring between the blocks is an estimated load in
lna_core. Five problems were met on the way.

The architecture puts the reference diode of lna_bias in one row with the
40 sink units of lna_buffer. The blocks are drawn apart, so the diode has a
dummy on each side in lna_bias and the sink has its own dummies in
lna_buffer, and the ratio between them is not matched by a shared row. In
the same way the replica of lna_wellbias sits in wells of its own, not
beside the inverter in the input stage's wells.

Source resistor under the kit's least length
--------------------------------------------

The gain stage's rppd source resistor was 48 µm wide and 0.2 µm long in the
schematic. The kit's least rppd length is 0.5 µm (rule Rppd.e), and its PCell
draws 0.5 µm without a word, so LVS refused the size. The resistor is now
78 µm wide and 0.5 µm long, drawn as three parallel parts, which keeps it
near 2.5 ohm.

Bypass larger than one MIM
--------------------------

The follower's 10 pF drain bypass was one cap_cmim of 82 x 82 µm. The kit
allows at most 75 x 75 µm for one MIM (rule Mim.g), which its KLayout deck
does not check. The bypass is now four units of 41 x 41 µm on one plate,
which keeps the same area.

Estimated wire loads in a drawn block
-------------------------------------

Signoff's LVS refuses the ``cparasitic`` wire loads of a schematic as ideal
elements. They were taken out of both drawn blocks, whose wiring now comes
from the extraction. The loads between blocks stay in lna_core as estimates.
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
lna_core as the kit's isolbox device at the drawn sizes (25.7 x 10.5 µm in
lna_input, 20.32 x 10.5 µm in lna_gain, 24.5 x 10.5 µm in lna_wellbias),
so every bench simulates them. The
row ``isolbox_junctions`` in ``signoff/pending`` keeps this open against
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
