goodwake-lna datasheet
======================

goodwake-lna is a 3.0 to 5.0 GHz low-noise amplifier for the receive path
of a low-band UWB ranging transceiver, on IHP SG13G2 with sg13_lv devices.
An inverter with shunt feedback forms the input stage and biases itself at
its trip point, so the amplifier is within 1 dB of full gain 15 to 18 ns
after EN rises and draws only leakage while EN is low. A replica loop
forward-biases the inverter's wells, which keeps its gm at slow process and
low temperature. A cascode gain stage with a shunt-peaked load and a source
follower drive the mixer and a 50 ohm test port. A constant-gm loop of two
replicas drives the gain stage's footer, so its gm holds over the supply
and temperature ranges.

Unless another run is named, every figure below comes from ``signoff run``
on each configuration in ``signoff/``, run by ``make signoff`` on commit
02d7753 on 2026-12-26. Each figure is marked with its source:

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
     - the 2.8 nH shunt-peaking coil from VDD
   * - VX, VG
     - the two ends of the 2.4 nH series gate coil
   * - VNW, VPW
     - nothing outside the IP; they carry the input stage's well bias and
       serve as probe points

Both coils are lumped models with a Q of 10 at 4 GHz, outside the core.
The gain stage's 10 ohm gate stopper damps the gate coil's resonance with
the gain stage's gate above the band. Without it, mu falls to about 0.9
with every supply wire at 1.5 times its estimate.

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
     - 12.90 dB
     - 12.89 dB
     - 11.98 dB
     - extracted
   * - S11, most over the band
     - at most -7 dB
     - -14.12 dB
     - -12.33 dB
     - -11.22 dB
     - extracted
   * - noise figure at 4 GHz, 290 K source
     - at most 5.5 dB
     - 4.10 dB
     - 3.87 dB
     - 4.87 dB
     - extracted
   * - wake-up to within 1 dB of a -40 dBm tone's 100 ns level
     - at most 40 ns
     - 15.0 ns
     - 17.5 ns
     - 16.75 ns
     - extracted
   * - active power, IREF counted
     - at most 16 mW at tt
     - 14.72 mW
     -
     -
     - extracted
   * - power-down current, IREF excluded
     - at most 5 µA at fast_hot
     -
     -
     - 4.68 µA
     - extracted
   * - IIP3 at 4 GHz, two-tone
     - at least -12 dBm
     - -10.94 dBm
     - -11.46 dBm
     - -9.61 dBm
     - model
   * - IIP3 at 4 GHz, two-tone, ``make two-tone``
     - none (record)
     - -10.69 dBm
     - not run
     - -9.88 dBm
     - extracted
   * - model's S21 at 4 GHz against the transistors'
     - at most 1 dB apart
     - 0.43 dB
     - 0.28 dB
     - 0.48 dB
     - model and extracted
   * - gain of a -40 dBm tone at 4 GHz, EN raised through its pin
     - at least 10 dB
     - 13.87 dB
     - 13.86 dB
     - 12.60 dB
     - extracted
   * - least mu, 0.1 to 20 GHz
     - at least 1
     - 1.22
     - 1.19
     - 1.25
     - extracted
   * - start-up from a discharged state
     - at most 40 ns
     - 29.2 ns
     - 32.9 ns
     - 28.6 ns
     - extracted
   * - least mu with every supply wire at 1.5 times its estimate
     - at least 1 (project)
     - 1.21
     - 1.17
     - 1.25
     - extracted
   * - wells within 10 mV of their 100 ns values after EN
     - at most 40 ns (project)
     - 30.9 ns
     - 20.0 ns
     - 27.5 ns
     - extracted
   * - noise figure at 4 GHz, stretch
     - at most 4 dB at tt
     - 4.10 dB (missed)
     -
     -
     - extracted
   * - S11 over the band, stretch
     - at most -10 dB at tt
     - -14.12 dB
     -
     -
     - extracted

Every binding row of the specification is met here. At the crossings of
its ranges S21, S11, the noise figure and mu hold, and the IIP3 misses at
three cold crossings with bcs passives, both on the model, on which the row
is judged, and on transistors (section *Crossings*). The noise-figure
stretch row, which gates nothing, is missed at tt by 0.10 dB (section
*Open items*), and the S11 stretch row is met. Of the project's rows, the well-loop margin is open
at one of its six conditions (section *Well bias*). The lna_core
configuration adds one row of its own on the drawn core, its supply current
at the operating point: 12.3 mA at tt, 9.50 mA at slow_cold and 20.7 mA at
fast_hot (bounds 8.4 to 23.4 mA). Most of the rise at fast_hot is the inverter's, whose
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
     - 12.46 dB
     - 12.92 dB
     - 13.26 dB
   * - slow_cold
     - 12.58 dB
     - 12.91 dB
     - 13.22 dB
   * - fast_hot
     - 11.81 dB
     - 11.99 dB
     - 12.14 dB

