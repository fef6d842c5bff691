goodwake_lna wake
.param en_dc=0 en_delay=5n en_high=1 supply_at_zero=1 supply_wire=1n
.include board.inc

* -40 dBm tone at 4 GHz, 6.32 mV EMF behind 50 ohm
* Start the tone at 1 ns, well before EN rises. With the tone from 0 s the run at tt stopped on its first step.
vsource source 0 dc 0 sin(0 6.3246m 4g 1n)
rsource source rfin 50
rload port2 0 50

.control
save en port2 xdut.vnw xdut.vpw
tran 1p 210n 0 5p
wrdata wake.txt v(en) v(port2) v(xdut.vnw) v(xdut.vpw)
.endc
.end
