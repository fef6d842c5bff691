* coil: lumped inductor, Q of 10 at 4 GHz
.subckt coil A B l=1n
* series loss sets Q = 2*pi*4 GHz*L/R = 10
L1 A mid {l}
R1 mid B {2*3.14159265*4e9*l/10}
.ends coil
