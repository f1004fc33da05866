* model_trim: .ac gain of the channel at 40 Hz at one trim code, choppers held, one mismatch sample. Included by
* benches/model_trim.py after the corner's header, the netlist and .param trim_code, once for each code that the
* model's search asks for. RST_N stays low, so clkgen holds P1 and SEN low and the outputs track.
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=1 t_rst=1 ac_dm=1 ac_cm=0
.param cs_pre=0 vcs_cm=1.3 t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.include "../ip/gimchopina.sp"
.include "inc/harness.sp"
* The first Newton attempt fails on this circuit at every code; going straight to gmin stepping saves a third of
* the run. KLU, the sparse solver of the transient benches, takes a sample from 91 s to 52 s with the same gains.
.options noopiter klu
.control
set num_threads=1
ac lin 1 40 40
let gain = mag(v(outp)-v(outn))
echo "trim_gain $&gain"
.endc
