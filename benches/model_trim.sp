model_trim: .ac gain of the channel at 40 Hz for each of the 32 trim codes, choppers held, one mismatch sample
* RST_N stays low, so clkgen holds P1 and SEN low and the outputs track. The codes are stepped by altering the trim
* pin sources; benches/model_trim.py runs the model's search on the gains.
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=1 t_rst=1 ac_dm=1 ac_cm=0
.param cs_pre=0 vcs_cm=1.3 t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.param trim_code=0
.include "../ip/gimchopina.sp"
.include "../benches/inc/harness.sp"
* The first Newton attempt fails on this circuit at every code; going straight to gmin stepping saves a third of
* the run. KLU, the sparse solver of the transient benches, takes a sample from 91 s to 52 s with the same gains.
.options noopiter klu
.control
set num_threads=1
op
setplot const
let supply = op1.v(vdd)
destroy op1
let code = 0
while code < 32
  let level0 = supply*(code - 2*floor(code/2))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level4 = supply*floor(code/16)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4
  ac lin 1 40 40
  let gain = mag(v(outp)-v(outn))
  echo "code $&code gain $&gain"
  destroy all
  let code = code + 1
end
.endc
.end
