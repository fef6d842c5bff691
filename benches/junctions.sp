goodwake_lna well junctions
.param en_dc={vdd} en_delay=5n en_high=1 supply_at_zero=1 supply_wire=1n
.include board.inc

rsource rfin 0 50
rload port2 0 50

* Probe the devices by name, so this deck runs on the schematic only.
.control
op
let nwell_forward_mv = 1e3*(v(vdd) - v(xdut.vnw))
let pwell_forward_mv = 1e3*(v(xdut.vpw) - v(vss))
let nmos_junction_na = 1e9*(@n.xdut.xcore.xinput.xinverter_nmos.nsg13_lv_nmos[ijs] + @n.xdut.xcore.xinput.xload_nmos.nsg13_lv_nmos[ijs] + @n.xdut.xcore.xinput.xreplicanmos.nsg13_lv_nmos[ijs] + @n.xdut.xcore.xinput.xcomparen.nsg13_lv_nmos[ijs] + @n.xdut.xcore.xgain.xcommon.nsg13_lv_nmos[ijs])
let pmos_junction_na = 1e9*(@n.xdut.xcore.xinput.xinverter_pmos.nsg13_lv_pmos[ijs] + @n.xdut.xcore.xinput.xload_pmos.nsg13_lv_pmos[ijs] + @n.xdut.xcore.xinput.xreplicapmos.nsg13_lv_pmos[ijs])
print nwell_forward_mv pwell_forward_mv nmos_junction_na pmos_junction_na
.endc
.end
