goodwake_lna powerdown
.param en_dc=0 en_delay=5n en_high=50n supply_at_zero=1 supply_wire=1n
.include board.inc

rsource rfin 0 50
rload port2 0 50

* Save the supply current beside the branches that can be reached from outside the drawn blocks.
* The input stage is simulated from its extraction, where devices cannot be probed by name,
* so its header's leakage is counted in the rest.
.control
save en vboard#branch l.xdut.xpeak.l1#branch
save @n.xdut.xcore.xbuffer.xheader_top.nsg13_lv_pmos[ids]
tran 50p 270n 0 50p
let supply = -vboard#branch
let gain = l.xdut.xpeak.l1#branch
let buffer = @n.xdut.xcore.xbuffer.xheader_top.nsg13_lv_pmos[ids]
wrdata powerdown.txt v(en) supply gain buffer
.endc
.end
