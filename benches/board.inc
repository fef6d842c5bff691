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
* Three VDD and six VSS pads are bonded, because with two and three the shared ground wires pull mu to 0.4 at fast_hot.
* Both RF ports return to board ground (node 0), so the test port's current flows back through these wires.
vboard board_vdd 0 dc {vdd} pwl(0 {vdd*supply_at_zero} 2n {vdd})
Xwire_vdd1 board_vdd vdd coil l=1n
Xwire_vdd2 board_vdd vdd coil l=1n
Xwire_vdd3 board_vdd vdd coil l=1n
Xwire_vss1 vss 0 coil l=1n
Xwire_vss2 vss 0 coil l=1n
Xwire_vss3 vss 0 coil l=1n
Xwire_vss4 vss 0 coil l=1n
Xwire_vss5 vss 0 coil l=1n
Xwire_vss6 vss 0 coil l=1n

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
