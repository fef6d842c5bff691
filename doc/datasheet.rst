goodwake-lna datasheet
======================

goodwake-lna is a 3.0 to 5.0 GHz low-noise amplifier for the receive path
of a low-band UWB ranging transceiver, on IHP SG13G2 with sg13_lv devices.
An inverter with shunt feedback forms the input stage and biases itself at
its trip point, so the amplifier is at full gain within tens of
nanoseconds of EN rising and draws only leakage while EN is low. The
inverter's wells are forward-biased by a replica loop, which keeps its gm
at slow process and low temperature. A cascode gain stage with a
shunt-peaked load and a source follower drive the mixer and a 50 ohm test
port.

Every figure below is from ``signoff run signoff/goodwake_lna.toml``, run
by ``.ci/run`` on a clean clone on 2026-12-24, unless another run is named.
Each of the five blocks of the core is simulated from its extracted layout
(capacitance only), inside the schematic of lna_core and goodwake_lna,
whose wiring between blocks and whose coils, pad and ESD clamps are
estimates. The behavioural model is not built yet, so no figure is from
the model.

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

The core also brings out PEAK, VX and VG for the two coils outside it: the
shunt-peaking coil of 3.5 nH from VDD to PEAK and the series coil of
1.4 nH from VX to VG. Both are lumped models with a Q of 10 at 4 GHz.

Bonding and biasing
-------------------

The figures assume this bonding, which the test board of
``benches/board.inc`` models:

- three VDD pads, one pad apart, bonded to the package with wires of about
  1 nH,
- eight VSS pads, one pad apart, down-bonded to a grounded exposed paddle
  with wires of about 0.5 nH, the paddle reaching the board's ground plane
  through its via field with about 0.03 nH,
- RFIN on a 0.5 nH wire, which is the first element of the input ladder.

Neighbouring wires couple with k of 0.3 and the next but one with 0.1, so
the pads are spaced one apart to keep each wire coupled only to the next
but one. Both RF ports return to board ground. IREF is 100 µA from a bench
supply of its own.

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

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - S21, least over 3.0 to 5.0 GHz
     - at least 10 dB
     - 12.56 dB
     - 10.85 dB
     - 12.77 dB
   * - S21, ten mismatch samples
     - at least 10 dB
     - 12.29 to 12.80 dB
     - 10.81 to 10.89 dB
     - 12.57 to 12.92 dB
   * - S11, most over the band
     - at most -7 dB
     - -19.38 dB
     - -14.79 dB
     - -12.39 dB
   * - least mu, 0.1 to 20 GHz
     - at least 1
     - 1.22
     - 1.19
     - 1.24
   * - least mu with every supply wire at 1.5 times its estimate
     - at least 1 (project row)
     - 1.16
     - 1.18
     - 1.09
   * - noise figure at 4 GHz, 290 K source
     - at most 5.5 dB
     - 3.92 dB
     - 3.97 dB
     - 4.18 dB
   * - gain of a -40 dBm tone at 4 GHz
     - at least 10 dB
     - 14.97 dB
     - 13.18 dB
     - 14.91 dB
   * - wake-up to within 1 dB
     - at most 40 ns
     - 12.5 ns
     - 15.0 ns
     - 18.5 ns
   * - wells settled within 10 mV after EN
     - at most 40 ns (project row)
     - 25.2 ns
     - 19.0 ns
     - 2.3 ns
   * - start-up from a discharged state
     - at most 40 ns
     - 24.0 ns
     - 18.9 ns
     - 26.8 ns
   * - active power, IREF counted
     - at most 16 mW at tt
     - 14.67 mW
     -
     -
   * - power-down current, IREF excluded
     - at most 5 µA at fast_hot
     -
     -
     - 3.07 µA
   * - IIP3 at 4 GHz (model)
     - at least -12 dBm
     - not built
     - not built
     - not built

The noise figure at tt also meets the specification's stretch of 4 dB, and
S11 at tt its stretch of -10 dB.

Well bias
---------

At tt the loop holds the n-well 78 mV and the p-well 102 mV forward. At
slow_cold both wells rest on their clamps at about 0.44 V, and at fast_hot
both rest on their rails. The loop's phase margin, with the loop broken at
the comparator's output, is judged at typical process wherever both wells
are inside their range:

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

The crossings of the ranges (ss at -40 C with bcs passives, ff at 105 C and
1.14 V, ss at 105 C and 1.32 V) are recorded in the design note
*Crossings of the ranges*.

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

The blocks take 47819 µm² together. lna_core is not yet drawn as one
layout, so the core's own area, with the wiring between blocks, is not
known yet. Each block passes the kit's DRC deck and LVS in its own
configuration (``signoff/lna_input.toml`` and the like).

Plots
-----

The plots are drawn by ``make plots`` from the last sign-off run.

.. image:: plots/sparam.png

S21 and S11 at the three corners. The shaded span is the band and the
dashed lines are the specification's limits.

.. image:: plots/wake.png

Output envelope of a -40 dBm 4 GHz tone after EN rises, at tt, relative to
its value 100 ns after the edge.

.. image:: plots/blocks.png

The five drawn blocks side by side: lna_input, lna_gain, lna_buffer,
lna_bias and lna_wellbias.

Power-down
----------

With EN low, every path from VDD to VSS holds two off devices in series,
and both wells return to their rails. At fast_hot the gain stage's branch
carries 0.37 µA of the 3.07 µA, and the rest is the input stage's header,
the buffer, the bias block and the well-bias block.

Open items
----------

The IIP3 row and the model's agreement with the transistors wait for the
behavioural model. lna_core is not drawn as one layout yet. These and the
other open items are listed in ``signoff/pending`` with their reasons.
