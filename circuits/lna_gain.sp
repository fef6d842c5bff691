* lna_gain: cascode gain stage
.subckt lna_gain VG GOUT PEAK VCAS ENI VSS

* amplify
Xcommon MID VG SOURCE VSS sg13_lv_nmos w=90u l=0.3u ng=18 $ 2.5 mA at the trip point, l=0.3u keeps 0.73 of its gm at slow_cold
Xcascode GOUT VCAS MID VSS sg13_lv_nmos w=160u l=0.3u ng=32 $ low VGS holds MID near 0.29 V, the common device saturated at tt and slow_cold

* degenerate and switch the source
Xdegen SOURCE FOOT VSS rppd w=48u l=0.2u b=0 $ about 2.5 ohm, small because band gain comes first
Xfooter FOOT ENI VSS VSS sg13_lv_nmos w=240u l=0.13u ng=48 $ 15 mV at 2.5 mA like the inverter footer, 5 um fingers

* load
* Keep RD small. The peaking coil sets the band gain, and RD only lowers the tank Q and drops DC.
Xload PEAK GOUT VSS rppd w=4u l=0.5u b=0 $ about 50 ohm, tank Q near 1.6 with the 3 nH coil

* wire loads
Xwire_gout GOUT VSS cparasitic c=6f
Xwire_peak PEAK VSS cparasitic c=8f
Xwire_mid MID VSS cparasitic c=2f
Xwire_gate VG VSS cparasitic c=3f

.ends
