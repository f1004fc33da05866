* Shared harness of the static core benches (noise, loop_core, loop_cmfb): the input chopper held in phase 1
* (P1 = VDD, P2 = 0: the state with RST_N = 0), ina_core, its tap wires, trim_tap at the typical code, both srf_buf loaded by the
* demodulator (held), srf_sw (tracking) and the 10 pF outputs, and the bias block from a 1 uA bench reference.
* The core's loop-break port pair (FPD -> FP, FND -> FN) carries Middlebrook's injection sources: a series voltage
* source VZ (+ on the string side) and a shunt current source IZ into the string side, each split +-1/2 with
* sign pol on the minus side (pol = -1 differential, +1 common mode). With vz = iz = 0 they are plain wires.
* The including deck defines: .param vz iz pol trim_code vos_e (electrode offset), and the .ac magnitudes vin_dm vin_cm.
* XBUFP's feedback wire carries loop_buf's injection pair, a series source VBZ and a shunt source IBZ into FB (plain
* wires at buf_vz = buf_iz = 0); srf_hold = 1 holds the spike-removal switches.
.param buf_vz=0 buf_iz=0 srf_hold=0
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
IBIAS vbias ibias {ibias}
* electrodes: 10 kOhm each, noiseless (noise row: the IP's own noise); the noise input VD sits in series on the
* plus side; a common-mode source VC drives both
VC cm 0 dc {vcm} ac {vin_cm}
VD ep cm dc {vos_e} ac {vin_dm}
REP ep inp 10k noisy=0
REN cm inn 10k noisy=0
* held phases
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}
VSRF srf 0 {srf_hold*vdd}
.param tb0={trim_code-2*floor(trim_code/2)}
.param tb1={floor(trim_code/2)-2*floor(trim_code/4)}
.param tb2={floor(trim_code/4)-2*floor(trim_code/8)}
.param tb3={floor(trim_code/8)-2*floor(trim_code/16)}
.param tb4={floor(trim_code/16)-2*floor(trim_code/32)}
VT0 trim0 0 {tb0*vdd}
VT1 trim1 0 {tb1*vdd}
VT2 trim2 0 {tb2*vdd}
VT3 trim3 0 {tb3*vdd}
VT4 trim4 0 {tb4*vdd}
XCHI inp inn gp gn p1 p1b p2 p2b vdd 0 chopper_in
XCORE gp gn sp sn fp fn fpd fnd
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
+ ibn ibp iref vdd 0 ina_core
VZP fp fpd dc 0 ac {vz/2}
VZN fn fnd dc 0 ac {pol*vz/2}
IZP 0 fp dc 0 ac {iz/2}
IZN 0 fn dc 0 ac {pol*iz/2}
XTRIM tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
+ top ton trim0 trim1 trim2 trim3 trim4 vdd 0 trim_tap
.include "../../ip/tap_wires.sp"
XTW tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
+ 0 tap_wires
XBUFP top bfp bop ibbp vdd 0 srf_buf
VBZ bfp bop dc 0 ac {buf_vz}
IBZ 0 bfp dc 0 ac {buf_iz}
XBUFN ton bon bon ibbn vdd 0 srf_buf
XCHD bop bon dp dn p1 p1b p2 p2b vdd 0 chopper
XSWP dp outp srf vdd 0 srf_sw
XSWN dn outn srf vdd 0 srf_sw
CLP outp 0 10p
CLN outn 0 10p
* the servo's feedback chopper on S+/S- (held) and the bias block; the including deck closes IOP/ION and the
* servo and clkgen bias pins (inc/servo_off.sp, or the servo itself)
XCHF iop ion sp sn p1 p1b p2 p2b vdd 0 chopper
XBIAS ibias ibn ibp iref ibbp ibbn ibg1 ibg2 ibck vdd 0 bias
VLCK ibck 0 0.6
