goodwake_lna powerdown
.param en_delay=5n en_high=50n supply_at_zero=1
.include board.inc

rsource rfin 0 50
rload port2 0 50

.control
save en vboard#branch
tran 50p 265n 0 50p
let supply = -vboard#branch
wrdata powerdown.txt v(en) supply
.endc
.end
