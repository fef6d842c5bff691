* lna_match: third-order input ladder
.subckt lna_match RFIN RFI VDD VSS
* bond wire, series L1 of the ladder
Xwire RFIN PAD coil l=0.9n                         $ sized with the pad and Cin against the stage's simulated input admittance

* pad node, shunt C2 of the ladder
Xpad PAD bondpad
Xpadcap PAD VSS cparasitic c=80f                   $ estimated 60 x 60 um pad on TopMetal2 over substrate
Xesdp VDD PAD VSS diodevdd_2kv                     $ 2 kV HBM clamp to VDD
Xesdn VDD PAD VSS diodevss_2kv                     $ 2 kV HBM clamp to VSS
Xtopup PAD VSS cap_cmim w=14u l=14u                $ about 300 fF tops C2 up to the ladder's value

* series L3 into the input stage
Xseries PAD RFI coil l=0.9n
.ends lna_match