IIP3
----

The IIP3 row is judged on the behavioural model, which the model bench fits
at each corner to runs of the extracted core, with the input stage always
biased by lna_bias and its wells by lna_wellbias (design note *Behavioural
model*). The gain stage's cubic term comes from two tones injected at VG,
and the other stages' from DC sweeps. ``make two-tone`` runs the whole
amplifier on transistors at tt and fast_hot, with two tones at 3.98 and
4.02 GHz, one run for each power from -40 to -25 dBm a tone, and ``make
two-tone-crossings`` runs the same bench at five cold crossings, where the
gain is highest. On commit 02d7753 on 2026-12-26 ``make two-tone`` gave
-10.69 dBm at tt and -9.88 dBm at fast_hot (extracted), against the
model's -10.94 and -9.61 dBm. The crossing figures, three of which miss,
are in the section *Crossings*. The model reads from 0.20 dB below to
0.72 dB above the transistors at the cold crossings, so read its IIP3 with
about 1 dB of margin. The design note *Transistor two-tone run* gives every
run and its failures.

The model's parameters at each corner, written by the model bench of ``make
signoff`` on commit 02d7753 into its run folder
(``goodwake_lna.CORNER.model``):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - rin (ohm)
     - 42.9
     - 35.1
     - 48.8
   * - ladder, gate over RFIN
     - 0.92
     - 1.25
     - 0.69
   * - gain1, cubic1 (1/V²)
     - -5.98, -52.3
     - -4.05, -60.3
     - -8.14, -34.0
   * - gain2, cubic2 (1/V²)
     - -2.38, -5.41
     - -2.94, -6.49
     - -1.60, -3.53
   * - gain3, cubic3 (1/V²)
     - 0.931, -0.436
     - 0.967, -0.712
     - 0.900, -0.286
   * - pole1, pole2
     - 6.10 GHz, 6.10 GHz
     - 5.73 GHz, 5.91 GHz
     - 8.93 GHz, 8.93 GHz
   * - rout (ohm)
     - 33.2
     - 33.6
     - 32.1
   * - tau_bias, tau_wells
     - 3.4 ns, 19.0 ns
     - 4.4 ns, 13.7 ns
     - 2.3 ns, 0.28 ns

Each stage's gain is held at its simulated value at 4 GHz, and the two
poles follow the slope of the whole cascade over the band, so the model is
not meant for use below 3 GHz.

Well bias
---------

In the amplifier's own wake run, 100 ns after EN rises, the loop holds the
n-well 121 mV and the p-well 139 mV forward at tt. At slow_cold both wells
rest on their clamps (444 and 435 mV), and at fast_hot both sit near their
rails (20 and 11 mV). The loop's phase margin, with the loop broken at the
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
     - 83.7 deg
   * - -30 C
     - n-well clamp at 59%, no margin (open)
     - 87.1 deg
   * - 27 C
     - 99.4 deg
     - 109.3 deg
   * - 60 C
     - 106.0 deg
     - 156.7 deg
   * - 105 C
     - 131.2 deg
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

