Behavioural model
=================

The model in ``model/goodwake_lna.va`` is a cascade of three stages behind
an input resistance. Each stage is ``y = g (x + c x^3)``, the first two
with a pole at their output. The first stage stands for the input stage
and the gate coil (inverter gate to VG), the second for the cascode stage
and its peaked load (VG to GOUT), and the third for the follower, which
drives RFOUT through its output resistance. An input-referred noise source
sits at the inverter's gate. Two ``ddt`` nodes give the bias lines and the
wells their own settling time after EN, and the gain follows their
product. The model uses no events, so OpenVAF compiles it correctly.

The model bench (``python3 -m goodwake.model``, bench ``model``) fits the
model at each corner from runs of the whole core, so the input stage is
always biased by lna_bias and its wells by lna_wellbias:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
   * - rin, ladder, gain1, noise_psd
     - .ac and .noise of the amplifier on the test board, driven from
       50 ohm
   * - gain2
     - .ac with an AC current injected at VG, which leaves every impedance
       as it is
   * - gain3, rout
     - .ac with a current injected at GOUT, and one at RFOUT
   * - pole1, pole2
     - the product of the three stage responses over 3.0 to 5.0 GHz
   * - cubic1
     - DC sweep of the inverter's gate net through 50 ohm, reading VX
   * - cubic2
     - transient with two tones (3.92 and 4.00 GHz) injected as currents
       at VG, VG at a sixteenth of the stage's budget a tone, EN held high
       from the operating point, read from the third-order products at
       GOUT over one beat period from 10 ns (section *Gain stage at
       4 GHz*)
   * - cubic3
     - DC sweep of GOUT at the follower alone, with 50 ohm returned to
       RFOUT's own level, reading RFOUT
   * - tau_bias, tau_wells
     - transient from power-down, time to 1 - 1/e of NBIAS and VCAS, and of
       VNW and VPW

Each DC coefficient is fitted over a sixteenth of the stage's
intercept budget about its operating point, which is the small-signal
cubic term that an intercept extrapolates. The bench then runs the model
at 4 GHz, prints its S21 against the transistors' S21 from the first run,
and fits the IIP3 from two-tone transients of the model (3.98 and 4.02
GHz, four powers 5 dB apart from 30 dB below the intercept that the fitted
terms predict), read by ``measure.input_intercept_dbm``.

Note that each stage's gain is its simulated gain at 4 GHz, and the poles
set only the slope across the band. The S21 comparison therefore checks
that the three stages, each taken from its own run, cascade to the whole
amplifier's gain, with the input resistance and the follower's output
resistance standing in for the real impedances.

First fit
---------

The figures in this section are from the first runs of the model bench at
tt (``signoff sim signoff/goodwake_lna.toml model --corner tt --samples
0``, 2026-12-24, all five blocks extracted). The first cut fitted a gain and a pole to each stage on its own. It
stopped at tt with no pole for the gain stage, because the peaked load
makes VG to GOUT rise and fall across the band (2.41, 2.70 and 2.25 at
3, 4 and 5 GHz), and the input stage fell faster than one pole (5.8 to
3.3 from 3 to 5 GHz), so its fitted pole ran to the lower end of the
search range. The fix fits the two poles together to the product of the
stage responses, whose slope a pair of poles follows, and holds each
stage's gain at its 4 GHz value. The first cut also failed the whole run
on an ngspice warning about a singular matrix at slow_cold, which
gmin stepping had already resolved. The log check now fails on errors and
missing outputs only.

Figures from the model bench in the clean-clone ``.ci/run`` of commit
96f84f5, 2026-12-24, all five blocks extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - IIP3 (model)
     - -10.08 dBm
     - -10.38 dBm
     - -9.41 dBm
   * - S21 at 4 GHz, transistors
     - 15.23 dB
     - 13.48 dB
     - 15.11 dB
   * - S21 at 4 GHz, model
     - 15.06 dB
     - 13.53 dB
     - 14.76 dB
   * - A = sqrt(4 / (3 abs(c))) of the input stage, gain stage and follower
     - 0.21, 0.53, 1.68 V
     - 0.15, 0.63, 1.29 V
     - 0.22, 0.60, 2.09 V

The gain stage and the follower set most of the intercept, because the
input stage's gain at 4 GHz (about 4.2 at tt, gate to VG) puts its swing
on them. Each stage's A is below its budget (0.35, 0.9 and 2.2 V), and the
cascade still meets the specification's -12 dBm with about 2 dB to spare
at every corner. The transistor two-tone run of ``make two-tone`` reads
1.3 dB lower at tt and 0.6 dB lower at fast_hot (design note *Transistor
two-tone run*).

Gain stage at 4 GHz
-------------------

Once the gain stage took its bias loop (design note *Gain held over supply
and temperature*), the DC sweep of VG no longer stood for the stage at
4 GHz. The sweep holds the loop's replicas at VG's operating level, so the
footer's channel degenerates the stage as it does at 4 GHz, but at DC the
load is RD alone, and the stage's gain is about a third of what the peaked
load gives in the band. The DC fit read cubic2 as +0.11 /V² at ff, 1.32 V,
-40 C and the model's IIP3 there as -6.0 dBm, against -11.71 dBm from the
transistors' two-tone run at -30 dBm a tone (``signoff sim`` of the model
and two_tone benches on the crossings configuration, extracted core,
2026-12-25).

The bench now injects two tones at VG and reads the stage's own
third-order products at GOUT, less those that arrive at VG from the input
stage. The tones sit at 3.92 and 4.00 GHz, so that both tones and both
products fall on whole periods of the 12.5 ns window, and the run holds EN
high from its operating point, so that it lasts 22.5 ns. A read of 3.96
and 4.00 GHz from 35 to 60 ns after a wake-up from power-down gave the
model's IIP3 within 0.2 dB of this one at tt, slow_cold and fast_hot, and
simulated 60 ns. A first version read
3.98 and 4.02 GHz over 25 ns, from 10 ns and then from 40 ns, and gave
+35 to +61 /V². The amplifier was still waking up in the first window, and
in both the DC level leaked into the product bins, because the tones did
not fit the window. Both faults are fixed, and the unit tests fit a known
cubic term of either sign and refuse a window that holds no whole number
of periods. The figures of this fit beside the transistors are in the
design note *Transistor two-tone run*.
