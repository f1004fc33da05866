servo_range: the chopped channel with 50 mV of electrode offset, C_S preset to its settled voltage, 1 mV 40 Hz tone
* Own row servo_range. As benches/channel.sp (whole channel, chopping on, typical trim code, servo on), with the
* electrode offset of the worse polarity at each corner (the larger settled |Vc| of +-50 mV) and C_S preset to the
* servo's settled Vc there, from the static settled servo with the choppers held (loop_servo's bisection at tt,
* servo_recover's end state at slow and fast, schematic): tt -50 mV at -0.3873 V, slow +50 mV at +0.3833 V, fast
* -50 mV at -0.3951 V. The pins are preset about 1.3 V less half of |Vc|; servo_gm1's CMFB
* takes the common mode to its own level within microseconds. Figures as the channel bench (benches/post.py channel):
* gain of the 40 Hz tone over one whole period from 2 ms, and the VDD current over that period.
.param tone_dm=1m tone_cm=0 ftone=40 vos_e={vdd < 1.7 ? 50m : -50m} chop_en=1 servo_en=1 t_rst=10u ac_dm=0 ac_cm=0
.param cs_pre={vdd < 1.7 ? 0.3833 : (vdd > 1.9 ? -0.3951 : -0.3873)}
.param vcs_cm={1.3-abs(cs_pre)/2} t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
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
