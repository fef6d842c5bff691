lna_core supply current, enabled

* supplies and the 100 uA reference
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref dc 100u

.include ../circuits/coil.sp

* enabled, with both coils and the ports at 50 ohm
ven en 0 {vdd}
Xgate vx vg coil l=2.4n
Xpeak vdd peak coil l=2.8n
rsource rfi 0 50
cout rfout port2 20p
rload port2 0 50
* The isolbox junctions on VNW and VPW sit in goodwake_lna and are left out here.
xdut rfi rfout peak vx vg en iref vdd 0 vnw vpw lna_core

.control
set num_threads=1
save vsupply#branch vx rfout
op
let idd_ma = -1000 * i(vsupply)
let vx_v = v(vx)
let rfout_v = v(rfout)
print vx_v rfout_v
print idd_ma
.endc
.end
