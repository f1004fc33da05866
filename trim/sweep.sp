trim sweep: .ac gain of the whole channel at 40 Hz for each of the 32 trim codes, choppers held
* Run by trim/pick_code.py through the sign-off tool (bench trim_sweep, typical corner). RST_N is held low, so
* clkgen holds P1 and the outputs track; 1 V differential .ac through the 10 kOhm electrodes; gain = |OUTP - OUTN|.
.param tone_dm=0 tone_cm=0 ftone=40 vos_e=0 chop_en=1 servo_en=1 t_rst=1 ac_dm=1 ac_cm=0
.param cs_pre=0 vcs_cm=1.3 t_pre=5u st1=0 st2=0 st3=0 st4=0 ts1=1 ts2=2 ts3=3
.param trim_code=16
.include "../ip/gimchopina.sp"
.include "../benches/inc/harness.sp"
.control
set num_threads=1
alterparam trim_code=0
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c00 = $&g"
alterparam trim_code=1
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c01 = $&g"
alterparam trim_code=2
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c02 = $&g"
alterparam trim_code=3
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c03 = $&g"
alterparam trim_code=4
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c04 = $&g"
alterparam trim_code=5
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c05 = $&g"
alterparam trim_code=6
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c06 = $&g"
alterparam trim_code=7
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c07 = $&g"
alterparam trim_code=8
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c08 = $&g"
alterparam trim_code=9
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c09 = $&g"
alterparam trim_code=10
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c10 = $&g"
alterparam trim_code=11
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c11 = $&g"
alterparam trim_code=12
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c12 = $&g"
alterparam trim_code=13
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c13 = $&g"
alterparam trim_code=14
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c14 = $&g"
alterparam trim_code=15
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c15 = $&g"
alterparam trim_code=16
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c16 = $&g"
alterparam trim_code=17
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c17 = $&g"
alterparam trim_code=18
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c18 = $&g"
alterparam trim_code=19
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c19 = $&g"
alterparam trim_code=20
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c20 = $&g"
alterparam trim_code=21
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c21 = $&g"
alterparam trim_code=22
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c22 = $&g"
alterparam trim_code=23
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c23 = $&g"
alterparam trim_code=24
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c24 = $&g"
alterparam trim_code=25
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c25 = $&g"
alterparam trim_code=26
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c26 = $&g"
alterparam trim_code=27
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c27 = $&g"
alterparam trim_code=28
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c28 = $&g"
alterparam trim_code=29
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c29 = $&g"
alterparam trim_code=30
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c30 = $&g"
alterparam trim_code=31
reset
ac lin 1 40 40
let g = mag(v(outp)-v(outn))
echo "gain_c31 = $&g"
.endc
.end
