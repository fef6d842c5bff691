lna_gain transconductance at 4 GHz

* supplies, enable asserted, p-well on VSS
vsupply vdd 0 {vdd}
venable eni 0 {vdd}
vpeak vdd peak dc 0
xdut vg gout peak vcas eni 0 nbias 0 vdd vdd 0 lna_gain

* reference diode on the bench's own 100 uA, as the buffer's diode in lna_core
iref vdd nbias dc 100u
xdiode nbias nbias 0 0 sg13_lv_nmos w=5u l=1u

* gate at the inverter's trip point, with 1 V of AC
vgate vg 0 dc {vg} ac 1

* cascode gate from a divider, bypassed as in lna_bias
rtop vdd vcas 2k
rbottom vcas 0 5.1k
cbypass vcas 0 1.2p

.control
save vpeak#branch gout vcas
op
let idd_ma = 1000 * i(vpeak)
let vcas_v = v(vcas)
let gout_v = v(gout)
print idd_ma vcas_v gout_v
ac lin 1 4e9 4e9
let gm_4g_ms = 1000 * mag(i(vpeak))
print gm_4g_ms
.endc
.end
