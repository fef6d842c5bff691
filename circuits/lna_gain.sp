* lna_gain: cascode gain stage
.subckt lna_gain VG GOUT PEAK VCAS ENI VPW VNW VSS

* amplify
Xcommon MID VG SOURCE VPW sg13_lv_nmos w=120u l=0.3u ng=24 $ 3.5 mA at the trip point, l=0.3u keeps 0.73 of its gm at slow_cold
Xcascode GOUT VCAS MID VSS sg13_lv_nmos w=200u l=0.3u ng=40 $ low VGS holds MID near 0.34 V, the common device saturated at tt and slow_cold

* degenerate and switch the source
Xdegen SOURCE FOOT VSS rppd w=78u l=0.5u b=0 $ about 2.5 ohm at the kit's least length, small because band gain comes first
Xfooter FOOT ENI VSS VSS sg13_lv_nmos w=320u l=0.13u ng=64 $ inverter footer scaled to 3.5 mA, 15 mV, same 5 um fingers

* load
* Keep RD small. The peaking coil sets the band gain, and RD only damps the tank and drops DC.
* At fast_hot the common device sits about 0.06 V into triode, because a higher VCAS there pulls mu below 1.
Xload PEAK GOUT VSS rppd w=4u l=0.5u b=0 $ about 50 ohm, damps the tank of the 3.5 nH coil and GOUT

.ends lna_gain
