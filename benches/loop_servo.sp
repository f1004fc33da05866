loop_servo: loop gain of the DC servo at the port between servo_gm2 and the feedback chopper, choppers held
* Rows pm_servo (locked) and the own rows servo_corner_lo/hi (unity-gain frequency = the channel's high-pass corner,
* design-review case: a Gm1 too strong would move the corner with no other row noticing). The static channel of
* inc/core_loads.sp (input chopper, demodulator and feedback chopper held in phase 1, outputs tracking) with the servo
* enabled (SEN = VDD) and C_S = 1 uF || 1 GOhm, 20 pF from each pin to ground. Middlebrook double injection at
* IOP/ION (driver: servo_gm2's outputs IOPD/IOND; load: the feedback chopper), differential; T = (Tv Ti - 1)/(Tv+Ti+2).
* Three electrode offsets, 0 and +-50 mV, each with the servo settled at its DC operating point (class-AB Gm2 then
* carries up to ~5.6 uA). Figures: pm_deg (worst of the three), fu_hz_lo, fu_hz_hi (the corner's range).
.param vos_e=0 vz=0 iz=0 pol=-1 vin_dm=0 vin_cm=0 vsz=0 isz=0
.include "../trim/typical_code.spice"
.include "inc/core_loads.sp"
VSEN sen 0 {vdd}
XG1 outp outn csp csn sen ibg1 vdd 0 servo_gm1
CS csp csn 1u
RCS csp csn 1g
CPP csp 0 20p
CPN csn 0 20p
XG2 csp csn iopd iond sen ibg2 vdd 0 servo_gm2
* DC holder of C_S's differential voltage: a source VFC behind 1e15 H, a short at DC and open from 1 mHz up
* (6e12 Ohm against C_S's 1.6e8 Ohm at 1 mHz). The settled servo is found by a search on its current
* (inc/vc_search.sp; servo_gm1 gives no current when the servo has settled); the bench then requires |I(VFC)| < 1 nA
* at the point it found (a stale or failed operating point inside the search would otherwise pass unseen) and gives
* no figures if not.
* Without the holder the DC solution with the integrator closed did not converge at +-50 mV, or landed in the
* overload state of doc/failures.md.
LFC csp csx 1e15
VFC csx csn dc 0
VSZP iop iopd dc 0 ac {vsz/2}
VSZN ion iond dc 0 ac {-vsz/2}
ISZP 0 iop dc 0 ac {isz/2}
ISZN 0 ion dc 0 ac {-isz/2}
.control
set num_threads=1
* electrode offset 0: V(C_S) for I(VFC) = 0 in [-0.25, 0.25] V (~8 x the offset), inc/vc_search.sp
alterparam vos_e=0
alterparam vsz=0
alterparam isz=0
reset
set lo = -0.25
set hi = 0.25
set tag = 0
.include "inc/vc_search.sp"
if ires > 1n
  echo "vc search at 0: |I(VFC)| = $&ires A at the point found, not settled"
else
  alterparam vsz=1
  reset
  alter vfc dc=$mid
  ac dec 20 1m 1k
  let tv = -(v(iopd)-v(iond))/(v(iop)-v(ion))
  set tvp = $curplot
  alterparam vsz=0
  alterparam isz=1
  reset
  alter vfc dc=$mid
  ac dec 20 1m 1k
  let ia = i(vszp)-i(vszn)
  let ti = ia/(1-ia)
  let tt = ({$tvp}.tv*ti - 1)/({$tvp}.tv+ti+2)
  let tm = mag(tt)
  let tph = 180/pi*cph(tt)
  meas ac fu_0 when tm=1 fall=1
  meas ac ph_0 find tph at=fu_0
  let pm_0 = 180+ph_0
  let f_0 = fu_0
  set pmv_0 = "$&pm_0"
  set fv_0 = "$&f_0"
end
* electrode offset 50m: V(C_S) for I(VFC) = 0 in [0.15, 0.65] V (~8 x the offset), inc/vc_search.sp
alterparam vos_e=50m
alterparam vsz=0
alterparam isz=0
reset
set lo = 0.15
set hi = 0.65
set tag = p50
.include "inc/vc_search.sp"
if ires > 1n
  echo "vc search at p50: |I(VFC)| = $&ires A at the point found, not settled"
else
  alterparam vsz=1
  reset
  alter vfc dc=$mid
  ac dec 20 1m 1k
  let tv = -(v(iopd)-v(iond))/(v(iop)-v(ion))
  set tvp = $curplot
  alterparam vsz=0
  alterparam isz=1
  reset
  alter vfc dc=$mid
  ac dec 20 1m 1k
  let ia = i(vszp)-i(vszn)
  let ti = ia/(1-ia)
  let tt = ({$tvp}.tv*ti - 1)/({$tvp}.tv+ti+2)
  let tm = mag(tt)
  let tph = 180/pi*cph(tt)
  meas ac fu_p50 when tm=1 fall=1
  meas ac ph_p50 find tph at=fu_p50
  let pm_p50 = 180+ph_p50
  let f_p50 = fu_p50
  set pmv_p50 = "$&pm_p50"
  set fv_p50 = "$&f_p50"
end
* electrode offset -50m: V(C_S) for I(VFC) = 0 in [-0.65, -0.15] V (~8 x the offset), inc/vc_search.sp
alterparam vos_e=-50m
alterparam vsz=0
alterparam isz=0
reset
set lo = -0.65
set hi = -0.15
set tag = m50
.include "inc/vc_search.sp"
if ires > 1n
  echo "vc search at m50: |I(VFC)| = $&ires A at the point found, not settled"
else
  alterparam vsz=1
  reset
  alter vfc dc=$mid
  ac dec 20 1m 1k
  let tv = -(v(iopd)-v(iond))/(v(iop)-v(ion))
  set tvp = $curplot
  alterparam vsz=0
  alterparam isz=1
  reset
  alter vfc dc=$mid
  ac dec 20 1m 1k
  let ia = i(vszp)-i(vszn)
  let ti = ia/(1-ia)
  let tt = ({$tvp}.tv*ti - 1)/({$tvp}.tv+ti+2)
  let tm = mag(tt)
  let tph = 180/pi*cph(tt)
  meas ac fu_m50 when tm=1 fall=1
  meas ac ph_m50 find tph at=fu_m50
  let pm_m50 = 180+ph_m50
  let f_m50 = fu_m50
  set pmv_m50 = "$&pm_m50"
  set fv_m50 = "$&f_m50"
end
* worst and range of the three (min(a,b) = (a+b-|a-b|)/2)
let pa = $pmv_0
let pb = $pmv_p50
let pc = $pmv_m50
let fa = $fv_0
let fb = $fv_p50
let fc = $fv_m50
let pab = (pa+pb-abs(pa-pb))/2
let pmw = (pab+pc-abs(pab-pc))/2
let fab = (fa+fb-abs(fa-fb))/2
let flo = (fab+fc-abs(fab-fc))/2
let fabx = (fa+fb+abs(fa-fb))/2
let fhi = (fabx+fc+abs(fabx-fc))/2
echo "pm_deg = $&pmw"
echo "fu_hz_lo = $&flo"
echo "fu_hz_hi = $&fhi"
echo "fu_hz_0 = $&fa"
echo "fu_hz_p50 = $&fb"
echo "fu_hz_m50 = $&fc"
.endc
.end
