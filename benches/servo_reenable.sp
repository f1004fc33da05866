servo_reenable: output step when the servo is enabled again after a 1 s hold, whole channel
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=1 t_rst=1 ac_dm=0 ac_cm=0
.param st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3 t_pre=10u
.param cs_pre=0 vcs_cm={1.3-abs(cs_pre)/2}
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
.options klu

* RST_N low holds P1 and SEN low from the preset to t_rst. Its release starts the clock, and SEN rises at the first
* delayed chop edge, so the servo and the choppers start together. Each preset (C_S at 0 and +-0.4 V, electrode
* offset 0 and +-50 mV) runs twice, released after 1 s and after 1 ms. Both runs start from the same C_S, so their
* difference is what the hold did to the pins.
* Breakpoints every 2 us from t_rst on stand in for the chopped benches' 2 us largest step, which would make the
* hold itself cost 500,000 steps.
VCOMB comb 0 pulse(0 1 {t_rst} 2u 2u 0 4u)
RCOMB comb 0 1k
.save v(csp) v(csn) v(outp) v(outn) v(x1.sen) v(x1.p1)
.control
set num_threads=1
alterparam t_rst=1
reset
tran 10u 1.0016 0 5m
write servo_reenable_0_long.raw v(csp) v(csn) v(outp) v(outn) v(x1.sen) v(x1.p1)
alterparam t_rst=1m
reset
tran 10u 2.6m 0 5m
write servo_reenable_0_short.raw v(csp) v(csn) v(outp) v(outn) v(x1.sen) v(x1.p1)

alterparam cs_pre=0.4
alterparam vos_e=50m
alterparam t_rst=1
reset
tran 10u 1.0016 0 5m
write servo_reenable_p_long.raw v(csp) v(csn) v(outp) v(outn) v(x1.sen) v(x1.p1)
alterparam t_rst=1m
reset
tran 10u 2.6m 0 5m
write servo_reenable_p_short.raw v(csp) v(csn) v(outp) v(outn) v(x1.sen) v(x1.p1)

alterparam cs_pre=-0.4
alterparam vos_e=-50m
alterparam t_rst=1
reset
tran 10u 1.0016 0 5m
write servo_reenable_m_long.raw v(csp) v(csn) v(outp) v(outn) v(x1.sen) v(x1.p1)
alterparam t_rst=1m
reset
tran 10u 2.6m 0 5m
write servo_reenable_m_short.raw v(csp) v(csn) v(outp) v(outn) v(x1.sen) v(x1.p1)
.endc
.end
