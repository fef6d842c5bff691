Gain at slow_cold
=================

Without well bias, S21 at slow_cold missed the specification's 10 dB by
about 3.6 dB, and the tone gain and noise figure there followed it. This
note keeps the analysis and each attempt. Forward bias of the input stage's
wells from the replica loop of lna_wellbias now meets all three rows.

Cause
-----

At ss, 1.14 V and -40 C the inverter's two thresholds take almost the whole
supply. The inverter runs at 0.76 mA against 3.57 mA at tt, in weak
inversion, and its gm falls to 0.40 of typical. Its output resistance rises
as its current falls, so the DC gain of the TIA holds (14.0 dB against
16.6 dB), but the pole at VX falls below the band. The gain-bandwidth at VX
is the inverter's gm over the capacitance there, and most of that
capacitance is the inverter's own, so widening it changes nothing. A longer
gate does not help either. The kit check of the goodwake-lna architecture
(section Budgets, Headroom) gives, as gm at tt times its slow_cold share
over Cgg at 5 GHz, about the same gm/Cgg at slow_cold for 0.13 µm and
0.2 µm (0.045 and 0.041 mS/fF). In .ac runs of lna_input alone from an
ideal 50 ohm source (plain ngspice, 2026-12-23, schematic) the TIA gives 7.9 dB at 5 GHz unloaded and 2.5 dB
with the 90u gain stage's gate on VX, against 13.4 dB and 8.8 dB at tt.

Attempts
--------

Each figure is S21 least over 3.0 to 5.0 GHz from plain ngspice runs of the sparam bench's deck (.sp from 0.1 to 20 GHz) on the test board, made on 2026-12-23 while the blocks were sized, schematic, as slow_cold / tt /
fast_hot, with mu at fast_hot where it moved. The body-bias row is from
the .ac runs of lna_input alone.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Kept
   * - Gain stage at 2.5 mA with a 3 nH coil, 0.7 nH series coil from VX
       to the gain stage's gate, faster VCAS bias
     - 4.73 / 10.83 / 11.23 dB, from 2.8 / 8.4 / 7.3 dB
     - yes
   * - Inverter, switches and load inverter 1.3 times wider, Rf 3.1 µm long
     - 4.76 / 10.20 / 10.30 dB, S11 -8.7 dB at tt, 1 mA more at tt
     - no
   * - Gate coil 1.0 nH
     - 5.15 / 11.37 / 11.92 dB, mu 1.006 at fast_hot
     - no
   * - Gain stage 60u at 0.2 µm and at 0.3 µm, to unload VX
     - 1.13 and 2.49 dB at slow_cold
     - no
   * - Gain stage 120u/0.3u at 3.5 mA with a 3.5 nH coil
     - 6.19 / 12.23 / 12.51 dB, mu 1.095 at fast_hot
     - yes
   * - VCAS raised by about 0.1 V
     - 6.29 / 12.46 / 13.48 dB, mu 0.96 at fast_hot
     - no
   * - Inverter PMOS n-well forward-biased by 0.35 V (TIA alone, ideal
       well supply)
     - TIA gain at 5 GHz up 2.1 dB at slow_cold
     - no, because no well bias that stays safe at fast_hot and settles
       within the wake-up time is designed yet
   * - Ten VSS pads and 20 pF of decoupling, for stability
     - 6.45 / 12.62 / 12.85 dB, mu 1.24 at fast_hot
     - yes

The best figure without well bias was 6.45 dB at slow_cold. The remaining
3.6 dB needed more gm per capacitance at VX at slow_cold, which this supply
and device leave only to a change of the input stage, so the architecture
was revised.

Well bias
---------

The inverter's and load's PMOS now sit in an n-well on VNW, and their NMOS,
with the gain stage's common-source device, in an isolated p-well on VPW.
lna_wellbias holds a 1/18 replica of the inverter at a fixed multiple of
IREF by moving both wells, and at slow_cold it rests on its clamps at about
0.44 V of forward bias on each well.

.. list-table::
   :header-rows: 1

   * - Run
     - slow_cold
     - tt
     - fast_hot
   * - S21 least over the band, schematic
     - 11.70 dB
     - 13.18 dB
     - 12.84 dB
   * - S21 least over the band, lna_input and lna_gain extracted
     - 10.53 dB
     - 12.13 dB
     - 11.95 dB
   * - tone gain, lna_input and lna_gain extracted
     - 13.28 dB
     - 15.03 dB
     - 14.61 dB
   * - noise figure at 4 GHz, lna_input and lna_gain extracted
     - 4.15 dB
     - 4.08 dB
     - 4.46 dB

The schematic row is from ``signoff sim signoff/goodwake_lna.toml sparam``
on 2026-12-24 with the first cut of lna_wellbias and the board of that
time. The extracted rows are from ``signoff run signoff/goodwake_lna.toml``
on 2026-12-24. The drawn wiring costs about 1.2 dB at slow_cold, most of
it the inverter's output (89 fF extracted against the 10 fF estimate) and
the cascode's inner node.

Drawing the buffer and the bias block cost another 1.3 dB: S21 at
slow_cold fell to 9.23 dB (``signoff sim signoff/goodwake_lna.toml sparam
--samples 0``, 2026-12-24), mostly through the 94 fF that the follower's
strips put on RFOUT. The gain fell at the top of the band, so the two
coils outside the core were swept on the same bench:

.. list-table::
   :header-rows: 1

   * - Series gate coil, peaking coil
     - S21 slow_cold / tt / fast_hot
     - least mu with 1.5 times the wire estimate
     - Kept
   * - 0.7 nH, 3.5 nH (before)
     - 9.23 / 10.79 / 10.59 dB
     -
     - no
   * - 0.7 nH, 2.8 to 3.2 nH
     - 8.80 to 9.11 dB at slow_cold
     -
     - no
   * - 1.0 nH, 3.5 nH and 4.0 nH
     - 9.88 and 9.92 dB at slow_cold
     - 1.15 and 1.17
     - no
   * - 1.2 nH, 3.5 nH
     - 10.34 / 12.03 / 12.12 dB
     - 1.17
     - no
   * - 1.4 nH, 3.5 nH
     - 10.81 / 12.56 / 12.77 dB
     - 1.09
     - yes
   * - 1.6 nH, 3.5 nH
     - 11.29 / 13.09 / 13.43 dB
     - 0.93
     - no
   * - 1.8 nH, 3.5 nH
     - 11.79 / 13.64 / 14.08 dB
     - 0.83
     - no

With every block drawn, the sign-off run of the datasheet gives 10.85 dB
at slow_cold, and ten mismatch samples there 10.81 to 10.89 dB.
