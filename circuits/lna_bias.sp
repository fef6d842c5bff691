* lna_bias: enable, reference and cascode bias
.subckt lna_bias EN IREF NBIAS VCAS ENB ENI VDD VSS
* enable inverters
XenbP ENB EN VDD VDD sg13_lv_pmos w=16u l=0.2u ng=4       $ drives the input header's 0.6 pF gate in under 1 ns; 0.2 um cuts off leakage
XenbN ENB EN VSS VSS sg13_lv_nmos w=6u l=0.2u ng=2         $ about a third of the PMOS width for a trip near mid-supply
XeniP ENI ENB VDD VDD sg13_lv_pmos w=16u l=0.2u ng=4       $ drives both footers, about 0.3 pF
XeniN ENI ENB VSS VSS sg13_lv_nmos w=6u l=0.2u ng=2         $ same ratio as the first inverter

* reference mirror
XrefPin IREF NBIAS VSS rppd w=4u l=0.5u b=0                        $ pin route, about 35 ohm
XnbiasCap NBIAS VSS cap_cmim w=20u l=20u                      $ 0.6 pF filters the diode's noise above 0.3 GHz
XnbiasOff NBIAS ENB VSS VSS sg13_lv_nmos w=2u l=0.13u         $ takes IREF in power-down with under 10 mV

* cascode gate
XcasRef CASP NBIAS VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1      $ half a unit, 50 uA
XcasPd CASP CASP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1        $ mirror diode at 50 uA, a quarter of XcasPm
XcasPm VCAS CASP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4       $ four times the reference, 200 uA, so VCAS settles in a few ns
XcasPOff CASP ENI VDD VDD sg13_lv_pmos w=1u l=0.13u           $ holds the PMOS mirror off in power-down
XcasRes VCAS CASD VSS rppd w=2u l=15u                          $ about 2 kohm at 200 uA, MID near 0.34 V; more lifts fast_hot gain but pulls mu below 1
XcasDiode CASD CASD VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2     $ VGS tracks the cascode's own threshold
XvcasCap VCAS VSS cap_cmim w=28u l=28u                        $ 1.2 pF, five times the cascode gate, keeps VCAS an RF ground
XvcasOff VCAS ENB VSS VSS sg13_lv_nmos w=2u l=0.13u           $ turns the cascode branch off in power-down

* start-up kick for VCAS
XsenseCP SENSEC VCAS VDD VDD sg13_lv_pmos w=0.5u l=1u         $ weak pull-up puts the trip near 0.55 V, below every final VCAS
XsenseCN SENSEC VCAS VSS VSS sg13_lv_nmos w=0.5u l=0.13u       $ strong against the weak pull-up
XnandCP1 KICKC ENI VDD VDD sg13_lv_pmos w=1u l=0.13u           $ minimum gate, drives only the kick device
XnandCP2 KICKC SENSEC VDD VDD sg13_lv_pmos w=1u l=0.13u
XnandCN1 KICKC ENI NANDC VSS sg13_lv_nmos w=2u l=0.13u
XnandCN2 NANDC SENSEC VSS VSS sg13_lv_nmos w=2u l=0.13u
XkickCEn KICKCS ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2    $ second off device in series in power-down
XkickC VCAS KICKC KICKCS VDD sg13_lv_pmos w=4u l=0.2u         $ about 1 mA charges the bypass in under 1 ns

* start-up kick for NBIAS
XsenseNP SENSEN NBIAS VDD VDD sg13_lv_pmos w=0.5u l=2u        $ weaker still, trip near 0.3 V, below every final NBIAS
XsenseNN SENSEN NBIAS VSS VSS sg13_lv_nmos w=2u l=0.13u        $ strong against the weaker pull-up
XnandNP1 KICKN ENI VDD VDD sg13_lv_pmos w=1u l=0.13u           $ minimum gate, drives only the kick device
XnandNP2 KICKN SENSEN VDD VDD sg13_lv_pmos w=1u l=0.13u
XnandNN1 KICKN ENI NANDN VSS sg13_lv_nmos w=2u l=0.13u
XnandNN2 NANDN SENSEN VSS VSS sg13_lv_nmos w=2u l=0.13u
XkickNEn KICKNS ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2    $ second off device in series in power-down
XkickN NBIAS KICKN KICKNS VDD sg13_lv_pmos w=4u l=0.2u         $ about 1 mA charges NBIAS and the sink gates in a few ns

* supply decoupling
Xdecap1 VDD VSS cap_cmim w=40u l=40u                          $ eight 2.4 pF units, about 20 pF, holds mu with 1.5 nH supply wires
Xdecap2 VDD VSS cap_cmim w=40u l=40u
Xdecap3 VDD VSS cap_cmim w=40u l=40u
Xdecap4 VDD VSS cap_cmim w=40u l=40u
Xdecap5 VDD VSS cap_cmim w=40u l=40u
Xdecap6 VDD VSS cap_cmim w=40u l=40u
Xdecap7 VDD VSS cap_cmim w=40u l=40u
Xdecap8 VDD VSS cap_cmim w=40u l=40u
.ends lna_bias
