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
