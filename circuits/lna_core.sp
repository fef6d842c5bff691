* lna_core: drawn core of the amplifier
.subckt lna_core RFI RFOUT PEAK VX VG EN IREF VDD VSS VNW VPW
Xinput RFI VX ENI ENB VNW VPW VDD VSS SENSED lna_input
Xgain VG GOUT PEAK VCAS ENI ENB NBIAS VPW VNW VDD VSS lna_gain
Xbuffer GOUT RFOUT NBIAS ENB VDD VSS lna_buffer
Xbias EN IREF NBIAS VCAS ENB ENI VDD VSS lna_bias
Xwellbias NBIAS ENI ENB COMPARE COMPARE SENSED VNW VPW VDD VSS lna_wellbias

* isolbox junctions at their drawn sizes
* Magic extracts no isolbox, so make layout holds these sizes to the drawn isolboxes and adds these
* lines to the core's extraction, with each n-well's junction to the substrate as its capacitance.
Xisolbox_input VPW VNW VSS isolbox l=27.02u w=10.5u          $ isolated p-well to its ring, ring to substrate
Xisolbox_gain VPW VNW VSS isolbox l=31.12u w=10.5u
Xisolbox_wellbias VPW VNW VSS isolbox l=12.16u w=15.5u
.ends lna_core
