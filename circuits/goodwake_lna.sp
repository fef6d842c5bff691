* goodwake_lna: the whole amplifier
.subckt goodwake_lna RFIN RFOUT EN IREF VDD VSS
Xmatch RFIN RFI VDD VSS lna_match
Xcore RFI RFOUT PEAK EN IREF VDD VSS lna_core

* shunt-peaking coil of the gain stage
Xpeak VDD PEAK coil l=2n                           $ placeholder until the gain stage is sized
.ends goodwake_lna
