goodwake_lna power
.param en_dc=0 en_delay=5n en_high=1 supply_at_zero=1 supply_wire=1n
.include board.inc

rsource rfin 0 50
rload port2 0 50

.control
save en vboard#branch vref_supply#branch
tran 20p 75n 0 20p
let supply = -vboard#branch
let reference = -vref_supply#branch
wrdata power.txt v(en) supply reference
.endc
.end
