trim step: one measurement of the tester's trim search, the chopped channel with a 1 mV 40 Hz tone through 10 kOhm
* The same record as the channel bench at the code that trim/sar.py writes to build/trim/step_code.spice before each
* step. Gain from a DFT over one 40 Hz period after 2 ms (benches/post.py channel).
.param tone_dm=1m tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=1 t_rst=10u ac_dm=0 ac_cm=0
.param cs_pre=0 vcs_cm=1.3 t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.include "../build/trim/step_code.spice"
.include "../ip/gimchopina.sp"
.include "../benches/inc/harness.sp"
.options klu
.save v(outp) v(outn) v(eps) v(ens) i(vdd) v(x1.srf)
.control
set num_threads=1
tran 0.5u 27.01m 0 2u
write channel.raw v(outp) v(outn) v(eps) v(ens) i(vdd) v(x1.srf)
.endc
.end