The signoff corners pair slow process with low supply and cold, and fast
process with high supply and hot. ``make crossings`` runs the shortest
bench of each block at thirteen crossings of the ranges that pair them
otherwise, outside CI, the whole-amplifier benches on the drawn core and
the block benches on their schematics (design note *Crossings of the
ranges*). The last four pair fast transistors with wcs passives and slow
transistors with bcs passives. These figures are from ``make crossings`` on
commit 02d7753 on 2026-12-26 (extracted, the IIP3 from the model).

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21, least over the band
     - S11, most
     - least mu
     - noise figure at 4 GHz
     - IIP3 (model)
   * - ss, -40 C, 1.14 V, bcs
     - 13.40 dB
     - -12.75 dB
     - 1.20
     - 4.00 dB
     - -11.57 dBm
   * - ff, 105 C, 1.14 V, bcs
     - 11.85 dB
     - -12.79 dB
     - 1.25
     - 4.88 dB
     - -11.26 dBm
   * - ss, 105 C, 1.32 V, wcs
     - 11.67 dB
     - -14.50 dB
     - 1.25
     - 4.87 dB
     - -9.50 dBm
   * - ss, 105 C, 1.14 V, wcs
     - 10.33 dB
     - -12.66 dB
     - 1.24
     - 5.35 dB
     - -10.46 dBm
   * - tt, 105 C, 1.14 V
     - 11.26 dB
     - -13.29 dB
     - 1.25
     - 5.06 dB
     - -10.74 dBm
   * - ff, -40 C, 1.32 V, bcs
     - 14.04 dB
     - -9.83 dB
     - 1.21
     - 3.29 dB
     - -10.94 dBm
   * - ff, -40 C, 1.14 V, bcs
     - 14.03 dB
     - -13.11 dB
     - 1.20
     - 3.36 dB
     - -12.23 dBm (misses)
   * - tt, -40 C, 1.2 V
     - 13.45 dB
     - -14.23 dB
     - 1.21
     - 3.40 dB
     - -11.46 dBm
   * - ss, -40 C, 1.32 V, wcs
     - 13.53 dB
     - -15.27 dB
     - 1.20
     - 3.32 dB
     - -10.85 dBm
   * - ff, 105 C, 1.14 V, wcs
     - 10.56 dB
     - -13.78 dB
     - 1.25
     - 4.99 dB
     - -10.19 dBm
   * - ff, 105 C, 1.2 V, wcs
     - 10.76 dB
     - -13.46 dB
     - 1.25
     - 4.95 dB
     - -9.53 dBm
   * - ss, -40 C, 1.32 V, bcs
     - 14.91 dB
     - -14.05 dB
     - 1.20
     - 3.29 dB
     - -12.21 dBm (misses)
   * - ss, -40 C, 1.2 V, bcs
     - 14.50 dB
     - -14.17 dB
     - 1.19
     - 3.56 dB
     - -12.26 dBm (misses)

S21, S11, mu and the noise figure hold at every crossing. The least S21 is
10.33 dB, hot at low supply with slow process and wcs passives, where the
noise figure is 5.35 dB, the worst of any crossing; fast transistors with
wcs passives at 105 C and 1.14 V give 10.56 dB. The IIP3 misses the
specification's -12 dBm at three cold crossings with bcs passives, where
the gain is highest: ``make two-tone-crossings`` on the same commit gives
-12.08 dBm on transistors against -12.23 dBm from the model at ff,
1.14 V, -40 C, -12.26 against -12.21 dBm at ss, 1.32 V, -40 C, and -12.09
against -12.26 dBm at ss, 1.2 V, -40 C. It also gives -11.66 dBm against
-10.94 dBm at ff, 1.32 V, -40 C, and -11.26 dBm against -11.46 dBm at tt,
1.2 V, -40 C. One run of the same bench at -30 dBm a tone gave
-11.40 dBm at ss, bcs, 1.14 V, -40 C (``signoff sim`` with
``--at power=-30`` on commit 02d7753, extracted, the intercept from that
power alone). The gain stage's bias loop sets its gm from a resistor that follows the passives'
corner, so crossing the passives against the transistors widens its gain
spread at both ends. A narrower footer held the IIP3 at ff, 1.14 V, -40 C
but took S21 below 10 dB at ff with wcs passives, 105 C, and S21, the
amplifier's main job, was kept (design note *Passives against
transistors*). The three IIP3 misses are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - start-up from a discharged state
     - wells settled after EN
     - power-down current
   * - ss, -40 C, 1.14 V, bcs
     - 31.2 ns
     - 18.5 ns
     - 0.031 µA
   * - ff, 105 C, 1.14 V, bcs
     - 36.1 ns
     - 36.6 ns
     - 4.37 µA
   * - ss, 105 C, 1.32 V, wcs
     - 53.9 ns (misses)
     - 54.8 ns (misses)
     - 0.24 µA
   * - ss, 105 C, 1.14 V, wcs
     - 29.0 ns
     - 24.9 ns
     - 0.26 µA
   * - tt, 105 C, 1.14 V
     - 41.2 ns (misses)
     - 43.4 ns (misses)
     - 1.05 µA
   * - ff, -40 C, 1.32 V, bcs
     - 16.7 ns
     - no value (the run stopped on its first step)
     - 0.086 µA
   * - ff, -40 C, 1.14 V, bcs
     - 17.0 ns
     - 15.7 ns
     - 0.053 µA
   * - tt, -40 C, 1.2 V
     - 29.6 ns
     - 30.5 ns
     - 0.029 µA
   * - ss, -40 C, 1.32 V, wcs
     - 40.6 ns (misses)
     - 43.7 ns (misses)
     - 0.021 µA
   * - ff, 105 C, 1.14 V, wcs
     - 41.1 ns (misses)
     - 42.1 ns (misses)
     - 4.36 µA
   * - ff, 105 C, 1.2 V, wcs
     - 33.6 ns
     - 34.3 ns
     - 4.45 µA
   * - ss, -40 C, 1.32 V, bcs
     - 36.5 ns
     - 38.2 ns
     - 0.021 µA
   * - ss, -40 C, 1.2 V, bcs
     - 21.1 ns
     - 17.7 ns
     - 0.021 µA

