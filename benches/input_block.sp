lna_input input resistance at 4 GHz
.include ../circuits/lna_input.sp

* supplies, enables asserted, wells on their rails
vsupply vdd 0 {vdd}
xdut rfi vx vdd 0 vdd 0 vdd 0 vdd lna_input

* 1 A AC into RFI, so v(rfi) reads as the input impedance
iin 0 rfi dc 0 ac 1
rhold rfi 0 1g

.control
save rfi vx
op
let trip_v = v(vx)
print trip_v
ac lin 1 4e9 4e9
let rin_4g = real(v(rfi))
let xin_4g = imag(v(rfi))
print rin_4g xin_4g
.endc
.end
