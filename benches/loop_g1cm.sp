loop_g1cm: phase margin of servo_gm1's output common-mode loop, 5 pF and 20 pF from each servo pin to ground
* Own row pm_gm1_cmfb (design-review case: this loop had no stability check and no realistic pin load). servo_gm1's
* core with its CM sense inputs SNP/SNN on ports; C_S = 1 uF || 1 GOhm between the pins; servo_gm2 as the pins'
* next stage (outputs into 1.2 V, the S-node level); inputs at the channel's output common mode ({vcm} + 0.4 V).
* Middlebrook double injection, common mode, at the sense ports (driver: the pins CSP/CSN; load: SNP/SNN).
* Figure: pm_deg, the worse of the two pin capacitances (and each, with its crossover). pm_keep_deg: the same loop
* with SEN low, where only the keeper holds the pins.
.param vz=0 iz=0 cpin=5p sen_on=1
VDD vdd 0 {vdd}
VSEN sen 0 {sen_on*vdd}
VBS vbs 0 {vdd}
IB1 vbs ib1 0.25u
IB2 vbs ib2 0.25u
VIP inp 0 {vcm+0.4}
VIN inn 0 {vcm+0.4}
X1 inp inn csp csn snp snn sen ib1 vdd 0 servo_gm1_core
VZP snp csp dc 0 ac {vz/2}
VZN snn csn dc 0 ac {vz/2}
IZP 0 snp dc 0 ac {iz/2}
IZN 0 snn dc 0 ac {iz/2}
CS csp csn 1u
RCS csp csn 1g
CPP csp 0 {cpin}
CPN csn 0 {cpin}
X2 csp csn iop ion sen ib2 vdd 0 servo_gm2
VOP iop 0 1.2
VON ion 0 1.2
.include "../ip/servo_gm1.sp"
.control
set num_threads=1
* 5p from each pin to ground
alterparam cpin=5p
alterparam vz=1
alterparam iz=0
reset
ac dec 20 1 100meg
let tv = -(v(csp)+v(csn))/(v(snp)+v(snn))
alterparam vz=0
alterparam iz=1
reset
ac dec 20 1 100meg
let ia = i(vzp)+i(vzn)
let ti = ia/(1-ia)
let tt = (ac1.tv*ti - 1)/(ac1.tv+ti+2)
let tm = mag(tt)
let tph = 180/pi*cph(tt)
meas ac fu_5p when tm=1 fall=1
meas ac ph_5p find tph at=fu_5p
let pm_5p = 180+ph_5p
* 20p from each pin to ground
alterparam cpin=20p
alterparam vz=1
alterparam iz=0
reset
ac dec 20 1 100meg
let tv = -(v(csp)+v(csn))/(v(snp)+v(snn))
alterparam vz=0
alterparam iz=1
reset
ac dec 20 1 100meg
let ia = i(vzp)+i(vzn)
let ti = ia/(1-ia)
let tt = (ac3.tv*ti - 1)/(ac3.tv+ti+2)
let tm = mag(tt)
let tph = 180/pi*cph(tt)
meas ac fu_20p when tm=1 fall=1
meas ac ph_20p find tph at=fu_20p
let pm_20p = 180+ph_20p
let pa = ac2.pm_5p
let pb = pm_20p
let pmw = (pa+pb-abs(pa-pb))/2
let fa = ac2.fu_5p
let fb = fu_20p
echo "pm_deg = $&pmw"
echo "pm_5p_deg = $&pa"
echo "pm_20p_deg = $&pb"
let fak = fa/1000
echo "fu_5p_khz = $&fak"
let fbk = fb/1000
echo "fu_20p_khz = $&fbk"
* SEN low: the keeper alone holds the pins (5p and 20p)
alterparam sen_on=0
alterparam cpin=5p
alterparam vz=1
alterparam iz=0
reset
ac dec 20 0.1 100meg
let tv = -(v(csp)+v(csn))/(v(snp)+v(snn))
alterparam vz=0
alterparam iz=1
reset
ac dec 20 0.1 100meg
let ia = i(vzp)+i(vzn)
let ti = ia/(1-ia)
let tt = (ac5.tv*ti - 1)/(ac5.tv+ti+2)
let tm = mag(tt)
let tph = 180/pi*cph(tt)
meas ac fk_5p when tm=1 fall=1
meas ac phk_5p find tph at=fk_5p
let pmk_5p = 180+phk_5p
alterparam cpin=20p
alterparam vz=1
alterparam iz=0
reset
ac dec 20 0.1 100meg
let tv = -(v(csp)+v(csn))/(v(snp)+v(snn))
alterparam vz=0
alterparam iz=1
reset
ac dec 20 0.1 100meg
let ia = i(vzp)+i(vzn)
let ti = ia/(1-ia)
let tt = (ac7.tv*ti - 1)/(ac7.tv+ti+2)
let tm = mag(tt)
let tph = 180/pi*cph(tt)
meas ac fk_20p when tm=1 fall=1
meas ac phk_20p find tph at=fk_20p
let pmk_20p = 180+phk_20p
let ka = ac6.pmk_5p
let kb = pmk_20p
let pmk = (ka+kb-abs(ka-kb))/2
echo "pm_keep_deg = $&pmk"
let fka = ac6.fk_5p
let fkb = fk_20p
echo "fu_keep_5p_hz = $&fka"
echo "fu_keep_20p_hz = $&fkb"
.endc
.end
