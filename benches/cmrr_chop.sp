cmrr_chop: CMRR at 50 Hz with chopping on, whole channel, servo on with C_S preset, and the record's own floor
* Row cmrr_chopped (stretch, 5 seeds). A 50 mV peak common-mode tone at 50 Hz on both electrodes (10 kOhm each);
* cmrr_db = 20 log10(10 x CM amplitude / differential output amplitude at 50 Hz), one whole period from 2 ms
* (benches/post.py cmrr_chop). The output at 50 Hz is microvolts, so the same sample is run again with the tone off:
* floor_db is the same ratio taken from the 50 Hz bin of that record, the level that the transient's accuracy alone
* reaches. A cmrr_db near floor_db is the simulator's, not the circuit's.
.param tone_dm=0 tone_cm=50m ftone=50 vos_e=0 chop_en=1 servo_en=1 t_rst=10u ac_dm=0 ac_cm=0
.param cs_pre=0 vcs_cm=1.3 t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
.options klu
.save v(outp) v(outn) v(eps) v(ens) v(x1.srf) v(x1.p1)
.control
set num_threads=1
tran 0.5u 22.01m 0 2u
write cmrr_chop.raw v(outp) v(outn) v(eps) v(ens) v(x1.srf) v(x1.p1)
alterparam tone_cm = 0
reset
tran 0.5u 22.01m 0 2u
write cmrr_chop_floor.raw v(outp) v(outn) v(eps) v(ens) v(x1.srf) v(x1.p1)
.endc
.end
