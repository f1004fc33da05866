tester check: the tester's gain beside the .ac gain of the same mismatch sample, typical code
* Both measurements run in one ngspice run, so they see one mismatch sample. The .ac gain comes first, with the
* choppers held (CHOP_EN = 0) and the servo off, then the tester's measurement exactly as trim/step.sp makes it.
* The output offset of the DC solve is printed in both parts as a mismatch witness. RST_N is low at t = 0 in both,
* so clkgen holds P1 and SEN low and the two solves are the same circuit.
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=0 chop_en=0 servo_en=0 t_rst=10u ac_dm=1 ac_cm=0
.param cs_pre=0 vcs_cm=1.3 t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.include "../trim/typical_code.spice"
.include "../ip/gimchopina.sp"
.include "../benches/inc/harness.sp"
.options klu
.save v(outp) v(outn) v(eps) v(ens) i(vdd) v(x1.srf) v(x1.p1)
.control
set num_threads=1

* CHOPPERS HELD, .AC
op
let offset = v(outp) - v(outn)
echo "ac_op_offset = $&offset"
ac lin 1 40 40
let gain = mag(v(outp) - v(outn))
echo "ac_gain = $&gain"

* TESTER MEASUREMENT
alterparam chop_en=1
alterparam tone_dm=1m
alterparam ac_dm=0
reset
tran 0.5u 27.01m 0 2u
write channel.raw v(outp) v(outn) v(eps) v(ens) i(vdd) v(x1.srf) v(x1.p1)
.endc
.end
