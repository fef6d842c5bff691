goodwake-lna datasheet
======================

goodwake-lna is a 3.0 to 5.0 GHz low-noise amplifier for the receive path
of a low-band UWB ranging transceiver, on IHP SG13G2 with sg13_lv devices.
An inverter with shunt feedback forms the input stage and biases itself at
its trip point, so the amplifier is within 1 dB of full gain about 15 ns
after EN rises and draws only leakage while EN is low. A replica loop
forward-biases the inverter's wells, which keeps its gm at slow process and
low temperature. A cascode gain stage with a shunt-peaked load and a source
follower drive the mixer and a 50 ohm test port.

Unless another run is named, every figure below comes from ``signoff run``
on each configuration in ``signoff/``, run by ``.ci/run`` on a clean clone
of commit 96f84f5 with an empty HOME on 2026-12-24 (36 minutes on 8
cores). Each figure is marked with its source:

- **extracted**: transistors, with all five blocks of the core simulated
  from their extracted layouts (capacitance only), joined by the schematic
  of lna_core, inside the schematic of goodwake_lna with its coils, pad and
  ESD clamps on the test board of ``benches/board.inc``,
- **model**: the behavioural model ``model/goodwake_lna.va``, fitted at
  that corner by the model bench to runs of the extracted blocks,
- **schematic**: transistors from the hand-written SPICE.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - input
     - 50 ohm RF input at the package end of the bond wire
   * - RFOUT
     - output
     - drives the mixer (150 fF) and, on the test chip, a 50 ohm port through a 20 pF DC block
   * - EN
     - input
     - enable, CMOS level of VDD, high is on
   * - IREF
     - input
     - 100 µA reference current sunk by the IP
   * - VDD, VSS
     - supply
     - 1.14 to 1.32 V, -40 to 105 C

The drawn core, lna_core, also brings out these nets:

.. list-table::
   :header-rows: 1

   * - Port
     - Connect to
   * - PEAK
     - the 3.5 nH shunt-peaking coil from VDD
   * - VX, VG
     - the two ends of the 1.4 nH series gate coil
   * - VNW, VPW
     - nothing outside the IP; they carry the input stage's well bias and
       serve as probe points

Both coils are lumped models with a Q of 10 at 4 GHz, outside the core.
Keep the gate coil at or under 1.4 nH, because 1.6 nH lowers mu below 1
at fast_hot with long supply wires.

Bonding and biasing
-------------------

The figures assume this bonding, which the test board models:

- three VDD pads, one pad apart, bonded to the package with wires of about
  1 nH,
- eight VSS pads, one pad apart, down-bonded to a grounded exposed paddle
  with wires of about 0.5 nH, the paddle reaching the board's ground plane
  through its via field with about 0.03 nH,
- RFIN on a 0.5 nH wire, which is the first element of the input ladder.

Neighbouring wires couple with k of 0.3 and the next but one with 0.1, so
the pads are spaced one apart to keep each wire coupled only to the next
but one. Both RF ports return to board ground. Supply IREF as 100 µA from a
supply of its own. Hold EN low for at least 1 µs before you count a
power-down current, because it peaks about 200 ns after EN falls.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 105 C
     - bcs

The crossings of these ranges are in the section *Crossings*.

Performance
-----------

The limits are the specification's, except the rows marked as the
project's own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - S21, least over 3.0 to 5.0 GHz
     - at least 10 dB
     - 12.73 dB
     - 11.08 dB
     - 12.89 dB
     - extracted
   * - S11, most over the band
     - at most -7 dB
     - -18.38 dB
     - -15.57 dB
     - -12.01 dB
     - extracted
   * - noise figure at 4 GHz, 290 K source
     - at most 5.5 dB
     - 3.91 dB
     - 3.96 dB
     - 4.18 dB
     - extracted
   * - wake-up to within 1 dB of a -40 dBm tone's 100 ns level
     - at most 40 ns
     - 12.5 ns
     - 15.0 ns
     - 18.5 ns
     - extracted
   * - active power, IREF counted
     - at most 16 mW at tt
     - 14.67 mW
     -
     -
     - extracted
   * - power-down current, IREF excluded
     - at most 5 µA at fast_hot
     -
     -
     - 3.06 µA
     - extracted
   * - IIP3 at 4 GHz, two-tone
     - at least -12 dBm
     - -10.08 dBm
     - -10.38 dBm
     - -9.41 dBm
     - model
   * - IIP3 at 4 GHz, two-tone, ``make two-tone``
     - none (record)
     - -11.38 dBm
     - not run
     - -10.02 dBm
     - extracted
   * - model's S21 at 4 GHz against the transistors'
     - at most 1 dB apart
     - 0.17 dB
     - 0.05 dB
     - 0.34 dB
     - model and extracted
   * - gain of a -40 dBm tone at 4 GHz, EN raised through its pin
     - at least 10 dB
     - 15.14 dB
     - 13.39 dB
     - 15.03 dB
     - extracted
   * - least mu, 0.1 to 20 GHz
     - at least 1
     - 1.22
     - 1.19
     - 1.24
     - extracted
   * - start-up from a discharged state
     - at most 40 ns
     - 23.9 ns
     - 18.9 ns
     - 26.8 ns
     - extracted
   * - least mu with every supply wire at 1.5 times its estimate
     - at least 1 (project)
     - 1.20
     - 1.18
     - 1.14
     - extracted
   * - wells within 10 mV of their 100 ns values after EN
     - at most 40 ns (project)
     - 25.2 ns
     - 19.0 ns
     - 2.3 ns
     - extracted
   * - noise figure at 4 GHz, stretch
     - at most 4 dB at tt
     - 3.91 dB
     -
     -
     - extracted
   * - S11 over the band, stretch
     - at most -10 dB at tt
     - -18.38 dB
     -
     -
     - extracted

