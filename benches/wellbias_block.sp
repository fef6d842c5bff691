lna_wellbias forward bias of the wells with the loop closed

* supplies and the 100 uA reference diode
vsupply vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply nbias dc 100u
xdiode nbias nbias 0 0 sg13_lv_nmos w=5u l=1u

* enabled, with COMPARE driving DRIVE as in lna_core
veni eni 0 {vdd}
venb enb 0 0
vloop compare drive 0
xdut nbias eni enb compare drive sensed vnw vpw vdd 0 lna_wellbias

* close the loop through the input stage's replica, which sits in lna_input
.include ../circuits/lna_input.sp
xinput rfi vx eni enb vnw vpw vdd 0 sensed lna_input
rsource rfi 0 50

.control
set num_threads=1
op

* take both forward biases from the operating point
let vpw_forward_mv = 1000 * v(vpw)
let vnw_forward_mv = 1000 * (v(vdd) - v(vnw))
print vnw_forward_mv
print vpw_forward_mv
.endc
.end
