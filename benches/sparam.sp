goodwake_lna sparam
.param en_dc={vdd} en_delay=5n en_high=1 supply_at_zero=1 supply_wire=1n
.include board.inc

* test set ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 200 0.1g 20g
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
