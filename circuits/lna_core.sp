* lna_core: drawn core of the amplifier
.subckt lna_core RFI RFOUT PEAK VX VG EN IREF VDD VSS
Xinput RFI VX ENI ENB VDD VSS lna_input
Xgain VG GOUT PEAK VCAS ENI VSS lna_gain
Xbuffer GOUT RFOUT NBIAS ENB VDD VSS lna_buffer
Xbias EN IREF NBIAS VCAS ENB ENI VDD VSS lna_bias

* estimated wire loads between blocks
Xwvx VX VSS cparasitic c=10f                       $ 30 um from the inverter drains to the gate coil
Xwvg VG VSS cparasitic c=10f                       $ 30 um from the gate coil to the gain stage gate
Xwgout GOUT VSS cparasitic c=8f                    $ 25 um to the follower's stopper
Xwout RFOUT VSS cparasitic c=15f                   $ output route to the pad
Xwenb ENB VSS cparasitic c=20f                     $ enable lines run the length of the core
Xweni ENI VSS cparasitic c=20f
.ends lna_core
