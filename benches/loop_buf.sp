loop_buf: srf_buf loop gain and saturation margins at its FB port into the real load, at the tap level +-0.15 V
* Rows pm_buffer and buf_margin (design review R30). Two circuits share the deck. The static channel of
* inc/core_loads.sp (choppers held, trim_tap at the typical code, servo absent, no electrode offset) gives the tap
* level of the corner by a DC solve: the mean of its selected taps TOP and TON. A separate srf_buf (instance XBUF, its
* nodes prefixed b_) is then driven at that level and 0.15 V either side, the tap's signal swing.
* pm_buffer: the unity feedback OUT -> FB is broken at the FB wire by a series voltage source VINJ and a shunt
* current source IINJ into the FB side (Middlebrook double injection, as loop_core): Tv = -V(OUT)/V(FB),
* Ti = i(VINJ)/(1 - i(VINJ)), T = (Tv Ti - 1)/(Tv + Ti + 2). Both are needed because the FB gate (a few pF) is
* comparable to the load on OUT when the switch is held, so a voltage injection alone reads T too high at high
* frequency. The DC loop stays closed through VINJ, and the load on OUT (FB gate, demodulator switch, srf_sw, hold
* capacitor, 10 pF) is the real one. Held (SRF high) the 10 pF is cut off and the buffer drives only the switch and
* its own output capacitor. Prints the worst of the six cases as pm_deg (with its ugf_khz).
* buf_margin: at each case, |Vds| - |Vds(sat)| of the buffer's nine devices that must stay saturated (tail, pair,
* top sources, cascodes, output mirror and its cascode; the diodes are saturated by construction), in mV; prints the
* least as buf_margin_mv. Exits with status 1 if an operating point or a measurement fails.
.param vos_e=0 vz=0 iz=0 pol=-1 vin_dm=0 vin_cm=0
.include "../trim/typical_code.spice"
.include "inc/core_loads.sp"
.include "inc/servo_off.sp"

* THE BUFFER UNDER TEST
.param vtap=1.1 dvin=0 hold=0 bvz=0 biz=0
VIN b_in 0 {vtap+dvin}
IIB vdd b_ib 0.25u
XBUF b_in b_fb b_out b_ib vdd 0 srf_buf
VINJ b_fb b_out dc 0 ac {bvz}
IINJ 0 b_fb dc 0 ac {biz}
* demodulator held in phase 1, side B is the other buffer (DC only)
VBP1 b_p1 0 {vdd}
VBP1B b_p1b 0 0
VBP2 b_p2 0 0
VBP2B b_p2b 0 {vdd}
XDEM b_out b_in b_ya b_yb b_p1 b_p1b b_p2 b_p2b vdd 0 chopper
* spike-removal switches and the next stage
VBSRF b_srf 0 {hold*vdd}
XSWA b_ya b_outp b_srf vdd 0 srf_sw
XSWB b_yb b_outn b_srf vdd 0 srf_sw
CBLP b_outp 0 10p
CBLN b_outn 0 10p

* MARGIN PROBES
* Replicas of the nine devices (op_probe_n/p of inc/op_probes.sp, sizes as ip/srf_buf.sp), since the extracted
* buffer renumbers its devices; its nets keep the schematic's names.
.include "inc/op_probes.sp"
XQMT xbuf.tail b_ib 0 0 op_probe_n w=37.8 l=4 nf=18
XQM1 xbuf.da b_in xbuf.tail 0 op_probe_n w=160 l=4 nf=8
XQM2 xbuf.db b_fb xbuf.tail 0 op_probe_n w=160 l=4 nf=8
XQMS1 xbuf.da xbuf.vps vdd vdd op_probe_p w=96 l=2 nf=24
XQMS2 xbuf.db xbuf.vps vdd vdd op_probe_p w=96 l=2 nf=24
XQMC1 xbuf.nc xbuf.vcc xbuf.da vdd op_probe_p w=20 l=1 nf=4
XQMC2 b_out xbuf.vcc xbuf.db vdd op_probe_p w=20 l=1 nf=4
XQMN2 xbuf.no xbuf.nm 0 0 op_probe_n w=8 l=4 nf=2
XQMN2C b_out xbuf.nc xbuf.no 0 op_probe_n w=4 l=1 nf=1

.control
set num_threads=1
* running worsts, made before the first analysis so that every plot sees them
let pmmin = 1000
let ugfmin = 0
let mgmin = 1
* tap level of the corner: the static channel's selected taps
op
let vt = (v(top) + v(ton))/2
echo "tap_level_v = $&vt"
alterparam vtap = $&vt
foreach dv -0.15 0 0.15
  foreach h 0 1
    alterparam dvin = $dv
    alterparam hold = $h
    alterparam bvz = 0
    alterparam biz = 0
    reset
    op
    let vos = abs(v(b_out) - v(b_in))
    if vos > 0.01
      echo "loop_buf: operating point failed at dvin = $dv, hold = $h: out - in = $&vos V"
      quit 1
    end
* saturation margins, least of the nine; a probe that does not answer leaves md at -1 and stops the run
    let mg = 1
    foreach device xqmt xqm1 xqm2 xqmn2 xqmn2c
      let md = -1
      let md = abs(@m.{$device}.xm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$device}.xm.msky130_fd_pr__nfet_01v8[vdsat])
      if md = -1
        echo "loop_buf: no operating point for probe $device"
        quit 1
      end
      let mg = (mg + md - abs(mg - md))/2
    end
    foreach device xqms1 xqms2 xqmc1 xqmc2
      let md = -1
      let md = abs(@m.{$device}.xm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$device}.xm.msky130_fd_pr__pfet_01v8[vdsat])
      if md = -1
        echo "loop_buf: no operating point for probe $device"
        quit 1
      end
      let mg = (mg + md - abs(mg - md))/2
    end
    let mgmv = 1000*mg
    echo "case dvin = $dv hold = $h: least margin $&mgmv mV"
    let mgmin = (mgmin + mg - abs(mgmin - mg))/2
* loop gain
    alterparam bvz = 1
    alterparam biz = 0
    reset
    ac dec 100 10 1g
    let tv = -v(b_out)/v(b_fb)
    set tvplot = $curplot
    alterparam bvz = 0
    alterparam biz = 1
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
let mgmv = 1000*mgmin
echo "buf_margin_mv = $&mgmv"
.endc
.end
