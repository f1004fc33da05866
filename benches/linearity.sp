linearity: gain change from 1 mV to 20 mV differential, whole channel chopping, servo held open
* Row linearity (slow corner). A differential staircase through the 10 kOhm electrodes: +1 mV, -1 mV, +20 mV, -20 mV,
* 1.5 ms each; the chopped core sees each level as a 4 kHz square, as it sees a tone. Each level is read over the last
* 4 chopping periods of its window; gain at 1 mV = dVout/dVin of the first pair, at 20 mV of the second pair;
* gain_change_pct = 100 |G20/G1 - 1| (benches/post.py linearity). The full 40 Hz tone record is the model's.
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=0 t_rst=10u ac_dm=0 ac_cm=0
.param cs_pre=0 vcs_cm=1.3 t_pre=5u st1=1m st2=-1m st3=20m st4=-20m ts1=1.5m ts2=3m ts3=4.5m
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
.options klu
.save v(outp) v(outn) v(eps) v(ens) v(x1.srf) v(x1.p1)
.control
set num_threads=1
tran 0.5u 6.01m 0 2u
write linearity.raw v(outp) v(outn) v(eps) v(ens) v(x1.srf) v(x1.p1)
.endc
.end
