core_alone: gain of ina_core alone at the middle tap, from bench bias currents
* Row core_gain. The core with its loop-break pairs joined (FPD to FP, FND to FN), 1 uA into IBN, 1 uA out of IBP
* and 0.75 uA into IREF from current sources on the supplies, inputs at vcm through 10 kOhm each, and taps 0, 8,
* 16, 24 and 31 of each side loaded by a trim_tap switch's gate and wiring (20 fF).
* Figure: gain = |V(TP16) - V(TN16)| / |V(GP) - V(GN)| at 40 Hz, ideally 1 + 2 R_tap/RL1 = 10.02 from the units.
VDD vdd 0 {vdd}
IBN vdd ibn {ibias}
IBP ibp 0 {ibias}
IREF vdd iref {0.75*ibias}
VC cm 0 dc {vcm}
VD ep cm dc 0 ac 1m
REP ep gp 10k
REN cm gn 10k
XCORE gp gn sp sn fp fn fp fn
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
+ ibn ibp iref vdd 0 ina_core
CTP0 tp0 0 20f
CTP8 tp8 0 20f
CTP16 tp16 0 20f
CTP24 tp24 0 20f
CTP31 tp31 0 20f
CTN0 tn0 0 20f
CTN8 tn8 0 20f
CTN16 tn16 0 20f
CTN24 tn24 0 20f
CTN31 tn31 0 20f
.control
set num_threads=1
ac lin 1 40 40
let gain = mag(v(tp16)-v(tn16))/mag(v(gp)-v(gn))
echo "gain = $&gain"
.endc
.end
