cmrr_chop: CMRR at 50 Hz with chopping on, whole channel, servo on with C_S preset to the sample's settled voltage
* Row cmrr_chopped (stretch, 5 seeds). A 50 mV peak common-mode tone at 50 Hz on both electrodes (10 kOhm each);
* cmrr_db = 20 log10(10 x CM amplitude / differential output amplitude at 50 Hz), one whole period from 2 ms
* (benches/post.py cmrr_chop). The output at 50 Hz is microvolts, and a servo settling through the window would fill
* that bin with its drift, so C_S starts at the sample's own settled Vc (inc/servo_settle.sp, tone off).
.param tone_dm=0 tone_cm=0 ftone=50 vos_e=0 chop_en=1 servo_en=1 t_rst=10u ac_dm=0 ac_cm=0
.param cs_pre=0 vcs_cm=1.3 t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
.include "inc/cs_holder.sp"
.options klu
.save v(outp) v(outn) v(eps) v(ens) v(csp) v(csn) v(x1.srf) v(x1.p1) i(vhold) @cs[i]
.control
set num_threads=1

* SETTLED SERVO
set vc = 0
set cm = 1.3
set tag = cmrr
.include "inc/servo_settle.sp"
let ires_pa = 1e12*$ires
echo "vc_solved_v = $vc"
echo "vcs_cm_v = $cm"
echo "settle_res_pa = $&ires_pa"
echo "settle_runs = $runs"

* RECORD
alterparam tone_cm = 50m
alterparam cs_pre = $vc
alterparam vcs_cm = $cm
reset
tran 0.5u 22.01m 0 2u
write cmrr_chop.raw v(outp) v(outn) v(eps) v(ens) v(csp) v(csn) v(x1.srf) v(x1.p1)
.endc
.end
