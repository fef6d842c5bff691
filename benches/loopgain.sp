goodwake_lna well loop gain
* The well loop is built from its blocks as in lna_core, on an ideal supply, because it closes
* below 100 MHz where the bond wires do not matter.
.include ../circuits/coil.sp
.include ../circuits/lna_input.sp
.include ../circuits/lna_gain.sp
.include ../circuits/lna_buffer.sp
.include ../circuits/lna_bias.sp
.include ../circuits/lna_wellbias.sp

* supply, reference and enable
vsupply vdd 0 dc {vdd}
vref_supply ref_supply 0 dc {vdd}
iref ref_supply iref dc 100u
ven en 0 dc {vdd}

* well loop and the wells it drives
Xbias en iref nbias vcas enb eni vdd 0 lna_bias
Xwellbias nbias eni enb compare drive sensed vnw vpw vdd 0 lna_wellbias
Xinput rfi vx eni enb vnw vpw vdd 0 sensed lna_input
Xgate vx vg coil l=2.4n
Xgain vg gout peak vcas eni enb nbias vpw vnw vdd 0 lna_gain
Xpeak vdd peak coil l=2.8n
Xbuffer gout rfout nbias enb vdd 0 lna_buffer
rsource rfi 0 50
cmixer rfout 0 150f
cblock rfout port2 20p
rload port2 0 50

* well junctions as in lna_core, which make layout holds to the drawn wells
Xisolbox_input vpw vnw 0 isolbox l=27.02u w=10.5u
Xisolbox_gain vpw vnw 0 isolbox l=31.12u w=10.5u
Xisolbox_wellbias vpw vnw 0 isolbox l=12.16u w=15.5u
Xnwell_input vnw 0 ddnwpsub l=35.8u w=6.02u
Xnwell_wellbias vnw 0 ddnwpsub l=34.4u w=16.84u

* Break the loop at the comparator's output, which drives only gates.
lbreak compare drive 1g
cinject inject drive 1
vinject inject 0 dc 0 ac 1

* Take each clamp's current beside its driver's, because a hot clamp holds its well well below
* the cold clamp voltage. The blocks here are schematics, so their devices can be probed by name.
.control
save vdd vnw vpw compare drive
op
wrdata wells.txt v(vdd) v(vnw) v(vpw)
let nwell_clamp = abs(@n.xwellbias.xnwclamp.nsg13_lv_pmos[ids])
let nwell_driver = abs(@n.xwellbias.xnwdrive.nsg13_lv_nmos[ids])
let pwell_clamp = abs(@n.xwellbias.xpwclamp.nsg13_lv_nmos[ids])
let pwell_driver = abs(@n.xwellbias.xpwpush.nsg13_lv_pmos[ids])
wrdata clamps.txt nwell_clamp nwell_driver pwell_clamp pwell_driver
ac dec 20 10k 10g
let returned = v(compare)/v(drive)
wrdata loopgain.txt returned
.endc
.end
