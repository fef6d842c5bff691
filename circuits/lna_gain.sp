* lna_gain: cascode gain stage
.subckt lna_gain VG GOUT PEAK VCAS ENI ENB NBIAS VPW VNW VDD VSS

* amplify
* The stopper damps the gate coil and the gate near 7 GHz, where the long supply wires otherwise pull mu below 1.
Xstopper VG GATE VSS rppd w=20u l=0.5u b=0 $ about 10 ohm
Xcommon MID GATE SOURCE VPW sg13_lv_nmos w=140u l=0.2u ng=28 $ l=0.2u gives the most gm for its gate charge at ss and 105 C
Xcascode GOUT VCAS MID VSS sg13_lv_nmos w=200u l=0.3u ng=40 $ low VGS holds MID near 0.34 V, the common device saturated

* footer, driven by the bias loop
* The footer's source is left unbypassed. Its channel sets the stage's current and degenerates the stage
* most where the devices are strongest, which takes up the input stage's own gain spread.
Xfooter SOURCE FOOTG VSS VSS sg13_lv_nmos w=560u l=0.13u ng=112 $ four fingers for each of the common device's

* load
* Keep RD small. The peaking coil sets the band gain, and RD only damps the tank and drops DC.
Xload PEAK GOUT VSS rppd w=4u l=0.5u b=0 $ about 50 ohm

* constant-gm bias loop
* Two replicas of the common device on the gate's DC level, in its p-well, form a beta multiplier
* through the footer's gate, so the stage's gm follows Rbeta rather than the trip point and temperature.
Xfilter VG REPLICA_GATE VSS rppd w=0.5u l=19u b=0 $ about 10 kohm, keeps the signal off the replicas
XreplicaA SENSEA REPLICA_GATE SOURCEA VPW sg13_lv_nmos w=10u l=0.2u ng=2 $ a fourteenth of the common device
XreplicaB SENSEB REPLICA_GATE SOURCEB VPW sg13_lv_nmos w=40u l=0.2u ng=8 $ four times A
Xbeta SOURCEB FOOTB VSS rppd w=4u l=15u b=0 $ about 1 kohm, about 27 mS in the common device at tt
XfooterA SOURCEA FOOTG VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ the footer's share of A, so A sits at the common device's source
XfooterB FOOTB FOOTG VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ same as A's, both carry the same current
XcascodeA FOOTG VCAS SENSEA VSS sg13_lv_nmos w=10u l=0.3u ng=2 $ holds A's drain at MID
XcascodeB MIRROR VCAS SENSEB VSS sg13_lv_nmos w=40u l=0.3u ng=8
XmirrorB MIRROR MIRROR VDD VDD sg13_lv_pmos w=20u l=1u ng=4 $ l=1u for the mirror's output resistance
XmirrorA FOOTG MIRROR VDD VDD sg13_lv_pmos w=20u l=1u ng=4

* offset current from the reference
* The offset into FOOTG leaves the loop no zero-current state to rest in, and it sets a part of the
* current that does not follow temperature, which holds the gain at 105 C.
XoffsetSink OFFREF NBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 $ two units of the reference diode, 200 uA
XoffsetRef OFFREF OFFREF VDD VDD sg13_lv_pmos w=48u l=1u ng=8 $ wide, so the source keeps its headroom at 1.14 V
XoffsetSource FOOTG OFFREF VDD VDD sg13_lv_pmos w=22u l=1u ng=4 $ about 90 uA

* power-down
XmirrorOff MIRROR ENI VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds the mirror off
XoffsetOff OFFREF ENI VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds the offset source off
XfooterOff FOOTG ENB VSS VSS sg13_lv_nmos w=2u l=0.13u $ opens every footer, the second off device of each branch
.ends lna_gain
