goodwake-lna datasheet
======================

goodwake-lna is a 3.0 to 5.0 GHz low-noise amplifier for the receive path
of a low-band UWB ranging transceiver, on IHP SG13G2 with sg13_lv devices.
An inverter with shunt feedback forms the input stage and biases itself at
its trip point, so the amplifier is at full gain within tens of
nanoseconds of EN rising and draws only leakage while EN is low. A cascode
gain stage with a shunt-peaked load and a source follower drive the mixer
and a 50 ohm test port.

Every figure below is from the schematic with estimated wire loads, on the
test board of ``benches/board.inc``, in the run ``signoff run
signoff/goodwake_lna.toml`` made by ``make check`` on 2026-12-23. No
figure is from an extracted layout yet, because the core is not drawn, and
none is from the behavioural model, which is not built yet.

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

The test board feeds VDD through three 1 nH bond wires and returns VSS
through ten, with both RF ports on board ground. RFIN has its own 0.5 nH
wire as the first element of the input ladder. IREF is 100 µA from a bench
supply of its own, and RFOUT drives 150 fF and a 50 ohm port behind a
20 pF DC block.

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
     - 12.62 dB
     - 6.45 dB, unmet
     - 12.85 dB
   * - S11, most over the band
     - at most -7 dB
     - -17.39 dB
     - -9.59 dB
     - -10.88 dB
   * - least mu, 0.1 to 20 GHz
     - at least 1
     - 1.22
     - 1.21
     - 1.24
   * - least mu with every supply wire at 1.5 nH
     - at least 1 (project row)
     - 1.21
     - 1.20
     - 1.08
   * - noise figure at 4 GHz, 290 K source
     - at most 5.5 dB
     - 4.17 dB
     - 6.05 dB, unmet
     - 4.36 dB
   * - gain of a -40 dBm tone at 4 GHz
     - at least 10 dB
     - 15.33 dB
     - 8.70 dB, unmet
     - 15.35 dB
   * - wake-up to within 1 dB
     - at most 40 ns
     - 9.5 ns
     - 6.75 ns
     - 17.0 ns
   * - start-up from a discharged state
     - at most 40 ns
     - 18.5 ns
     - 13.5 ns
     - 23.6 ns
   * - active power, IREF counted
     - at most 16 mW at tt
     - 13.27 mW
     -
     -
   * - power-down current, IREF excluded
     - at most 5 µA at fast_hot
     -
     -
     - 2.90 µA

Ten fixed-seed mismatch samples at tt give S21 from 12.42 to 12.74 dB.

The IIP3 at 4 GHz is not yet measured. The sizing script's cascade of
cubic fits of each stage's DC transfer (``make sizing`` on 2026-12-23,
schematic) estimates -9.6 dBm at tt, which is an estimate from DC fits and
is not the model bench that the specification asks for.

The plots are drawn by ``make plots`` (``goodwake/plots.py``) from the
same run.

.. image:: plots/sparam.png

S21 and S11 at the three corners. The shaded span is the band and the
dashed lines are the specification's limits.

.. image:: plots/wake.png

Output envelope of a -40 dBm 4 GHz tone after EN rises, at tt, relative to
its value 100 ns after the edge.

Power-down
----------

With EN low, every path from VDD to VSS holds two off devices in series.
The power-down bench prints each branch's current beside the total. At
fast_hot the input stage's header carries 1.96 µA, the gain stage
0.35 µA, the buffer's stacked header 0.30 µA, and the bias block,
clamps and decoupling together 0.29 µA.

Open items
----------

The core area is not known until the core is drawn. The rows that are not
met at slow_cold, and the parts not built yet, are listed in
``signoff/pending`` with their reasons. The design note *Gain at
slow_cold* keeps the analysis of the slow_cold gain and each attempt.
