lna_buffer gain from GOUT to RFOUT at 4 GHz
.include ../circuits/lna_buffer.sp

* supplies, enable asserted
vsupply vdd 0 {vdd}
vsense vdd vdd_buffer dc 0
venable enb 0 0
xdut gout rfout nbias enb vdd_buffer 0 lna_buffer

* gain stage output at its operating level, with 1 V of AC
vgate gout 0 dc 1.0 ac 1

* sink bias from the reference diode in the sink's row at 100 uA
ireference vdd nbias 100u

* test port through its DC block, and the mixer
cblock rfout port 20p
rport port 0 50
cmixer rfout 0 150f

.control
save vsense#branch rfout nbias vdd_buffer xdut.drain
op
let buffer_ma = 1000 * i(vsense)
let rfout_v = v(rfout)
let nbias_v = v(nbias)
let header_drop_v = v(vdd_buffer) - v(xdut.drain)
print buffer_ma rfout_v nbias_v header_drop_v
ac lin 1 4e9 4e9
let gain_4g_db = db(mag(v(rfout)))
print gain_4g_db
.endc
.end