The wake-up row, a -40 dBm tone within 1 dB, is at most 20.0 ns at every
crossing where the bench ran. Start-up and the wells' settling miss the
project's 40 ns at four crossings, where VPW or VNW rests near its rail
and its driver carries little current. These are listed in
``signoff/pending`` with three recorded attempts, and wait for a revision
of the well drivers. At ff, -40 C, 1.32 V the wake bench stopped on its
first step (``Timestep too small`` at 3 fs, node vdd), so the crossings run
has no wake-up or well-settling figure there; the same run's netlist, run by
ngspice outside signoff with a first step of 0.5 ps or 2 ps, gave 10.5 ns
and 14.7 ns (extracted). That run is listed in ``signoff/pending`` too.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Drawn size
     - Area
   * - lna_input
     - 150.8 x 115.9 µm
     - 17470 µm²
   * - lna_gain
     - 46.1 x 51.5 µm
     - 2379 µm²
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
     - 401.1 x 235.2 µm
     - 94339 µm²

The core's area is 94339 µm², 1.62 times the 58096 µm² of its blocks, and
its extraction holds 1773 fF of wiring capacitance. The input stage's two
60 µm decoupling capacitors above its header set the core's height. lna_core and each block
pass the kit's DRC deck, the project's own LU.b and wide-metal spacing
check, and LVS in their own configurations (``signoff/lna_core.toml``,
``signoff/lna_input.toml`` and the like). The coils, the pad and the ESD
clamps are outside the core.

Plots
-----

The plots are drawn by ``make plots`` from the ``make signoff`` run above
and from ``make two-tone`` on commit 02d7753.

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

lna_core drawn as one layout, 401.1 x 235.2 µm. The large squares are the
MIM capacitors of the DC block, the supply decoupling, the input stage's
decoupling, the buffer's drain bypass and the well capacitors.

.. image:: plots/blocks.png

The five drawn blocks side by side: lna_input, lna_gain, lna_buffer,
lna_bias and lna_wellbias.

Power-down
----------

With EN low, every path from VDD to VSS holds two off devices in series,
and both wells return to their rails. At fast_hot the gain stage's branch
carries 0.83 µA of the 4.68 µA, and the rest is the input stage's header,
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

Every binding row of the specification is met at the signoff corners. At
the crossings of its ranges S21, S11, the noise figure and mu hold, and the
IIP3 misses at three cold crossings with bcs passives. These items stay
open in ``signoff/pending``, which CI prints:

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - noise figure stretch at tt
     - 4.10 dB against 4 dB. The gain stage's footer and gate stopper add
       their noise, and the attempts that win it back raise the gain that
       the IIP3 at the cold crossings has no room for (design note *Gain
       held over supply and temperature*). The row gates nothing.
   * - IIP3 at three cold crossings with bcs passives
     - down to -12.26 dBm on transistors and -12.26 dBm from the model,
       against the specification's -12 dBm (section *Crossings*). The gain
       stage's gm follows the passives' corner, and the narrower footer
       that held ff, 1.14 V, -40 C (-11.77 dBm, ``make two-tone-crossings``
       on commit 557cb42, extracted) cost S21 at ff with wcs
       passives, 105 C, so S21 was kept after three recorded attempts
       (design note *Passives against transistors*). The row waits for a
       gain-stage bias whose gm does not follow the passives.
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
   * - start-up and well settling at ss, 105 C, 1.32 V, and three more crossings
     - 53.9 ns and 54.8 ns against the project's 40 ns, and 40.6 to
       43.7 ns at three more crossings, outside the signoff corners, after
       three recorded attempts (section *Crossings*)
   * - the wake bench at ff, bcs, -40 C, 1.32 V
     - stopped on its first step in ``make crossings``, so the crossing
       has no wake-up or well-settling figure from the bench; the deck with
       another first step gave 10.5 ns and 14.7 ns (section *Crossings*)
   * - closed-form input capacitance of the sizing script
     - 366.9 fF against 533.9 fF from ngspice at tt (``make sizing`` on
       commit 02d7753, extracted), 31% below, where its
       test allows 30%; the 2.4 nH gate coil resonates with the gain
       stage's gate near 6 GHz, where the two-node model is too coarse.
       The test stays in as an expected failure.
