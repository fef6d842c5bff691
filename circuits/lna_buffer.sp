* lna_buffer: source-follower output buffer
.subckt lna_buffer GOUT RFOUT NBIAS ENB VDD VSS

* Gate stopper
* Keep the stopper near 28 ohm. It holds the input resistance positive up to 20 GHz, and a larger one costs gain across the band.
xstopper GOUT gate VSS rppd w=6u l=0.5u b=0 $ about 28 ohm at minimum length

* Drain header, off in power-down
* Stack two devices because the header alone holds the supply in power-down.
xheader_top VDD ENB stack VDD sg13_lv_pmos w=160u l=0.13u ng=40 $ 0.1 V drop at 4 mA for the pair
xheader_bottom stack ENB drain VDD sg13_lv_pmos w=160u l=0.13u ng=40 $ same as the top device

* Bypass the follower drain
* The header is tens of ohms, so the full signal current would otherwise swing the drain and cost about 0.5 dB.
xbypass1 drain VSS cap_cmim w=41u l=41u $ 10 pF (5 ohm at 3 GHz) in four units, because one MIM may not pass 75 x 75 um (Mim.g)
xbypass2 drain VSS cap_cmim w=41u l=41u
xbypass3 drain VSS cap_cmim w=41u l=41u
xbypass4 drain VSS cap_cmim w=41u l=41u

* Source follower
xfollower drain gate RFOUT VSS sg13_lv_nmos w=320u l=0.13u ng=80 $ gm for the gain into 50 ohm at 4 mA

* Current sink
* Build the sink from 40 units of the reference diode, each w=5u l=1u with one finger.
* The sink sits near 0.25 V at slow_cold against about 0.6 V on the diode, and l=1u keeps that ratio error lowest.
xsink RFOUT NBIAS VSS VSS sg13_lv_nmos w=200u l=1u ng=40 $ 40 units of w=5u l=1u

* Reference diode
* The diode ends the sink's row on the sink's own source rail, so that the 40:1 mirror sees no VSS drop.
xdiode NBIAS NBIAS VSS VSS sg13_lv_nmos w=5u l=1u $ one unit of the sink, takes IREF

* Output pull-down
* Size the pull-down to drain the bypass charge, which the follower passes to RFOUT when the enable drops.
xpulldown RFOUT ENB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ about 80 ohm

.ends lna_buffer
