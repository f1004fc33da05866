loop_buf: srf_buf loop gain at its FB port into the real load, at the core's tap level +-0.15 V, switch tracking and held
* Row pm_buffer. The unity feedback OUT -> FB is broken at the FB wire by a series voltage source VINJ and a shunt
* current source IINJ into the FB side (Middlebrook double injection, as loop_core): Tv = -V(OUT)/V(FB),
* Ti = i(VINJ)/(1 - i(VINJ)), T = (Tv Ti - 1)/(Tv + Ti + 2). Both are needed because the FB gate (a few pF) is
* comparable to the load on OUT when the switch is held, so a voltage injection alone reads T too high at high
* frequency. The DC loop stays closed through VINJ, and the load on OUT (FB gate, demodulator switch, srf_sw, hold
* capacitor, 10 pF) is the real one. Held (SRF high) the 10 pF is cut off and the buffer drives only the switch and
* its own output capacitor.
* The input sits at the core's tap level of the corner (op_core at +50 mV offset, doc/operating-point.md: 1.10 V tt,
* 1.21 V slow, 0.95 V fast; the corner is told by its supply) and 0.15 V either side, the tap's signal swing.
* Loop gain T = -v(out)/v(fb). Prints the worst of the six cases as pm_deg (with its ugf_khz), or exits with
* status 1 if an operating point or a measurement fails.
.include "../ip/srf_buf.sp"
.include "../ip/srf_sw.sp"
.include "../ip/chopper.sp"
.param vtap={vdd < 1.7 ? 1.21 : (vdd > 1.9 ? 0.95 : 1.10)} dvin=0 hold=0 vz=0 iz=0

VDD vdd 0 {vdd}
VSS vss 0 0
VIN in vss {vtap+dvin}
IIB vdd ib 0.25u
XBUF in fb out ib vdd vss srf_buf
VINJ fb out dc 0 ac {vz}
IINJ 0 fb dc 0 ac {iz}

* demodulator held in phase 1, side B is the other buffer (DC only)
VP1 p1 vss {vdd}
VP1B p1b vss 0
VP2 p2 vss 0
VP2B p2b vss {vdd}
XDEM out in ya yb p1 p1b p2 p2b vdd vss chopper wn=1 wp=2

* spike-removal switches and the next stage
VSRF srf vss {hold*vdd}
XSWA ya outp srf vdd vss srf_sw
XSWB yb outn srf vdd vss srf_sw
CLP outp vss 10p
CLN outn vss 10p

.control
set num_threads=1
let pmmin = 1000
let ugfmin = 0
foreach dv -0.15 0 0.15
  foreach h 0 1
    alterparam dvin = $dv
    alterparam hold = $h
    reset
    op
    let vos = abs(v(out) - v(in))
    if vos > 0.01
      echo "loop_buf: operating point failed at dvin = $dv, hold = $h: out - in = $&vos V"
      quit 1
    end
    alterparam vz = 1
    alterparam iz = 0
    reset
    ac dec 100 10 1g
    let tv = -v(out)/v(fb)
    set tvplot = $curplot
    alterparam vz = 0
    alterparam iz = 1
    reset
    ac dec 100 10 1g
    let ia = i(vinj)
    let ti = ia/(1 - ia)
    let tv = {$tvplot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let ugf = -1
    let phu = -1e9
    meas ac ugf when tdb=0 fall=1
    meas ac phu find tph when tdb=0 fall=1
    if ugf < 0
      echo "loop_buf: no unity-gain crossing at dvin = $dv, hold = $h"
      quit 1
    end
    if phu < -1e6
      quit 1
    end
    let pm = 180 + phu
    echo "case dvin = $dv hold = $h: pm $&pm deg at $&ugf Hz"
    if pm < pmmin
      let pmmin = pm
      let ugfmin = ugf/1e3
    end
  end
end
echo "pm_deg = $&pmmin"
echo "ugf_khz = $&ugfmin"
.endc
.end
