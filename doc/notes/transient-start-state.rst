Transients started enabled
==========================

The enable source on the test board first had a DC value of VDD, so that
the small-signal benches see an enabled amplifier. ngspice uses a source's
DC value for the transient's initial operating point too, so every
transient started from the enabled state, stepped EN to 0 at time zero, and
raised it again a few nanoseconds later. The wake, power and power-down
figures then came from an amplifier that had been off for only 5 ns.

The board now takes the DC value from the parameter ``en_dc``. The sparam
and noise benches set it to VDD, and every transient sets it to 0, so each
transient starts from the power-down operating point.

First steps
-----------

A transient that starts from the power-down operating point can stop on
its first step (``Timestep too small`` within the first picosecond), and
which run stops depends on the netlist, the corner and the first step. On
the core with the narrower footer of the design note *IIP3 at fast
process, cold and low supply*, the wake and tone benches stopped at 77 fs
at tt, on node vdd. The same deck ran with a first step of 0.2 ps or 2 ps
but not 0.5 ps, and it ran with 1 ps once its tone started at 1 ns instead
of 0 s. The wake, tone and two-tone benches now start their tones at 1 ns, so
each tone is running well before EN rises at 5 ns.

With the 560 µm footer back (design note *Passives against transistors*),
the wake bench stopped on its first step once more, at ff with bcs
passives, -40 C, 1.32 V in ``make crossings`` on commit 02d7753 on
2026-12-26 (3 fs, node vdd, extracted core), while it
ran at every signoff corner and the twelve other crossings. The same deck
ran there with a first step of 0.5 ps or 2 ps, in plain ngspice runs of
that run's netlist. The bench keeps its 1 ps
first step, and the failed run is listed in ``signoff/pending``.
