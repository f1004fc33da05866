servo_chop: the servo's current reaches the core through the feedback chopper with the right phase (design review R2)
* Own row servo_chop. Chopping on, servo on, no input. Two runs: C_S preset to 0 V, then to +10 mV (CSP above CSN).
* dv_mv = mean(OUTP - OUTN) of the second minus the first, over 4 whole chopping periods from 1 ms
* (benches/post.py servo_chop). Expected: -Gm2 R_T 10 mV ~ -12.6 mV (Gm2 ~14 uS, R_T = 90 kOhm); a feedback chopper
* on the wrong phase gives the opposite sign, one left out gives no DC shift.
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=1 t_rst=10u ac_dm=0 ac_cm=0
.param st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3 cs_pre=0 vcs_cm=1.3 t_pre=5u
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
.options klu
.save v(outp) v(outn) v(csp) v(csn) v(x1.srf) v(x1.p1)
.control
set num_threads=1
tran 0.5u 2.01m 0 2u
write servo_chop0.raw v(outp) v(outn) v(csp) v(csn) v(x1.srf) v(x1.p1)
alterparam cs_pre=10m
reset
tran 0.5u 2.01m 0 2u
write servo_chop1.raw v(outp) v(outn) v(csp) v(csn) v(x1.srf) v(x1.p1)
.endc
.end
