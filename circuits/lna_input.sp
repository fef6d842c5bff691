* lna_input: inverter TIA input stage
.subckt lna_input RFI VX ENI ENB VNW VPW VDD VSS SENSED

* DC block
* Place the bottom plates on RFI so their substrate capacitance stays off the gate.
Xdcblock1 GATE RFI cap_cmim w=25.8u l=25.8u $ eight equal 1 pF units, 8 pF
Xdcblock2 GATE RFI cap_cmim w=25.8u l=25.8u
Xdcblock3 GATE RFI cap_cmim w=25.8u l=25.8u
Xdcblock4 GATE RFI cap_cmim w=25.8u l=25.8u
Xdcblock5 GATE RFI cap_cmim w=25.8u l=25.8u
Xdcblock6 GATE RFI cap_cmim w=25.8u l=25.8u
Xdcblock7 GATE RFI cap_cmim w=25.8u l=25.8u
Xdcblock8 GATE RFI cap_cmim w=25.8u l=25.8u

* feedback resistor
Xfeedback VX GATE VSS rppd w=2u l=2.8u b=0 $ 400 ohm at typ, 2 um wide for matching

* enable switches
Xheader VDD_SWITCHED ENB VDD VDD sg13_lv_pmos w=520u l=0.13u ng=104 $ 14 mV drop at 3.6 mA
Xfooter VSS_SWITCHED ENI VSS VSS sg13_lv_nmos w=170u l=0.13u ng=34 $ 13 mV drop at 3.6 mA

* switched supply decoupling
* Decouple the inverter's own rail. The output stage's current bounces VDD through the bond wires and the
* header, and that bounce reaches the input as distortion, most at fast process, 1.32 V and -40 C.
Xdecap1 VDD_SWITCHED VSS cap_cmim w=60u l=60u $ two units, about 11 pF
Xdecap2 VDD_SWITCHED VSS cap_cmim w=60u l=60u

* main inverter
Xinverter_pmos VX GATE VDD_SWITCHED VNW sg13_lv_pmos w=270u l=0.13u ng=54 $ Wp/Wn 1.5 keeps the trip point in 0.55 to 0.65 V
Xinverter_nmos VX GATE VSS_SWITCHED VPW sg13_lv_nmos w=180u l=0.13u ng=36 $ 3.5 mA and 68 mS at tt, minimum L for Cin

* self-biased load, interleaved at the centre of the inverter's rows
Xload_pmos VX VX VDD_SWITCHED VNW sg13_lv_pmos w=10u l=0.13u ng=2 $ whole 5 um fingers, about the old 10.2 um
Xload_nmos VX VX VSS_SWITCHED VPW sg13_lv_nmos w=5u l=0.13u ng=1 $ 0.12 mA, sets A0 to 10 with the PMOS

* well-bias replica at the ends of the inverter's rows
* The replica and the comparator's sense device sit in the inverter's own wells and on its switched
* rails, so that the loop holds the inverter's thresholds and source drops rather than a copy's.
XreplicaPmos TRIP TRIP VDD_SWITCHED VNW sg13_lv_pmos w=15u l=0.13u ng=3 $ 1/18 of the inverter PMOS, 5 um fingers
XreplicaNmos TRIP TRIP VSS_SWITCHED VPW sg13_lv_nmos w=10u l=0.13u ng=2 $ 1/18 of the inverter NMOS, 0.21 mA at tt
XcompareN SENSED TRIP VSS_SWITCHED VPW sg13_lv_nmos w=2.5u l=0.13u    $ a quarter of the replica NMOS, the loop's sense current

.ends lna_input
