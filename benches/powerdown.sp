goodwake_lna powerdown
.param en_dc=0 en_delay=5n en_high=50n supply_at_zero=1 supply_wire=1n
.include board.inc

rsource rfin 0 50
rload port2 0 50

* Run 2 us, because the current peaks about 200 ns after enable falls and settles only within
* a microsecond at fast_hot. The measurement fails unless the last tenth of the run is settled.
* Save the supply current beside the gain stage's branch, which is the one that can be reached
* from outside the drawn blocks (through its peaking coil). The drawn blocks are simulated from
* their extraction, where devices cannot be probed by name.
.control
save en vboard#branch l.xdut.xpeak.l1#branch
tran 50p 2u 0 1n
let supply = -vboard#branch
let gain = l.xdut.xpeak.l1#branch
wrdata powerdown.txt v(en) supply gain
.endc
.end
