cmrr: CMRR at 50 Hz with the choppers held, whole channel
* Row cmrr (20 fixed-seed mismatch samples at typical). RST_N is held low, so clkgen holds P1 (straight), SRF low
* (outputs tracking) and the servo cut. Two .ac runs at 50 Hz through the 10 kOhm electrodes: differential 1 V and
* common mode 1 V; cmrr_db = 20 log10(|A_dm| / |A_cm|), both read at OUTP - OUTN.
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=1 t_rst=1 ac_dm=0 ac_cm=0
.param cs_pre=0 vcs_cm=1.3 t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
.control
set num_threads=1
alterparam ac_dm=1
alterparam ac_cm=0
reset
ac lin 1 50 50
let adm = mag(v(outp)-v(outn))
alterparam ac_dm=0
alterparam ac_cm=1
reset
ac lin 1 50 50
let acm = mag(v(outp)-v(outn))
let cmrr = 20*log10(ac1.adm/acm)
let gdm = ac1.adm
echo "cmrr_db = $&cmrr"
echo "gain_dm = $&gdm"
.endc
.end
