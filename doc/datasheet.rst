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
of commit f4ead18 with an empty HOME on 2026-12-24 (21 minutes on 8
cores). The same run of commit 71ae2ce, the last that changed a bench or a
measurement, gave every figure equal. Each figure is marked with its source:

- **extracted**: transistors, with lna_core simulated from its own
  extraction (capacitance only) as one drawn cell, the junctions of its
  isolated p-wells and n-wells added at their drawn sizes, inside the
  schematic of goodwake_lna with its coils, pad and ESD clamps on the test
  board of ``benches/board.inc``,
- **model**: the behavioural model ``model/goodwake_lna.va``, fitted at
  that corner by the model bench to runs of the extracted core,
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
     - 100 µA reference current sunk by the IP; keep the pin's capacitance
       small (section *Bonding and biasing*)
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
supply of its own. Drive it from a high-impedance current source with as
little capacitance at the pin as you can, and with no bypass capacitor.
IREF is held near VSS while EN is low, and at each wake-up the reference
current charges the pin's capacitance, which lengthens the wake-up. The
wake-up figures are taken with no capacitance at IREF, and a few picofarads
at the pin, such as a board trace to a bench source, make the wake-up at
fast_hot fail its 40 ns. Hold EN low for at least 1 µs before you count a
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
     - 12.72 dB
     - 11.00 dB
     - 12.88 dB
     - extracted
   * - S11, most over the band
     - at most -7 dB
     - -18.80 dB
     - -15.31 dB
     - -12.10 dB
     - extracted
   * - noise figure at 4 GHz, 290 K source
     - at most 5.5 dB
     - 3.90 dB
     - 3.97 dB
     - 4.17 dB
     - extracted
   * - wake-up to within 1 dB of a -40 dBm tone's 100 ns level
     - at most 40 ns
     - 12.75 ns
     - 15.0 ns
     - 18.25 ns
     - extracted
   * - active power, IREF counted
     - at most 16 mW at tt
     - 14.63 mW
     -
     -
     - extracted
   * - power-down current, IREF excluded
     - at most 5 µA at fast_hot
     -
     -
     - 3.64 µA
     - extracted
   * - IIP3 at 4 GHz, two-tone
     - at least -12 dBm
     - -10.03 dBm
     - -10.19 dBm
     - -9.44 dBm
     - model
   * - IIP3 at 4 GHz, two-tone, ``make two-tone`` on the earlier layout
     - none (record)
     - -11.38 dBm
     - not run
     - -10.02 dBm
     - extracted
   * - model's S21 at 4 GHz against the transistors'
     - at most 1 dB apart
     - 0.15 dB
     - 0.07 dB
     - 0.33 dB
     - model and extracted
   * - gain of a -40 dBm tone at 4 GHz, EN raised through its pin
     - at least 10 dB
     - 15.14 dB
     - 13.32 dB
     - 15.03 dB
     - extracted
   * - least mu, 0.1 to 20 GHz
     - at least 1
     - 1.21
     - 1.19
     - 1.24
     - extracted
   * - start-up from a discharged state
     - at most 40 ns
     - 28.2 ns
     - 19.1 ns
     - 27.2 ns
     - extracted
   * - least mu with every supply wire at 1.5 times its estimate
     - at least 1 (project)
     - 1.19
     - 1.18
     - 1.12
     - extracted
   * - wells within 10 mV of their 100 ns values after EN
     - at most 40 ns (project)
     - 31.9 ns
     - 19.5 ns
     - 21.2 ns
     - extracted
   * - noise figure at 4 GHz, stretch
     - at most 4 dB at tt
     - 3.90 dB
     -
     -
     - extracted
   * - S11 over the band, stretch
     - at most -10 dB at tt
     - -18.80 dB
     -
     -
     - extracted

Every row of the specification is met, the two stretch rows included. Of
the project's rows, the well-loop margin is open at one of its six
conditions (section *Well bias*). The lna_core configuration adds one row
of its own on the drawn core, its supply current at the operating point:
12.2 mA at tt, 9.27 mA at slow_cold and 21.1 mA at fast_hot (bounds 8.4 to
23.4 mA). Most of the rise at fast_hot is the inverter's, whose
self-biased trip-point current rises steeply with fast process and
temperature.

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
     - 12.42 dB
     - 12.79 dB
     - 13.08 dB
   * - slow_cold
     - 10.89 dB
     - 10.97 dB
     - 11.03 dB
   * - fast_hot
     - 12.70 dB
     - 12.91 dB
     - 13.06 dB

