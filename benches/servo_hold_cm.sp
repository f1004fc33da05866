servo_hold_cm: common-mode drift of the servo pins over 1 s with the servo disabled, whole channel, choppers held
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=0 t_rst=2 ac_dm=0 ac_cm=0
.param st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3 t_pre=10u
.param cs_pre=0 vcs_cm={1.3-abs(cs_pre)/2}
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
.options klu

* RST_N stays low and the clock never starts, so clkgen holds P1 and SEN low for the whole record. Only
* servo_gm1's keeper holds the pins' common mode then. C_S is preset to 0 and +-0.4 V with the higher pin at 1.3 V.
* Nothing in the channel moves faster than the pins, so the record takes steps of up to 5 ms.
.save v(csp) v(csn) v(x1.sen) v(x1.p1)
.control
set num_threads=1
tran 1m 1.011 0 5m
write servo_hold_cm_0.raw v(csp) v(csn) v(x1.sen) v(x1.p1)

alterparam cs_pre=0.4
reset
tran 1m 1.011 0 5m
write servo_hold_cm_p.raw v(csp) v(csn) v(x1.sen) v(x1.p1)

alterparam cs_pre=-0.4
reset
tran 1m 1.011 0 5m
write servo_hold_cm_m.raw v(csp) v(csn) v(x1.sen) v(x1.p1)
.endc
.end
