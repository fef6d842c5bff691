* lna_core: drawn core of the amplifier
.subckt lna_core RFI RFOUT PEAK VX VG EN IREF VDD VSS
Xinput RFI VX ENI ENB VNW VPW VDD VSS lna_input
Xgain VG GOUT PEAK VCAS ENI VPW VNW VSS lna_gain
Xbuffer GOUT RFOUT NBIAS ENB VDD VSS lna_buffer
Xbias EN IREF NBIAS VCAS ENB ENI VDD VSS lna_bias
Xwellbias NBIAS ENI ENB COMPARE COMPARE VNW VPW VDD VSS lna_wellbias

* isolated p-well junctions
* Magic extracts no isolbox, so the junctions of the three drawn isolboxes are placed here at their drawn sizes.
Xisolbox_input VPW VNW VSS isolbox l=25.7u w=10.5u
Xisolbox_gain VPW VNW VSS isolbox l=20.32u w=10.5u
Xisolbox_wellbias VPW VNW VSS isolbox l=24.5u w=10.5u

* estimated wire loads between blocks
Xwvx VX VSS cparasitic c=10f                       $ 30 um from the inverter drains to the gate coil
Xwvg VG VSS cparasitic c=10f                       $ 30 um from the gate coil to the gain stage gate
Xwgout GOUT VSS cparasitic c=8f                    $ 25 um to the follower's stopper
Xwout RFOUT VSS cparasitic c=15f                   $ output route to the pad
Xwenb ENB VSS cparasitic c=20f                     $ enable lines run the length of the core
Xweni ENI VSS cparasitic c=20f
Xwvnw VNW VSS cparasitic c=10f                      $ well lines from the replica to the input stage
Xwvpw VPW VSS cparasitic c=10f
.ends lna_core
