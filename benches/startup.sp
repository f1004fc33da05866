startup: whole channel from 0 V, supply ramp, clock running, SERVO_EN = 1, C_S at 0 V (design review R7)
* Row startup. Every node starts at 0 V (uic); VDD and the bias supply ramp from 0 to vdd in 20 us; the clock, RST_N
* (released at 30 us) and the mode pins follow the harness. t_us = the last time the outputs are outside their
* settling band (1 mV differential, 10 mV common mode, around their mean over the last 100 us of a 1 ms record),
* sampled while the SRF switches track (benches/post.py startup). No figure unless the outputs end within 5 mV of
* zero differential (the servo nulls a channel with no input) and the clock runs (SRF pulses and P1 edges in the
* last 500 us).
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=1 t_rst=30u ac_dm=0 ac_cm=0
.param st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "inc/harness_ramp.sp"
.options klu
.save v(outp) v(outn) v(x1.srf) v(x1.p1) v(vdd)
.control
set num_threads=1
tran 0.5u 1m 0 2u uic
write startup.raw v(outp) v(outn) v(x1.srf) v(x1.p1) v(vdd)
.endc
.end
