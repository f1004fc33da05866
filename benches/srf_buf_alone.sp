srf_buf_alone: closed-loop gain of srf_buf at 40 Hz, worst of three input levels across the tap range
* Row buf_gain_error. srf_buf alone in unity feedback (FB on OUT, as in the channel), IB from its own output of the
* bias block on the 1 uA reference, and OUT loaded as in the channel while it tracks: the demodulator held in phase 1
* (its B input at the same level, standing in for the other buffer), srf_sw tracking with its hold capacitor, and the
* next stage's 10 pF. The input level is not solved here: the tap level runs ~1.0-1.3 V over the corners, so the deck
* takes 1.0, 1.15 and 1.3 V and prints the worst.
* Figure: gain_error_pct = 100 |1 - |V(OUT)/V(IN)|| at 40 Hz; gain is the gain at that level.
.include "../ip/bias.sp"
.include "../ip/chopper.sp"
.include "../ip/srf_sw.sp"
.param level=1.15
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
IBIAS vbias ibias {ibias}
XBIAS ibias ibn ibp iref ib ibbn ibg1 ibg2 ibck vdd 0 bias
VLN ibn 0 0.9
VLP ibp 0 0.9
VLR iref 0 0.9
VLB ibbn 0 0.9
VL1 ibg1 0 0.9
VL2 ibg2 0 0.9
VLC ibck 0 0.9
VIN in 0 dc {level} ac 1
XBUF in out out ib vdd 0 srf_buf
* demodulator held in phase 1, SRF low
VB other 0 {level}
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}
VSRF srf 0 0
XDEM out other ya yb p1 p1b p2 p2b vdd 0 chopper
XSWA ya outp srf vdd 0 srf_sw
XSWB yb outn srf vdd 0 srf_sw
CLP outp 0 10p
CLN outn 0 10p
.control
set num_threads=1
let worst = -1
let worstgain = 0
foreach lv 1.0 1.15 1.3
  alterparam level = $lv
  reset
  ac lin 1 40 40
  let g = mag(v(out)/v(in))
  let err = 100*abs(1 - g)
  echo "level $lv V: gain $&g, error $&err %"
  if err > worst
    let worst = err
    let worstgain = g
  end
end
echo "gain = $&worstgain"
echo "gain_error_pct = $&worst"
.endc
.end
