goodwake_lna two-tone
.param en_dc=0 en_delay=5n en_high=1 supply_at_zero=1 supply_wire=1n power=-30
.include board.inc

* two tones 40 MHz apart about 4 GHz, each of available power level in dBm
.param level={power}
.param emf={sqrt(8 * 50 * 1e-3 * pow(10, level / 10))}
vlow low 0 dc 0 sin(0 {emf} 3.98g 1n)
vhigh source low dc 0 sin(0 {emf} 4.02g 1n)
rsource source rfin 50
rload port2 0 50

* Start from power-down and enable at 5 ns, as every transient does, and read the tones
* from 60 ns, once the wells have settled.
* make two-tone runs this deck once for each power, from about 30 dB below the intercept that the
* model gives, 5 dB apart. At -20 dBm a tone the gain stage's output swing compresses the tones.
* Take a 0.5 ps first step, and start the tones at 1 ns. With 1 ps the run at fast_hot and -35 dBm
* stopped on its first step, and with tones from 0 s so did three runs at tt and at tt, -40 C.
.control
save port2
tran 0.5p 110n 0 5p
wrdata two_tone.txt v(port2)
.endc
.end
