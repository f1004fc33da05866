channel: whole channel, chopping on, typical trim code, servo on with C_S preset, 1 mV 40 Hz tone through 10 kOhm
* Rows: channel_gain_tt, channel_gain, gain_error, supply. Gain from a DFT over two whole 40 Hz periods after 5 ms of
* settling (benches/channel_post.py); supply current averaged over the same 200 whole chopping periods.
* C_S preset: the servo capacitor starts at 0 V differential (no electrode offset here), its pins at the common mode
* that servo_gm1's output CMFB sets; .ic releases them at t = 0.
.param tone_dm=1m tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=1 t_rst=10u
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
.ic v(csp)=0.9 v(csn)=0.9
.save v(outp) v(outn) v(ep) v(en) i(vdd) v(x1.srf)
.control
set num_threads=1
tran 0.5u 55m 0 2u
write channel.raw v(outp) v(outn) v(ep) v(en) i(vdd) v(x1.srf)
.endc
.end
