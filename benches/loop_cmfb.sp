loop_cmfb: loop gain of the core at its loop-break port pair, Middlebrook double injection
* Row pm_cmfb: the core's common-mode loop (voltage feedback and CMFB together). The break sits between the voltage-feedback drains FPD/FND and the string ends FP/FN (ports of
* ina_core, so it survives extraction). Two .ac runs: series voltage injection (Tv = -V(A)/V(B)) and shunt current
* injection (Ti = i_A/i_B), combined as T = (Tv Ti - 1)/(Tv + Ti + 2). PM = 180 + phase(T) at |T| = 1.
* Figures: pm_deg, ugf_khz (unity-gain frequency), t0_db (|T| at 10 Hz).
.param vos_e=0 vz=0 iz=0 pol=1 vin_dm=0 vin_cm=0
.include "../trim/typical_code.spice"
.include "inc/core_loads.sp"
.include "inc/servo_off.sp"
.control
set num_threads=1
alterparam vz=1
alterparam iz=0
reset
ac dec 20 10 100meg
let va = v(fpd)+v(fnd)
let vb = v(fp)+v(fn)
let tv = -va/vb
alterparam vz=0
alterparam iz=1
reset
ac dec 20 10 100meg
let ia = i(vzp)+i(vzn)
let ti = ia/(1-ia)
let tt = (ac1.tv*ti - 1)/(ac1.tv+ti+2)
let tm = mag(tt)
let tph = 180/pi*cph(tt)
meas ac fu when tm=1 fall=1
meas ac phu find tph at=fu
let pm = 180+phu
let ugf = fu/1000
let t0 = db(tm[0])
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf"
echo "t0_db = $&t0"
.endc
.end
