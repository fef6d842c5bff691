* lna_core: drawn core of the amplifier
.subckt lna_core RFI RFOUT PEAK VX VG EN IREF VDD VSS VNW VPW
Xinput RFI VX ENI ENB VNW VPW VDD VSS lna_input
Xgain VG GOUT PEAK VCAS ENI VPW VNW VSS lna_gain
Xbuffer GOUT RFOUT NBIAS ENB VDD VSS lna_buffer
Xbias EN IREF NBIAS VCAS ENB ENI VDD VSS lna_bias
Xwellbias NBIAS ENI ENB COMPARE COMPARE VNW VPW VDD VSS lna_wellbias
.ends lna_core
