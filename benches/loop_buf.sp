loop_buf: srf_buf loop gain at its FB port into the real load (demodulator on, srf_sw tracking, 10 pF)
* Run with the model section and .param vdd vcm ibias fclk supplied by the caller.
* The unity feedback OUT -> FB is broken by a series voltage source VINJ (Middlebrook voltage
* injection). FB is a MOS gate (< 0.1 pF) and OUT sees ~13 pF, so the injection error
* Zout/Zin ~ C(FB)/C(OUT) is < 1% near the unity-gain frequency; the DC loop stays closed
* through VINJ, and the load on OUT (FB gate, demodulator switch, srf_sw, 2 pF hold, 10 pF) is
* the real one. Above a few hundred kHz the switch resistances (~10-50 kOhm) hide the 12 pF,
* which lifts the phase: the margin reads above 90 deg.
* Loop gain T = -v(out)/v(fb). Prints pm_deg and ugf_khz, or nothing if a measurement or the
* operating point fails (the run then exits with status 1).
.include "../ip/srf_buf.sp"
.include "../ip/srf_sw.sp"
.include "../ip/chopper.sp"

VDD vdd 0 {vdd}
VSS vss 0 0
* buffer input at the core's output common mode (1.1 V at vcm = 0.7 V)
VIN in vss {vcm+0.4}
* bias current into IB (0.25 uA from the bias block)
IIB vdd ib 0.25u
* device under test; FB is driven from OUT through the injection source
XBUF in fb out ib vdd vss srf_buf
VINJ fb out dc 0 ac 1
* demodulator chopper held in phase 1 (A -> YA, B -> YB); side B is the other buffer (DC only)
VP1 p1 vss {vdd}
VP1B p1b vss 0
VP2 p2 vss 0
VP2B p2b vss {vdd}
XDEM out in ya yb p1 p1b p2 p2b vdd vss chopper wn=1 wp=2
* srf switches tracking (SRF = 0) and the next stage's 10 pF on each output
VSRF srf vss 0
XSWA ya outp srf vdd vss srf_sw
XSWB yb outn srf vdd vss srf_sw
CLP outp vss 10p
CLN outn vss 10p

.control
set num_threads=1
op
let vos = abs(v(out) - v(in))
if vos > 0.01
  echo "loop_buf: operating point failed, out - in = $&vos V"
  quit 1
end
ac dec 100 10 1g
let t = -v(out)/v(fb)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if ugf > 0
  if phu > -1e6
    let pm = 180 + phu
    let ugfk = ugf/1e3
    echo "pm_deg = $&pm"
    echo "ugf_khz = $&ugfk"
  else
    quit 1
  end
else
  quit 1
end
.endc
.end
