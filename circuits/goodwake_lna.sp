* goodwake_lna: the whole amplifier
.subckt goodwake_lna RFIN RFOUT EN IREF VDD VSS
Xmatch RFIN RFI VDD VSS lna_match
Xcore RFI RFOUT PEAK VX VG EN IREF VDD VSS VNW VPW lna_core

* series peaking coil from the inverter to the gain stage gate
* The gain stage's stopper holds mu with 1.5 nH supply wires at this coil. Without it 2.2 nH gave 0.95.
Xgate VX VG coil l=2.4n                            $ resonates with the gate above the band, lifts its upper end

* shunt-peaking coil of the gain stage
Xpeak VDD PEAK coil l=2.8n                         $ flattens the band against the gate coil, 3.5 nH tilts it up at 3 GHz
.ends goodwake_lna
