lna_bias settling of NBIAS and VCAS after enable
.include ../circuits/lna_bias.sp

* supplies and the 100 uA reference
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref dc 100u

* enable from power-down through the pad's 50 ohm
ven en_drive 0 dc 0 pulse(0 {vdd} 10n 200p 200p 1 2)
ren en_drive en 50
xdut en iref nbias vcas enb eni vdd 0 lna_bias

* gate loads of the other blocks
* The reference diode and sink of lna_buffer, the well-bias gates and the cascode are the kit's devices at their
* schematic sizes, because their gate capacitance moves with the bias.
xsink vdd nbias 0 0 sg13_lv_nmos w=200u l=1u ng=40
xdiode nbias nbias 0 0 sg13_lv_nmos w=5u l=1u
xwellbias vdd nbias 0 0 sg13_lv_nmos w=22.5u l=1u
vmid mid 0 0.34
xcascode vdd vcas mid 0 sg13_lv_nmos w=200u l=0.3u ng=40
cheader enb 0 0.6p
cfooter eni 0 0.3p

.control
set num_threads=1
save en nbias vcas vdd
tran 10p 120n

* find the enable edge and the levels 100 ns later
let half = v(vdd)[0] / 2
meas tran edge when v(en)=$&half rise=1
let reference = edge + 100n
meas tran nbias_v find v(nbias) at=$&reference
meas tran vcas_v find v(vcas) at=$&reference

* take the last time that either line is 10 mV or more from its level
let nbias_error = abs(v(nbias) - nbias_v)
let vcas_error = abs(v(vcas) - vcas_v)
meas tran nbias_last when nbias_error=0.01 cross=last
meas tran vcas_last when vcas_error=0.01 cross=last
let nbias_settle_ns = 1e9 * (nbias_last - edge)
let vcas_settle_ns = 1e9 * (vcas_last - edge)
let bias_settle_ns = (nbias_settle_ns + vcas_settle_ns + abs(nbias_settle_ns - vcas_settle_ns)) / 2
print nbias_v vcas_v nbias_settle_ns vcas_settle_ns
print bias_settle_ns
.endc
.end
