* test board
* circuit files
.include ../circuits/coil.sp
.include ../circuits/lna_match.sp
.include ../circuits/lna_input.sp
.include ../circuits/lna_gain.sp
.include ../circuits/lna_buffer.sp
.include ../circuits/lna_bias.sp
.include ../circuits/lna_wellbias.sp
.include ../circuits/lna_core.sp
.include ../circuits/goodwake_lna.sp

* supply through bond wires
* Three VDD pads are bonded to the package with wires of supply_wire (1 nH estimated), one pad apart, so that
* each wire couples only to the next but one (k of 0.1). Eight VSS pads are down-bonded to the grounded paddle,
* also one pad apart, with half that length, and the paddle reaches board ground through its vias.
* Coupling between neighbouring wires is k of 0.3 and would make ten side-by-side wires act as six.
* Both RF ports return to board ground (node 0), so the test port's current flows back through these wires.
vboard board_vdd 0 dc {vdd} pwl(0 {vdd*supply_at_zero} 2n {vdd})
Xwire_vdd1 vdd board_vdd coil l={supply_wire}
Xwire_vdd2 vdd board_vdd coil l={supply_wire}
Xwire_vdd3 vdd board_vdd coil l={supply_wire}
Kvdd12 L.Xwire_vdd1.L1 L.Xwire_vdd2.L1 0.1
Kvdd23 L.Xwire_vdd2.L1 L.Xwire_vdd3.L1 0.1

* down-bonds and paddle
Xwire_vss1 vss paddle coil l={0.5*supply_wire}
Xwire_vss2 vss paddle coil l={0.5*supply_wire}
Xwire_vss3 vss paddle coil l={0.5*supply_wire}
Xwire_vss4 vss paddle coil l={0.5*supply_wire}
Xwire_vss5 vss paddle coil l={0.5*supply_wire}
Xwire_vss6 vss paddle coil l={0.5*supply_wire}
Xwire_vss7 vss paddle coil l={0.5*supply_wire}
Xwire_vss8 vss paddle coil l={0.5*supply_wire}
Kvss12 L.Xwire_vss1.L1 L.Xwire_vss2.L1 0.1
Kvss23 L.Xwire_vss2.L1 L.Xwire_vss3.L1 0.1
Kvss34 L.Xwire_vss3.L1 L.Xwire_vss4.L1 0.1
Kvss45 L.Xwire_vss4.L1 L.Xwire_vss5.L1 0.1
Kvss56 L.Xwire_vss5.L1 L.Xwire_vss6.L1 0.1
Kvss67 L.Xwire_vss6.L1 L.Xwire_vss7.L1 0.1
Kvss78 L.Xwire_vss7.L1 L.Xwire_vss8.L1 0.1
Xpaddle paddle 0 coil l={0.03*supply_wire}         $ exposed paddle soldered over a via field to the ground plane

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
