* lna_gain: cascode gain stage
.subckt lna_gain VX GOUT PEAK VCAS ENI VSS

* Amplify
Xcommon MID VX SOURCE VSS sg13_lv_nmos w=40u l=0.3u ng=8 $ 1.2 mA at the trip point, 5 um fingers
Xcascode GOUT VCAS MID VSS sg13_lv_nmos w=80u l=0.2u ng=16 $ l=0.2u has a lower threshold than l=0.13u, keeps MID near 0.45 V

* Degenerate and switch the source
Xdegen SOURCE FOOT VSS rppd w=16u l=0.6u b=0 $ about 14 ohm, trims the fast_hot current
Xfooter FOOT ENI VSS VSS sg13_lv_nmos w=50u l=0.13u ng=10 $ inverter footer scaled to 1.2 mA, same 5 um fingers

* Load
Xload PEAK GOUT VSS rppd w=4u l=3.6u b=0 $ about 250 ohm, keeps GOUT near 0.87 V at tt

* Wire loads
Xwire_gout GOUT VSS cparasitic c=6f
Xwire_peak PEAK VSS cparasitic c=8f
Xwire_mid MID VSS cparasitic c=2f
Xwire_vx VX VSS cparasitic c=3f

.ends
