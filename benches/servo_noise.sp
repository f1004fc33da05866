servo_noise: the DC servo's noise referred to the input at 10 Hz
* Own row servo_noise. servo_gm1 (inputs at the channel's output common mode), C_S = 1 uF || 1 GOhm with 20 pF from
* each pin to ground and a DC holder at Vc = 0, servo_gm2 and the feedback chopper held in phase 1, into two sources
* at the S-node level {vcm}+0.5 V (the S nodes are held at low impedance by the core's loops). .noise of the
* differential servo current per side, (I(VSN) - I(VSP))/2, read through two current-controlled sources; it holds
* servo_gm2's own noise and servo_gm1's noise integrated on C_S. With the choppers held the servo's current reaches
* S+/S- unchopped, as it leaves the demodulator in the band. The servo loop's own feedback at 10 Hz (|T| ~ 0.05) is
* left out, which overstates servo_gm1's part by about 5 %.
* Figures: in_pa at 10 Hz (pA/rtHz per side) and vn_nv, in_pa times R_T / 10 with R_T = RL2 = 90 kOhm (the output
* per injected current, architecture section 4; servo_chop measures -12.4 mV for 10 mV on C_S at Gm2 ~ 14 uS,
* i.e. 88 kOhm), in nV/rtHz at the input. in_pa_4k and vn_nv_4k: the same at 4 kHz.
VDD vdd 0 {vdd}
VSEN sen 0 {vdd}
VBS vbs 0 {vdd}
IB1 vbs ib1 0.25u
IB2 vbs ib2 0.25u
VIP inp 0 dc {vcm+0.4} ac 1
VIN inn 0 {vcm+0.4}
XG1 inp inn csp csn sen ib1 vdd 0 servo_gm1
CS csp csn 1u
RCS csp csn 1g
CPP csp 0 20p
CPN csn 0 20p
LFC csp csx 1e15
VFC csx csn dc 0
XG2 csp csn iop ion sen ib2 vdd 0 servo_gm2
XCHF iop ion sop son p1 p1b p2 p2b vdd 0 chopper wn=1 wp=2
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}
VSP sop 0 {vcm+0.5}
VSN son 0 {vcm+0.5}
HP op 0 VSP -0.5
HN on 0 VSN -0.5
.include "../ip/servo_gm1.sp"
.include "../ip/servo_gm2.sp"
.include "../ip/chopper.sp"
.control
set num_threads=1
noise v(on,op) vip lin 3 9 11
setplot noise1
let ipa = 1e12*onoise_spectrum[1]
let vn = 1e9*onoise_spectrum[1]*90e3/10
let f = frequency[1]
echo "noise at $&f Hz"
echo "in_pa = $&ipa"
echo "vn_nv = $&vn"
* the same at 4 kHz: what would land in the band with servo_gm2 chopped at its input (information, no row)
noise v(on,op) vip lin 3 3.9k 4.1k
setplot noise3
let ipa4 = 1e12*onoise_spectrum[1]
let vn4 = 1e9*onoise_spectrum[1]*90e3/10
echo "in_pa_4k = $&ipa4"
echo "vn_nv_4k = $&vn4"
.endc
.end
