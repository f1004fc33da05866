channel: whole channel, chopping on, typical trim code, servo on with C_S preset, 1 mV 40 Hz tone through 10 kOhm
* Rows: channel_gain_tt, channel_gain, gain_error, supply. Gain from a DFT over one whole 40 Hz period after 2 ms of
* settling (benches/post.py channel); supply current averaged over the same period (100 chopping periods).
* C_S preset: the servo capacitor is held at 0 V differential (no electrode offset here) with its pins near the level
* servo_gm1's output CMFB holds, by bench switches that open at 5 us (inc/harness.sp).
.param tone_dm=1m tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=1 t_rst=10u ac_dm=0 ac_cm=0
.param cs_pre=0 vcs_cm=1.3 t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
.options klu
.save v(outp) v(outn) v(eps) v(ens) i(vdd) v(x1.srf) v(x1.p1)
.control
set num_threads=1
tran 0.5u 27.01m 0 2u
write channel.raw v(outp) v(outn) v(eps) v(ens) i(vdd) v(x1.srf) v(x1.p1)
.endc
.end
