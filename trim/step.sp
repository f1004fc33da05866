trim step: one measurement of the tester's trim search, the chopped channel with a 1 mV 40 Hz tone through 10 kOhm
* The channel bench's record at the code that trim/sar.py writes to build/trim/step_code.spice before each step, but
* with SERVO_EN = 0: C_S is preset to 0 V until t_pre and then held (SEN low, servo_gm2's outputs cut), so that an
* output offset of servo_gm2 cannot walk the output during the 25 ms window and read as gain (design review R26).
* Gain from a DFT over one 40 Hz period after 2 ms; the tester reads gain_detrended, the same DFT after removing the
* output's linear drift, fitted on the chopping-period mean (benches/post.py channel). The clock is counted over
* that period as in every chopped record (v(x1.srf), v(x1.p1)).
.param tone_dm=1m tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=0 t_rst=10u ac_dm=0 ac_cm=0
.param cs_pre=0 vcs_cm=1.3 t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.include "../build/trim/step_code.spice"
.include "../ip/gimchopina.sp"
.include "../benches/inc/harness.sp"
.options klu
.save v(outp) v(outn) v(eps) v(ens) i(vdd) v(x1.srf) v(x1.p1)
.control
set num_threads=1
tran 0.5u 27.01m 0 2u
write channel.raw v(outp) v(outn) v(eps) v(ens) i(vdd) v(x1.srf) v(x1.p1)
.endc
.end
