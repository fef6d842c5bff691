* test board
* circuit files
.include ../circuits/coil.sp
.include ../circuits/lna_match.sp
.include ../circuits/lna_input.sp
.include ../circuits/lna_gain.sp
.include ../circuits/lna_buffer.sp
.include ../circuits/lna_bias.sp
.include ../circuits/lna_core.sp
.include ../circuits/goodwake_lna.sp

* supply through bond wires
* Each supply wire is supply_wire long (1 nH estimated). Three VDD and ten VSS pads are bonded, because fewer ground
* wires pull mu below 1 near 8 GHz (0.42 at fast_hot with two and three, 0.86 with three and six at 1.5 nH).
* Both RF ports return to board ground (node 0), so the test port's current flows back through these wires.
vboard board_vdd 0 dc {vdd} pwl(0 {vdd*supply_at_zero} 2n {vdd})
Xwire_vdd1 board_vdd vdd coil l={supply_wire}
Xwire_vdd2 board_vdd vdd coil l={supply_wire}
Xwire_vdd3 board_vdd vdd coil l={supply_wire}
Xwire_vss1 vss 0 coil l={supply_wire}
Xwire_vss2 vss 0 coil l={supply_wire}
Xwire_vss3 vss 0 coil l={supply_wire}
Xwire_vss4 vss 0 coil l={supply_wire}
Xwire_vss5 vss 0 coil l={supply_wire}
Xwire_vss6 vss 0 coil l={supply_wire}
Xwire_vss7 vss 0 coil l={supply_wire}
Xwire_vss8 vss 0 coil l={supply_wire}
Xwire_vss9 vss 0 coil l={supply_wire}
Xwire_vss10 vss 0 coil l={supply_wire}

* bench reference from its own supply
vref_supply ref_supply 0 dc {vdd}
iref ref_supply iref dc 100u

* enable driver with 50 ohm source
* The small-signal benches hold EN high through en_dc, and every transient starts from power-down.
ven en_drive 0 dc {en_dc} pulse(0 {vdd} {en_delay} 200p 200p {en_high} 1)
ren en_drive en 50

* amplifier, mixer input and test set DC block
Xdut rfin rfout en iref vdd vss goodwake_lna
cmixer rfout vss 150f
cblock rfout port2 20p
