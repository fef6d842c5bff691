* goodwake_lna: the whole amplifier
.subckt goodwake_lna RFIN RFOUT EN IREF VDD VSS
Xmatch RFIN RFI VDD VSS lna_match
Xcore RFI RFOUT PEAK VX VG EN IREF VDD VSS VNW VPW lna_core

* series peaking coil from the inverter to the gain stage gate
* Keep the coil at or under 1.4 nH. At 1.6 nH mu with 1.5 nH supply wires falls to 0.93 at fast_hot.
Xgate VX VG coil l=1.4n                            $ about 10 GHz with the gate, makes up the drawn wiring at VX and GOUT

* shunt-peaking coil of the gain stage
Xpeak VDD PEAK coil l=3.5n                         $ tunes the 0.35 pF on GOUT near 5 GHz, where the TIA has fallen; 4 nH pulls mu to 1.05
.ends goodwake_lna
