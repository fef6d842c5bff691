* lna_match: third-order input ladder
.subckt lna_match RFIN RFI VDD VSS
* The ladder is sized against the core's admittance on the test board, which the supply bond wires pull well below 50 ohm.
* Resize it whenever the supply wiring changes, and check mu with it, because a longer L3 raises S11 margin at the cost of mu near 8 GHz.

* bond wire, series L1
Xwire RFIN PAD coil l=0.5n                         $ short wire, a longer one lowers mu at fast_hot near 8 GHz

* pad node, shunt C2
Xpad PAD bondpad
Xpadcap PAD VSS cparasitic c=80f                   $ estimated 60 x 60 um pad on TopMetal2 over substrate
Xesdp VDD PAD VSS diodevdd_2kv                     $ 2 kV HBM clamp to VDD
Xesdn VDD PAD VSS diodevss_2kv                     $ 2 kV HBM clamp to VSS
Xtopup PAD VSS cap_cmim w=14u l=14u                $ about 0.3 pF on top of the pad and clamps, trades fast_hot S11 against mu

* series L3 into the core
Xseries PAD RFI coil l=1.5n                        $ tunes out Cin and lifts the core's 30 ohm toward 50 ohm
.ends lna_match
