goodwake_lna two-tone
.param en_dc=0 en_delay=5n en_high=1 supply_at_zero=1 supply_wire=1n power=-30
.include board.inc

* two tones 40 MHz apart about 4 GHz, each of available power {power} dBm
.param emf={sqrt(8 * 50 * 1e-3 * pow(10, power / 10))}
vlow low 0 dc 0 sin(0 {emf} 3.98g)
vhigh source low dc 0 sin(0 {emf} 4.02g)
rsource source rfin 50
rload port2 0 50

* Start from power-down and enable at 5 ns, as every transient does, and read the tones
* from 60 ns, once the wells have settled.
* Step the power 5 dB at a time, from about 30 dB below the intercept that the model gives.
* At -20 dBm a tone the gain stage's output swing already compresses the tones, so stay below it.
.control
save port2
foreach level -40 -35 -30 -25
  alterparam power = $level
  reset
  tran 1p 110n 0 5p
  wrdata two_tone_{$level}.txt v(port2)
end
.endc
.end