IIP3
----

The IIP3 row is judged on the behavioural model, which the model bench fits
at each corner to DC sweeps and .ac runs of the extracted core, with the
input stage always biased by lna_bias and its wells by lna_wellbias (design
note *Behavioural model*). ``make two-tone`` runs the whole amplifier on
transistors at tt and fast_hot, with two tones at 3.98 and 4.02 GHz, one
run for each power from -40 to -25 dBm a tone. It was run on 2026-12-24 on
the layouts of the clean-clone run of commit 96f84f5, with the five blocks
extracted apart, and gave -11.38 dBm at tt and -10.02 dBm at fast_hot, 1.3
dB and 0.6 dB below that run's model (-10.08 and -9.41 dBm). It was not
run on the drawn core as one cell. Read the model's IIP3 with about 1.5 dB
of margin until that gap is traced. Four earlier runs of ``make two-tone``
failed, and each failure and its fix is recorded in the design note
*Transistor two-tone run*.

The model's parameters at each corner, written by the model bench into its
run folder (``goodwake_lna.CORNER.model``):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - rin (ohm)
     - 48.1
     - 40.3
     - 52.8
   * - ladder, gate over RFIN
     - 0.88
     - 1.16
     - 0.70
   * - gain1, cubic1 (1/V²)
     - -7.77, -27.7
     - -4.57, -54.5
     - -10.2, -29.7
   * - gain2, cubic2 (1/V²)
     - -4.89, -4.77
     - -4.19, -3.31
     - -3.65, -3.61
   * - gain3, cubic3 (1/V²)
     - 0.972, -0.469
     - 0.989, -0.786
     - 0.949, -0.307
   * - pole1, pole2
     - 2.68 GHz, 2.68 GHz
     - 3.34 GHz, 3.34 GHz
     - 3.04 GHz, 3.14 GHz
   * - rout (ohm)
     - 36.6
     - 35.1
     - 36.5
   * - tau_bias, tau_wells
     - 3.6 ns, 17.9 ns
     - 4.7 ns, 13.6 ns
     - 2.6 ns, 23.5 ns

Each stage's gain is held at its simulated value at 4 GHz, and the two
poles follow the slope of the whole cascade over the band, so the model is
not meant for use below 3 GHz.

Well bias
---------

In the amplifier's own wake run, 100 ns after EN rises, the loop holds the
n-well 119 mV and the p-well 140 mV forward at tt. At slow_cold both wells
rest on their clamps (443 and 436 mV), and at fast_hot both sit near their
rails (19 and 12 mV). The loop's phase margin, with the loop broken at the
comparator's output, is judged at typical process wherever both wells are
inside their range. The loop-gain bench builds the loop from the blocks'
schematics, because the drawn core joins the two ends of the break, and it
calls a well clamped once its clamp carries more than half of its driver's
current.

.. list-table::
   :header-rows: 1

   * - tt
     - 1.14 V
     - 1.2 V
   * - -40 C
     - on the clamps
     - 83.3 deg
   * - -30 C
     - n-well clamp at 59%, no margin (open)
     - 86.9 deg
   * - 27 C
     - 98.8 deg
     - 109.5 deg
   * - 60 C
     - 105.9 deg
     - 156.7 deg
   * - 105 C
     - 131.4 deg
     - n-well on its rail

At -30 C and 1.14 V the n-well clamp carries 59% of its driver's current
at 350 mV of forward bias, so the project's row well_loop_margin is open
there (``signoff/pending``). Its other five conditions are met.

The wellbias_block bench of ``signoff/lna_wellbias.toml``, which closes the
loop through the input stage's schematic on an ideal supply, gives the
p-well 104, 433 and 7 mV forward at tt, slow_cold and fast_hot in the same
run (extracted lna_wellbias).

Crossings
---------

