goodwake_lna startup
.param en_dc=0 en_delay=10n en_high=1 supply_at_zero=0 supply_wire=1n
.include board.inc

* quiet source and load
rsource rfin 0 50
rload port2 0 50

* Start with every node discharged and ramp the board supply, as at the first power-up.
* The inverter's gate is probed by its name in the extracted core (xinput_gate), so this deck
* does not run with --schematic.
.control
save en xdut.xcore.xinput_gate xdut.xcore.nbias xdut.xcore.vcas xdut.vnw xdut.vpw xdut.xcore.xgain_footg
tran 20p 115n 0 20p uic
wrdata startup.txt v(en) v(xdut.xcore.xinput_gate) v(xdut.xcore.nbias) v(xdut.xcore.vcas) v(xdut.vnw) v(xdut.vpw) v(xdut.xcore.xgain_footg)
.endc
.end
