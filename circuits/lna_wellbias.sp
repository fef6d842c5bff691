* lna_wellbias: replica loop for the input stage's wells
.subckt lna_wellbias NBIAS ENI ENB COMPARE DRIVE SENSED VNW VPW VDD VSS

* switched rails
* The drivers draw their own rails. On the shared rails their current moved the comparator's source
* with DRIVE, a fast positive path that took the phase past 180 degrees ahead of the well poles.
XlocalHeader VDDL ENB VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4          $ comparator and reference only
XlocalFooter VSSL ENI VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4          $ second off device of the comparator branches
XdriveHeader VDDP ENB VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4          $ push rail, second off device of the push
XdriveFooter VSSD ENI VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4          $ limit rail, second off device of the drivers

* reference
XrefTop REFMID NBIAS VSSL VSS sg13_lv_nmos w=2.5u l=1u                 $ two half units in series, about 22 uA
XrefBottom PREF NBIAS REFMID VSS sg13_lv_nmos w=2.5u l=1u
XrefDiode PREF PREF VDDL VDDL sg13_lv_pmos w=2u l=0.5u                 $ l=0.5u for the mirror's output resistance
XrefOff PREF ENI VDD VDD sg13_lv_pmos w=1u l=0.13u                     $ holds the mirror off in power-down

* comparator
* The mirror ratio sets the current that the replica is held to. It puts tt near 0.12 V of forward bias,
* fast_hot on the rails and slow_cold on the clamps.
XcompareP COMPARE PREF VDDL VDDL sg13_lv_pmos w=3.4u l=0.5u ng=2      $ 1.7 times the reference, 37 uA, against the sense device on the inverter's footer
XcompareCascode COMPARE VDDL SENSED VSS sg13_lv_nmos w=2.5u l=0.13u     $ lifts the gain at COMPARE
XcompareOff COMPARE ENB VSS VSS sg13_lv_nmos w=1u l=0.13u              $ holds both drivers off in power-down

* delayed enable for the well resets
* Hold the resets 1.5 ns after ENI (2.8 ns at slow_cold). The input stage's nodes fall about 1 V at enable
* and kick the wells through their junctions, which at fast_hot only the pull-backs would undo.
XdelayRes ENI DELAYED VSS rppd w=0.5u l=19u                            $ about 10 kohm
XdelayCap DELAYED VSS cap_cmim w=10u l=10u                             $ about 0.15 pF
XdelayP1 DELB1 DELAYED VDD VDD sg13_lv_pmos w=1u l=0.13u               $ stacked pairs keep two off devices in each state
XdelayP2 RESETB DELAYED DELB1 VDD sg13_lv_pmos w=1u l=0.13u
XdelayN1 RESETB DELAYED DELB2 VSS sg13_lv_nmos w=0.5u l=0.13u
XdelayN2 DELB2 DELAYED VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XresetP1 RESET1 RESETB VDD VDD sg13_lv_pmos w=1u l=0.13u               $ drives only the two reset gates
XresetP2 RESET RESETB RESET1 VDD sg13_lv_pmos w=1u l=0.13u
XresetN1 RESET RESETB RESET2 VSS sg13_lv_nmos w=0.5u l=0.13u
XresetN2 RESET2 RESETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* limit bias
* Feed the limit gates through a resistor. In triode their channels couple DRIVE into NBIAS, which is the
* comparator's reference, and without it that path alone took 30 degrees of margin at 0 C, 1.14 V.
XlimitFilter NBIAS NLIMIT VSS rppd w=0.5u l=19u                        $ about 10 kohm

* n-well driver
* COMPARE and DRIVE are one net in lna_core. They are separate ports so that a testbench can break the loop there.
XnwDrive VNW DRIVE NWLIMIT VSS sg13_lv_nmos w=8u l=0.13u ng=2        $ wide, for gm at 15 uA
XnwLimit NWLIMIT NLIMIT VSSD VSS sg13_lv_nmos w=10u l=1u ng=2           $ two units, 200 uA at most, slews the well at 0.06 V/ns
XnwPullBack VDD VNW VSS rppd w=0.5u l=15u                              $ about 8 kohm, 15 uA at 0.12 V
XnwClamp VNW VNW VDD VNW sg13_lv_pmos w=300u l=0.13u ng=30             $ takes the limit current at 0.44 V at slow_cold
XnwReset VNW RESET VDD VDD sg13_lv_pmos w=2u l=0.13u                   $ returns the well to VDD in power-down
XnwCap VNW VDD cap_cmim w=40u l=40u                                    $ 2.4 pF, dominant pole

* p-well driver
XpwDrive PUSH DRIVE PWLIMIT VSS sg13_lv_nmos w=4u l=0.13u            $ half the n-well driver, the mirror doubles it
XpwLimit PWLIMIT NLIMIT VSSD VSS sg13_lv_nmos w=7.5u l=1u               $ 150 uA, 300 uA at the well
XpushDiode PUSH PUSH VDDP VDDP sg13_lv_pmos w=2u l=0.13u               $ short, so PUSH stays a high-frequency pole
XpushOff PUSH ENI VDD VDD sg13_lv_pmos w=1u l=0.13u                    $ holds the push off in power-down
XpwPush VPW PUSH VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2              $ twice the diode
XpwPullBack VPW VSS VSS rppd w=0.5u l=15u                              $ same as the n-well
XpwClamp VPW VPW VSS VPW sg13_lv_nmos w=160u l=0.13u ng=16             $ in the isolated p-well, takes the push at 0.43 V at slow_cold
XpwReset VPW RESETB VSS VSS sg13_lv_nmos w=2u l=0.13u                  $ same as the n-well reset
XpwCap VPW VSS cap_cmim w=40u l=40u                                    $ 2.4 pF, dominant pole
.ends lna_wellbias