``make crossings`` runs the shortest bench of each block at the crossings
of the ranges, outside CI, the whole-amplifier benches on the drawn core
and the block benches on their schematics. It was run on 2026-12-24 on
commit f4ead18 (design note *Crossings of the ranges*).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.14 V, bcs
     - ff, 105 C, 1.14 V, bcs
     - ss, 105 C, 1.32 V, wcs
   * - S21, least over the band
     - 11.16 dB
     - 11.01 dB
     - 10.77 dB
   * - S11, most over the band
     - -17.17 dB
     - -17.24 dB
     - -19.55 dB
   * - least mu
     - 1.20
     - 1.24
     - 1.25
   * - noise figure at 4 GHz
     - 4.15 dB
     - 4.74 dB
     - 4.79 dB
   * - power-down current
     - 0.015 µA
     - 3.27 µA
     - 0.14 µA
   * - start-up from a discharged state
     - 17.6 ns
     - 26.7 ns
     - 47.4 ns
   * - wake-up, and wells settled
     - 13.75 ns, 17.9 ns
     - 17.0 ns, 27.3 ns
     - 14.5 ns, 47.8 ns

At ss, 105 C and 1.32 V, start-up and the wells' settling miss their 40 ns.
The loop holds VPW about 24 mV above VSS there, where its driver carries
little current and settles the well slowly, while the output is within
1 dB at 14.5 ns. A stronger pull-back settles it but leaves the loop dead
at tt, 60 C and 1.2 V, so the crossing is listed in ``signoff/pending``
with three recorded attempts.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Drawn size
     - Area
   * - lna_input
     - 150.8 x 54.0 µm
     - 8142 µm²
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
     - 89.1 x 115.2 µm
     - 10256 µm²
   * - lna_core, the five blocks wired
     - 401.1 x 173.3 µm
     - 69521 µm²

The core's area is 69521 µm², 1.46 times the 47697 µm² of its blocks, and
its extraction holds 1553 fF of wiring capacitance. lna_core and each block
pass the kit's DRC deck, the project's own LU.b and wide-metal spacing
check, and LVS in their own configurations (``signoff/lna_core.toml``,
``signoff/lna_input.toml`` and the like). The coils, the pad and the ESD
clamps are outside the core.

Plots
-----

The plots are drawn by ``make plots`` from the CI run above. The two-tone
plot is the earlier one, from the clean-clone run of commit 96f84f5 and
``make two-tone`` on that layout, because the transistor two-tone run was
not repeated on the drawn core.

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

lna_core drawn as one layout, 401.1 x 173.3 µm. The large squares are the
MIM capacitors of the DC block, the supply decoupling, the buffer's drain
bypass and the well capacitors.

.. image:: plots/blocks.png

The five drawn blocks side by side: lna_input, lna_gain, lna_buffer,
lna_bias and lna_wellbias.

Power-down
----------

With EN low, every path from VDD to VSS holds two off devices in series,
and both wells return to their rails. At fast_hot the gain stage's branch
carries 0.56 µA of the 3.64 µA, and the rest is the input stage's header,
the buffer, the bias block and the well-bias block. The current peaks
about 200 ns after EN falls and is flat from about 1 µs, so the bench runs
2 µs and reads the last 10 ns.

Release run
-----------

``signoff run signoff/goodwake_lna.toml --release`` was run once, on a
clean clone of commit 12e83f0 on 2026-12-24, and ended in SIGNOFF FAIL. The
spec check passed with 18 of 18 rows, and the faults check failed on
``well_drivers_exchanged`` alone, the listed miss below, which a release
does not accept. That commit simulated lna_core with the estimated wire
loads that it held before it was drawn. It was not run again on the drawn
core as one cell, and a release would now fail on the open items below too.

Open items
----------

Every row of the specification is met. These items stay open in
``signoff/pending``, which CI prints:

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - well-loop margin at tt, -30 C, 1.14 V
     - the n-well clamp carries 59% of its driver's current there, so the
       loop-gain bench gives no margin; the row's other five conditions are
       met (section *Well bias*)
   * - planted faults well_drivers_exchanged and input_wells_on_rails
     - listed misses: they patch the schematics of lna_wellbias and
       lna_core, which no bench simulates since the core is extracted, and
       signoff then refuses the core's netlist as no extraction of the
       patched schematic
   * - well junctions
     - simulated at their drawn sizes from the core's own netlist, but
       signoff's lvs refuses a schematic with the kit's isolbox and its
       netlist check refuses the kit's n-well diode, so lna_core's LVS
       leaves the isolboxes out and each n-well enters as its zero-bias
       capacitance (a limit of the tool)
   * - start-up and well settling at ss, 105 C, 1.32 V
     - 47.4 ns and 47.8 ns against the project's 40 ns, outside the signoff
       corners, after three recorded attempts (section *Crossings*)