Every row is met, the two stretch rows included. The lna_core
configuration adds one row of its own on the drawn core, its supply current
with the wiring between the blocks extracted: 12.3 mA at tt, 9.4 mA at
slow_cold and 21.3 mA at fast_hot (bounds 8.4 to 23.4 mA). Most of the
rise at fast_hot is the inverter's, whose self-biased trip-point current
rises steeply with fast process and temperature (``make sizing`` gave
9.9 mA in the inverter's NMOS at fast_hot against 3.8 mA at tt).

Mismatch
--------

S21 over the band is also run on ten fixed-seed mismatch samples at each
corner (extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Least
     - Mean
     - Greatest
   * - tt
     - 12.47 dB
     - 12.76 dB
     - 12.98 dB
   * - slow_cold
     - 11.03 dB
     - 11.08 dB
     - 11.12 dB
   * - fast_hot
     - 12.69 dB
     - 12.93 dB
     - 13.04 dB

IIP3
----

The IIP3 row is judged on the behavioural model, which the model bench fits
at each corner to DC sweeps and .ac runs of the extracted blocks, with the
input stage always biased by lna_bias and its wells by lna_wellbias (design
note *Behavioural model*). ``make two-tone`` runs the whole amplifier on
transistors at tt and fast_hot, with two tones at 3.98 and 4.02 GHz, one
run for each power from -40 to -25 dBm a tone. It was run on 2026-12-24
against the layouts of the CI run above, and gave -11.38 dBm at tt and
-10.02 dBm at fast_hot, 1.3 dB and 0.6 dB below the model. Read the model's
IIP3 with about 1.5 dB of margin until that gap is traced. Four earlier
runs of ``make two-tone`` failed, and each failure and its fix is recorded
in the design note *Transistor two-tone run*.

The model's parameters at each corner, written by the model bench into its
run folder (``goodwake_lna.CORNER.model``):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - rin (ohm)
     - 47.8
     - 40.4
     - 52.3
   * - ladder, gate over RFIN
     - 0.88
     - 1.15
     - 0.70
   * - gain1, cubic1 (1/V²)
     - -7.64, -30.7
     - -4.62, -59.0
     - -9.86, -27.7
   * - gain2, cubic2 (1/V²)
     - -4.78, -4.75
     - -4.20, -3.33
     - -3.59, -3.65
   * - gain3, cubic3 (1/V²)
     - 0.969, -0.471
     - 0.987, -0.800
     - 0.946, -0.306
   * - pole1, pole2
     - 2.77 GHz, 2.77 GHz
     - 3.34 GHz, 3.34 GHz
     - 3.24 GHz, 3.24 GHz
   * - rout (ohm)
     - 36.5
     - 35.0
     - 36.4
   * - tau_bias, tau_wells
     - 3.5 ns, 16.2 ns
     - 4.6 ns, 13.2 ns
     - 2.4 ns, 0.4 ns

Each stage's gain is held at its simulated value at 4 GHz, and the two
poles follow the slope of the whole cascade over the band, so the model is
not meant for use below 3 GHz.

Well bias
---------

At tt the loop holds the n-well 78 mV and the p-well 102 mV forward. At
slow_cold both wells rest on their clamps at about 0.44 V, and at fast_hot
both rest on their rails. The loop's phase margin, with the loop broken at
the comparator's output, is judged at typical process wherever both wells
are inside their range (extracted):

.. list-table::
   :header-rows: 1

   * - tt
     - 1.14 V
     - 1.2 V
   * - -40 C
     - on the clamps
     - 60.3 deg
   * - -30 C
     - 117.4 deg
     - 66.5 deg
   * - 27 C
     - 73.8 deg
     - 99.6 deg
   * - 60 C
     - 91.1 deg
     - 157.7 deg
   * - 105 C
     - 124.9 deg
     - n-well on its rail

The forward bias above comes from the wellbias_block bench of
``signoff/lna_wellbias.toml`` in the same CI run (78 and 102 mV at tt, 436
and 444 mV at slow_cold, 1 and 3 mV at fast_hot, extracted).

Crossings
---------

``make crossings`` runs the shortest bench of each block at the crossings
of the ranges, outside CI, with all five blocks extracted. It was run on
2026-12-24 (design note *Crossings of the ranges*).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.14 V, bcs
     - ff, 105 C, 1.14 V, bcs
     - ss, 105 C, 1.32 V, wcs
   * - S21, least over the band
     - 11.25 dB
     - 11.01 dB
     - 10.76 dB
   * - S11, most over the band
     - -17.47 dB
     - -16.96 dB
     - -19.53 dB
   * - least mu
     - 1.20
     - 1.24
     - 1.25
   * - noise figure at 4 GHz
     - 4.13 dB
     - 4.75 dB
     - 4.81 dB
   * - power-down current
     - 0.07 µA
     - 2.85 µA
     - 0.21 µA
   * - start-up from a discharged state
     - 17.3 ns
     - 26.3 ns
     - 51.4 ns
   * - wake-up, and wells settled
     - not run
     - not run
     - 14.3 ns, 50.6 ns

At ss, 105 C and 1.32 V, start-up and the wells' settling miss their 40 ns.
VPW returns its last 10 mV to its 16 mV rest through its 8 kohm pull-back
and 2.4 pF well capacitor, while the output is within 1 dB at 14.3 ns. Both
are listed in ``signoff/pending``.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Drawn size
     - Area
   * - lna_input
     - 150.8 x 54.0 µm
     - 8141 µm²
   * - lna_gain
     - 37.5 x 34.9 µm
     - 1308 µm²
   * - lna_buffer
     - 84.4 x 112.8 µm
     - 9523 µm²
   * - lna_bias
     - 224.1 x 82.4 µm
     - 18468 µm²
   * - lna_wellbias
     - 89.6 x 115.9 µm
     - 10379 µm²
   * - lna_core, the five blocks wired
     - 417.1 x 173.3 µm
     - 72294 µm²

The core's area is 72294 µm², 1.51 times the 47819 µm² of its blocks.
lna_core and each block pass the kit's DRC deck, the project's own LU.b and
wide-metal spacing check, and LVS in their own configurations
(``signoff/lna_core.toml``, ``signoff/lna_input.toml`` and the like). The
coils, the pad and the ESD clamps are outside the core.

Plots
-----

The plots are drawn by ``make plots`` from the CI run above, and the
two-tone plot also from ``make two-tone``.

.. image:: plots/sparam.png

S21 and S11 from 0.1 to 10 GHz at the three corners (extracted). The shaded
span is the band and the dashed lines are the specification's limits.

.. image:: plots/mu.png

mu from 0.1 to 20 GHz at the three corners (extracted).

.. image:: plots/noise.png

Noise figure over the band at the three corners (extracted).

.. image:: plots/wake.png

Output envelope of a -40 dBm 4 GHz tone after EN rises, relative to its
value 100 ns after the edge, at the three corners (extracted).

.. image:: plots/two_tone.png

Left, the tones and third-order products against the power of each tone,
from the model at three corners (circles and squares, with the lines of
slope 1 and 3 from its lowest power) and from the transistors at tt and
fast_hot (crosses). Right, the transistors' output spectrum at tt and
-30 dBm a tone.

.. image:: plots/core.png

lna_core drawn as one layout, 417.1 x 173.3 µm. The large squares are the
MIM capacitors of the DC block, the supply decoupling, the buffer's drain
bypass and the well capacitors.

.. image:: plots/blocks.png

The five drawn blocks side by side: lna_input, lna_gain, lna_buffer,
lna_bias and lna_wellbias.

Power-down
----------

With EN low, every path from VDD to VSS holds two off devices in series,
and both wells return to their rails. At fast_hot the gain stage's branch
carries 0.37 µA of the 3.06 µA, and the rest is the input stage's header,
the buffer, the bias block and the well-bias block.

Release run
-----------

``signoff run signoff/goodwake_lna.toml --release`` was run once, on a
clean clone of commit 12e83f0 on 2026-12-24, and ended in SIGNOFF FAIL. The
spec check passed with 18 of 18 rows, and the faults check failed on
``well_drivers_exchanged`` alone, the listed miss below, which a release
does not accept. That commit simulated lna_core with the estimated wire
loads that it held before it was drawn. Its figures differ from those above
by at most 0.23 dB in S21 and 1.0 dB in S11.

Open items
----------

Every row of the specification is met. These items stay open in
``signoff/pending``, which CI prints:

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - planted fault well_drivers_exchanged
     - listed miss: it patches the schematic of lna_wellbias, which no
       bench simulates since the block was drawn
   * - wiring between the blocks in the benches
     - the benches run the five blocks from their own extractions, joined
       by lna_core's schematic, so the 1.6 pF of drawn wiring (1.7 to 4.8 fF
       on each RF net) is signed off in lna_core's configuration but not in
       those figures. One S21 run at slow_cold with lna_core extracted as
       one gave 11.02 dB against 11.08 dB.
   * - isolbox junctions
     - simulated at their drawn sizes in goodwake_lna, because Magic
       extracts no isolbox (a limit of the tools)
   * - start-up and well settling at ss, 105 C, 1.32 V
     - 51.4 ns and 50.6 ns against the project's 40 ns, outside the signoff
       corners (section *Crossings*)
