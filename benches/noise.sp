goodwake_lna noise
.param en_dc={vdd} en_delay=5n en_high=1 supply_at_zero=1 supply_wire=1n
.include board.inc

* noiseless source and load, the source's own noise is added at 290 K
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload port2 0 50 noisy=0

.control
noise v(port2) vsource lin 21 3g 5g
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
