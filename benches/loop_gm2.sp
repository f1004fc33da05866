loop_gm2: phase margin of servo_gm2's follower loops, broken at the level-shift gate of each half
* Own row pm_gm2. servo_gm2's core with the gates GFP/GFN on their own ports, fed by servo_gm1 through C_S = 1 uF
* || 1 GOhm (20 pF from each pin to ground), so the pins sit where servo_gm1's output CMFB holds them at each corner.
* Vc is set by a DC holder on C_S (a source behind 1e15 H, open over the .ac band). The outputs drive the S-node
* level {vcm}+0.5 V through the feedback chopper held in phase 1.
* Middlebrook double injection at one half at a time (driver: Y; load: the gate G), the other half closed,
* T = (Tv Ti - 1)/(Tv + Ti + 2), at Vc = 0, +-0.4 and +-0.5 V.
* Figures: pm_deg (worst of the ten loops), and each loop's margin and crossover.
.param vz=0 iz=0 kp=0 kn=0
VDD vdd 0 {vdd}
VSEN sen 0 {vdd}
VBS vbs 0 {vdd}
IB1 vbs ib1 0.25u
IB2 vbs ib2 0.25u
VIP inp 0 {vcm+0.4}
VIN inn 0 {vcm+0.4}
XG1 inp inn csp csn sen ib1 vdd 0 servo_gm1
CS csp csn 1u
RCS csp csn 1g
CPP csp 0 20p
CPN csn 0 20p
LFC csp csx 1e15
VFC csx csn dc 0
XG2 csp csn iop ion yp yn gfp gfn sen ib2 vdd 0 servo_gm2_core
VZP gfp yp dc 0 ac {vz*kp}
VZN gfn yn dc 0 ac {vz*kn}
IZP 0 gfp dc 0 ac {iz*kp}
IZN 0 gfn dc 0 ac {iz*kn}
XCHF iop ion sop son p1 p1b p2 p2b vdd 0 chopper
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}
VSP sop 0 {vcm+0.5}
VSN son 0 {vcm+0.5}
.include "../ip/servo_gm1.sp"
.include "../ip/servo_gm2.sp"
.include "../ip/chopper.sp"
.control
set num_threads=1
let k = 0
set pmw = 1000
foreach vc 0 0.4 -0.4 0.5 -0.5
  foreach half 1 2
    let k = k + 1
    set c = "$&k"
    if $half = 1
      alterparam kp=1
      alterparam kn=0
    else
      alterparam kp=0
      alterparam kn=1
    end
    alterparam vz=1
    alterparam iz=0
    reset
    alter vfc dc=$vc
    ac dec 20 10 100meg
    if $half = 1
      let tv = -v(yp)/v(gfp)
    else
      let tv = -v(yn)/v(gfn)
    end
    set tvp = $curplot
    alterparam vz=0
    alterparam iz=1
    reset
    alter vfc dc=$vc
    ac dec 20 10 100meg
    if $half = 1
      let ia = i(vzp)
    else
      let ia = i(vzn)
    end
    let ti = ia/(1-ia)
    let tt = ({$tvp}.tv*ti - 1)/({$tvp}.tv+ti+2)
    let tm = mag(tt)
    let tph = 180/pi*cph(tt)
    meas ac fu_$c when tm=1 fall=1
    meas ac ph_$c find tph at=fu_$c
    let pm = 180 + ph_$c
    let fk = fu_$c/1000
    echo "loop $c: Vc = $vc V, half $half (1 = CSP side)"
    echo "pm_deg_$c = $&pm"
    echo "fu_khz_$c = $&fk"
    let pmo = $pmw
    let pmn = (pmo+pm-abs(pmo-pm))/2
    set pmw = "$&pmn"
  end
end
echo "pm_deg = $pmw"
.endc
.end
