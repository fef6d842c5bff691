Resistor voltage warnings
=========================

ngspice prints ``WARNING: V(i1,c) voltage is greater than specified by
vmax`` (and the same for ``i2``) for several rppd resistors while it solves
an operating point. The warning comes from the kit's r3_cmc Verilog-A
resistor model, which compares the voltage between each inner terminal and
the resistor's substrate terminal with its parameter vmax. The kit's card
res_rppd does not set vmax, so the model's default of 9.9e9 V applies, and
no solution of this circuit comes near it. Only a diverging Newton step
can.

Where it appears
----------------

In ``signoff run signoff/goodwake_lna.toml`` on 2026-12-24 the warning
appeared in 18 of 56 run logs: the sparam bench at tt and in mismatch
samples at tt, slow_cold and fast_hot, the noise bench at tt, and the
loopgain bench at four of its six conditions. No transient bench showed it.
The resistors named were, in the whole amplifier, the cascode bias resistor
and the reference pin route in lna_bias, the follower's gate stopper, the
two pull-backs and the enable delay resistor of lna_wellbias, the feedback
resistor of lna_input (X207 in its extraction), and the source resistor
parts of lna_gain (X64, X84, X97 and X116 in its extraction). Both inner
terminals are named, on no corner in particular.

In every log the last warning stands before ngspice reports the first
solution: each one is printed during the first, direct Newton attempt at
the operating point, which fails and hands over to dynamic gmin stepping.
The converged operating points, and the AC, noise and transient runs that
start from them, print none.

Effect on the figures
---------------------

No figure of the design depends on the resistor model outside its range.
The warnings are a symptom of the operating-point search. A bench that did
not converge would fail in signoff, and none did.
