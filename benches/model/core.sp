* Static channel for the model's core, buffer and input figures: inc/core_loads.sp with the choppers held in
* phase 1, trim_tap at the typical code, the buffers loaded by the demodulator, srf_sw (tracking) and 10 pF, and
* the servo absent. IINP/IINN inject a servo current at IOP/ION, through the held feedback chopper into S+/S-.
.param vos_e=0 vz=0 iz=0 pol=-1 vin_dm=1 vin_cm=0 iinj=0
.include "../../trim/typical_code.spice"
.include "../inc/core_loads.sp"
.include "../inc/servo_off.sp"
IINP 0 iop dc 0 ac {iinj}
IINN ion 0 dc 0 ac {iinj}
.control
set num_threads=1

* NOISE
* The noise runs come first so that their plots are noise1 to noise4 (plot numbers count every analysis).
noise v(bop,bon) vd lin 41 3k 5k
setplot noise1
write model_core_floor.raw inoise_spectrum onoise_spectrum
noise v(outp,outn) vd dec 20 3k 100meg
setplot noise3
write model_core_wide.raw onoise_spectrum

* OPERATING POINT
op
write model_core_op.raw v(sp) v(sn) v(top) v(ton) v(outp) v(outn)

* SIGNAL AT 40 HZ
ac lin 1 40 40
write model_core_ac40.raw v(inp) v(inn) v(gp) v(gn) v(top) v(ton) v(outp) v(outn) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15) v(tp16) v(tp17) v(tp18) v(tp19) v(tp20) v(tp21) v(tp22) v(tp23) v(tp24) v(tp25) v(tp26) v(tp27) v(tp28) v(tp29) v(tp30) v(tp31) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14) v(tn15) v(tn16) v(tn17) v(tn18) v(tn19) v(tn20) v(tn21) v(tn22) v(tn23) v(tn24) v(tn25) v(tn26) v(tn27) v(tn28) v(tn29) v(tn30) v(tn31)

* BANDWIDTH AND INPUT ADMITTANCE
ac dec 20 1 100meg
write model_core_sweep.raw v(inp) v(inn) v(gp) v(gn) v(top) v(ton) v(outp) v(outn) i(vd)

* SERVO CURRENT TO OUTPUT
alterparam vin_dm=0
alterparam iinj=1
reset
ac lin 1 40 40
write model_core_rt.raw v(top) v(ton) v(outp) v(outn)

* DC TRANSFER
* A 1 V/s ramp in a transient stands in for a DC sweep: every DC point of this circuit needs gmin stepping (~3 s).
* Gear integration, because the trapezoidal rule left a +-16 uV ringing from step to step on the outputs.
alterparam vin_dm=1
alterparam iinj=0
reset
alter @vd[pwl] = [ 0 -100m 2m -100m 202m 100m ]
option method=gear
tran 0.5m 202m 0 0.5m
write model_core_ramp.raw v(gp) v(gn) v(outp) v(outn)
.endc
