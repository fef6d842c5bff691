* goodwake_lna: the whole amplifier
.subckt goodwake_lna RFIN RFOUT EN IREF VDD VSS
Xmatch RFIN RFI VDD VSS lna_match
Xcore RFI RFOUT PEAK VX VG EN IREF VDD VSS lna_core

* series peaking coil from the inverter to the gain stage gate
* A larger coil moves its resonance with the gate toward 9 GHz, where it pulls mu under 1.2.
Xgate VX VG coil l=0.7n                            $ about 14 GHz with the gate, lifts the gate 1.6 dB at 5 GHz

* shunt-peaking coil of the gain stage
Xpeak VDD PEAK coil l=3.5n                         $ tunes the 0.35 pF on GOUT near 5 GHz, where the TIA has fallen; 4 nH pulls mu to 1.05
.ends goodwake_lna
