servo_range: the chopped channel with 50 mV of electrode offset, C_S preset to its settled voltage, 1 mV 40 Hz tone
* Own row servo_range. As benches/channel.sp (whole channel, chopping on, typical trim code, servo on), with the
* electrode offset of the worse polarity (the larger settled |Vc| of +-50 mV) and C_S preset to the servo's settled
* Vc there. Both settled points are found first with the tone off (inc/servo_settle.sp), +50 mV from Vc = 0.4 V and
* -50 mV from the mirror of the first. Figures as the channel bench (benches/post.py channel): gain of the 40 Hz
* tone over one whole period from 2 ms, and the VDD current over that period.
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=50m chop_en=1 servo_en=1 t_rst=10u ac_dm=0 ac_cm=0
.param cs_pre=0 vcs_cm=1.3 t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
.include "inc/cs_holder.sp"
.options klu
.save v(outp) v(outn) v(eps) v(ens) i(vdd) v(csp) v(csn) v(x1.srf) v(x1.p1) i(vhold) @cs[i]
.control
set num_threads=1

* SETTLED SERVO AT +50 AND -50 MV
* first trial at 8 x the offset, where servo_gm2 about cancels it (loop_servo brackets the static channel's Vc the
* same way), the pins' midpoint 0.2 V below 1.3 V, as servo_gm1's CMFB holds the higher pin; the runs then solve both
alterparam vos_e = 50m
set vc = 0.4
set cm = 1.1
set tag = p50
.include "inc/servo_settle.sp"
set vc_p50 = "$vc"
set cm_p50 = "$cm"
let ires_pa = 1e12*$ires
echo "vc_p50_v = $vc"
echo "settle_res_p50_pa = $&ires_pa"
echo "settle_runs_p50 = $runs"

alterparam vos_e = -50m
let mirror = -$vc_p50
set vc = "$&mirror"
set tag = m50
.include "inc/servo_settle.sp"
set vc_m50 = "$vc"
set cm_m50 = "$cm"
let ires_pa = 1e12*$ires
echo "vc_m50_v = $vc"
echo "settle_res_m50_pa = $&ires_pa"
echo "settle_runs_m50 = $runs"

* RECORD AT THE WORSE POLARITY
let wider = abs($vc_m50) - abs($vc_p50)
if wider gt 0
  set vc = "$vc_m50"
  set cm = "$cm_m50"
  alterparam vos_e = -50m
  echo "vos_e_mv = -50"
else
  set vc = "$vc_p50"
  set cm = "$cm_p50"
  alterparam vos_e = 50m
  echo "vos_e_mv = 50"
end
echo "vc_solved_v = $vc"
alterparam tone_dm = 1m
alterparam cs_pre = $vc
alterparam vcs_cm = $cm
reset
tran 0.5u 27.01m 0 2u
write channel.raw v(outp) v(outn) v(eps) v(ens) i(vdd) v(x1.srf) v(x1.p1)
.endc
.end
