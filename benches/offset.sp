offset: residual input offset, whole channel chopping, servo held open (SERVO_EN = 0), inputs at vcm through 10 kOhm
* Row offset (20 fixed-seed mismatch samples at typical). vos_uv = |mean(OUTP - OUTN)| over 8 whole chopping periods
* from 1 ms, divided by the nominal gain of 10 (benches/post.py offset). No offset trim exists.
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=0 t_rst=10u ac_dm=0 ac_cm=0
.param cs_pre=0 vcs_cm=1.3 t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
.options klu
.save v(outp) v(outn) v(x1.srf) v(x1.p1)
.control
set num_threads=1
tran 0.5u 3.01m 0 2u
write offset.raw v(outp) v(outn) v(x1.srf) v(x1.p1)
.endc
.end
