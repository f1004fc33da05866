servo_recover: the channel leaves the overload state by itself, from C_S charged beyond servo_gm2's input window
* Own row servo_recover. The static channel of inc/core_loads.sp with the choppers held in phase 1 (a record of
* seconds with the clock running would take hours; held phases keep the servo's sign, as in loop_servo), servo_gm1,
* C_S = 1 uF || 1 GOhm with 20 pF from each pin to ground, and servo_gm2. Until t_pre the pins are held by bench
* switches at Vc = cs_pre (the higher pin at 1.3 V, as after a lead-off) with SEN low; then SEN rises and the servo
* runs from there. Two cases: C_S at +0.8 V with +50 mV of electrode offset, and -0.8 V with -50 mV.
* Figures: recover_s, the later of the two times at which |OUTP - OUTN| last falls through 20 mV (a case that
* never settles inside 20 mV, or leaves the band again and ends outside it, gives no figure), and vc_end_v of
* each case at the end of the 12 s record.
.param vos_e=50m vz=0 iz=0 pol=-1 vin_dm=0 vin_cm=0 cs_pre=0.8 t_pre=10u
.include "../trim/typical_code.spice"
.include "inc/core_loads.sp"
VSEN sen 0 pwl(0 0 {t_pre} 0 {t_pre+1u} {vdd})
XG1 outp outn csp csn sen ibg1 vdd 0 servo_gm1
CS csp csn 1u
RCS csp csn 1g
CPP csp 0 20p
CPN csn 0 20p
XG2 csp csn iop ion sen ibg2 vdd 0 servo_gm2
VPRP kpre_p 0 {1.3-max(-cs_pre,0)}
VPRN kpre_n 0 {1.3-max(cs_pre,0)}
SPRP csp kpre_p kpre_c 0 sw_pre
SPRN csn kpre_n kpre_c 0 sw_pre
VPRC kpre_c 0 pwl(0 1 {t_pre} 1 {t_pre+10n} 0)
.model sw_pre sw vt=0.5 vh=0.1 ron=100 roff=1e15
.options klu
.save v(outp) v(outn) v(csp) v(csn)
.control
set num_threads=1
alterparam vos_e=50m
alterparam cs_pre=0.8
reset
tran 1m 12 0 20m
let avod = abs(v(outp)-v(outn))
meas tran trec_p when avod=0.02 fall=last
let aend = avod[length(avod)-1]
if aend > 0.02
  echo "servo_recover: +0.8 V case ends at $&aend V differential, not settled"
  quit 1
end
let vce = v(csp)[length(v(csp))-1]-v(csn)[length(v(csn))-1]
echo "vc_end_v_p = $&vce"
set tp = "$&trec_p"
alterparam vos_e=-50m
alterparam cs_pre=-0.8
reset
tran 1m 12 0 20m
let avod = abs(v(outp)-v(outn))
meas tran trec_m when avod=0.02 fall=last
let aend = avod[length(avod)-1]
if aend > 0.02
  echo "servo_recover: -0.8 V case ends at $&aend V differential, not settled"
  quit 1
end
let vce = v(csp)[length(v(csp))-1]-v(csn)[length(v(csn))-1]
echo "vc_end_v_m = $&vce"
let ta = $tp
let tb = trec_m
let tw = (ta+tb+abs(ta-tb))/2
echo "recover_s = $&tw"
.endc
.end
