goodwake_lna well loop gain
* The well loop is built from its blocks as in lna_core, on an ideal supply, because it closes
* below 100 MHz where the bond wires do not matter.
.include ../circuits/coil.sp
.include ../circuits/lna_input.sp
.include ../circuits/lna_gain.sp
.include ../circuits/lna_bias.sp
.include ../circuits/lna_wellbias.sp

* supply, reference and enable
vsupply vdd 0 dc {vdd}
vref_supply ref_supply 0 dc {vdd}
iref ref_supply iref dc 100u
ven en 0 dc {vdd}

* well loop and the wells it drives
Xbias en iref nbias vcas enb eni vdd 0 lna_bias
Xwellbias nbias eni enb compare drive vnw vpw vdd 0 lna_wellbias
Xinput rfi vx eni enb vnw vpw vdd 0 lna_input
Xgate vx vg coil l=1.4n
Xgain vg gout peak vcas eni vpw vnw 0 lna_gain
Xpeak vdd peak coil l=3.5n
rsource rfi 0 50
Xisolbox_input vpw vnw 0 isolbox l=25.7u w=10.5u
Xisolbox_gain vpw vnw 0 isolbox l=20.32u w=10.5u
Xisolbox_wellbias vpw vnw 0 isolbox l=24.5u w=10.5u

* Break the loop at the comparator's output, which drives only gates.
lbreak compare drive 1g
cinject inject drive 1
vinject inject 0 dc 0 ac 1

.control
save vdd vnw vpw compare drive
op
wrdata wells.txt v(vdd) v(vnw) v(vpw)
ac dec 20 10k 10g
let returned = v(compare)/v(drive)
wrdata loopgain.txt returned
.endc
.end
