loop_buf: srf_buf loop gain and saturation margins in the static channel, at the tap level and 0.15 V either side
* Rows pm_buffer, pm_buffer_held, pm_buffer_tracking and buf_margin (design review R30, R33). The buffer under test
* is XBUFP of inc/core_loads.sp. Its IN is TOP, trim_tap's output at the typical code with the core and the tap wires
* behind it, as in the top level, and its OUT drives the demodulator, srf_sw and the 10 pF. The source impedance at
* IN (trim_tap's five series switches) is part of the loop through the input pair's gate capacitance, so no ideal
* source may drive IN here.
* Levels: the tap level is TOP at no input; a DC solve of the same circuit finds the electrode offset VE that moves
* TOP by 0.15 V (the tap's signal swing), and the cases run at -VE, 0 and +VE, each with SRF tracking and held.
* pm_buffer: the unity feedback OUT -> FB is broken at the FB wire by the series source VBZ and the shunt source IBZ
* into the FB side (Middlebrook double injection, as loop_core): Tv = -V(OUT)/V(FB), Ti = i(VBZ)/(1 - i(VBZ)),
* T = (Tv Ti - 1)/(Tv + Ti + 2). Both are needed because the FB gate (a few pF) is comparable to the load on OUT while
* the switch holds. Prints the worst of the six cases as pm_deg (with its ugf_khz), and the worst held and tracking
* cases as pm_hold_deg and pm_track_deg.
* buf_margin: at each case, |Vds| - |Vds(sat)| of the buffer's nine devices that must stay saturated (tail, pair,
* top sources, cascodes, output mirror and its cascode; the diodes are saturated by construction), in mV; prints the
* least as buf_margin_mv. Exits with status 1 if an operating point or a measurement fails.
.param vos_e=0 vz=0 iz=0 pol=-1 vin_dm=0 vin_cm=0
.include "../trim/typical_code.spice"
.include "inc/core_loads.sp"
.include "inc/servo_off.sp"

* MARGIN PROBES
* Replicas of the nine devices (op_probe_n/p of inc/op_probes.sp, sizes as ip/srf_buf.sp), since the extracted
* buffer renumbers its devices; its nets keep the schematic's names.
.include "inc/op_probes.sp"
XQMT xbufp.tail ibbp 0 0 op_probe_n w=37.8 l=4 nf=18
XQM1 xbufp.da top xbufp.tail 0 op_probe_n w=160 l=4 nf=8
XQM2 xbufp.db bfp xbufp.tail 0 op_probe_n w=160 l=4 nf=8
XQMS1 xbufp.da xbufp.vps vdd vdd op_probe_p w=96 l=2 nf=24
XQMS2 xbufp.db xbufp.vps vdd vdd op_probe_p w=96 l=2 nf=24
XQMC1 xbufp.nc xbufp.vcc xbufp.da vdd op_probe_p w=20 l=1 nf=4
XQMC2 bop xbufp.vcc xbufp.db vdd op_probe_p w=20 l=1 nf=4
XQMN2 xbufp.no xbufp.nm 0 0 op_probe_n w=8 l=4 nf=2
XQMN2C bop xbufp.nc xbufp.no 0 op_probe_n w=4 l=1 nf=1

.control
set num_threads=1
* running worsts, made before the first analysis so that every plot sees them
let pmmin = 1000
let pmhold = 1000
let pmtrack = 1000
let ugfmin = 0
let mgmin = 1
let vt = 0
let gtop = 0
let ve = 0
let vcase = 0

* LEVELS
op
let vt = v(top)
echo "tap_level_v = $&vt"
alterparam vos_e = 0.01
reset
op
let gtop = (v(top) - vt)/0.01
if gtop < 1
  echo "loop_buf: TOP moves $&gtop V/V with the input, no level solve"
  quit 1
end
let ve = 0.15/gtop
echo "electrode offset for 0.15 V at TOP: $&ve V"

* CASES
foreach side -1 0 1
  foreach h 0 1
    let vcase = $side*ve
    alterparam vos_e = $&vcase
    alterparam srf_hold = $h
    alterparam buf_vz = 0
    alterparam buf_iz = 0
    reset
    op
    let dtop = 1000*(v(top) - vt)
    echo "case side = $side hold = $h: TOP - tap level = $&dtop mV"
    let vos = abs(v(bop) - v(top))
    if vos > 0.01
      echo "loop_buf: operating point failed at side = $side, hold = $h: out - in = $&vos V"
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
    echo "case side = $side hold = $h: least margin $&mgmv mV"
    let mgmin = (mgmin + mg - abs(mgmin - mg))/2

* loop gain
    alterparam buf_vz = 1
    alterparam buf_iz = 0
    reset
    ac dec 50 100 1g
    let tv = -v(bop)/v(bfp)
    set tvplot = $curplot
    alterparam buf_vz = 0
    alterparam buf_iz = 1
    reset
    ac dec 50 100 1g
    let ia = i(vbz)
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
      echo "loop_buf: no unity-gain crossing at side = $side, hold = $h"
      quit 1
    end
    if phu < -1e6
      quit 1
    end
    let pm = 180 + phu
    echo "case side = $side hold = $h: pm $&pm deg at $&ugf Hz"
    if pm < pmmin
      let pmmin = pm
      let ugfmin = ugf/1e3
    end
    if $h = 1
      let pmhold = (pmhold + pm - abs(pmhold - pm))/2
    else
      let pmtrack = (pmtrack + pm - abs(pmtrack - pm))/2
    end
  end
end
* every worst must have taken a case; one left at its start value would read as a pass
if pmmin > 999 | pmhold > 999 | pmtrack > 999 | mgmin > 0.999
  echo "loop_buf: a worst kept its start value (pm $&pmmin, held $&pmhold, tracking $&pmtrack, margin $&mgmin V)"
  quit 1
end
echo "pm_deg = $&pmmin"
echo "ugf_khz = $&ugfmin"
echo "pm_hold_deg = $&pmhold"
echo "pm_track_deg = $&pmtrack"
let mgmv = 1000*mgmin
echo "buf_margin_mv = $&mgmv"
.endc
.end
