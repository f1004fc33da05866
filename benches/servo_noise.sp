servo_noise: the DC servo's noise referred to the input at 10 Hz, at 0 and +-50 mV of electrode offset
* Own rows servo_noise (Vc = 0), servo_noise_offset (+-50 mV, worse polarity), servo_gout and op_margin_servo.
* Two circuits share the deck. The static channel of inc/core_loads.sp with its servo and a DC holder on C_S (as in
* loop_servo) finds, for each electrode offset, the settled Vc by a search on the holder's current, and the S and
* output levels there. A second servo (servo_gm1, C_S with 20 pF a pin, servo_gm2 and the feedback chopper held in
* phase 1) is then set to those levels: its inputs at the channel's outputs, its C_S holder at the settled Vc (0 for
* the Vc = 0 row) and its outputs into sources at the S levels. Its bias currents are the bias block's nominal
* 0.25 uA from bench sources. .noise of its differential current per side, (I(VSPB) - I(VSNB))/2; with the choppers
* held the servo's current reaches S+/S- unchopped, as it leaves the demodulator in the band. The servo loop's own
* feedback at 10 Hz (|T| ~ 0.05) is left out, which overstates servo_gm1's part by about 5 %.
* Figures: in_pa (pA/rtHz per side at 10 Hz) and vn_nv = in_pa x R_T / 10 with R_T = RL2 = 90 kOhm, at Vc = 0;
* vn_nv_p50, vn_nv_m50 and vn_nv_offset (the worse) at the settled point of +-50 mV; vn_nv_4k at 4 kHz and Vc = 0
* (information); gout_us, servo_gm2's output conductance at S+ and S- at the +-50 mV points (largest, from a 1 mV
* step of each S source); op_margin_mv, the least Vds - Vdsat of servo_gm2's output devices at those points.
.param vos_e=0 vz=0 iz=0 pol=-1 vin_dm=0 vin_cm=0
.include "../trim/typical_code.spice"
.include "inc/core_loads.sp"

* CHANNEL SERVO WITH ITS DC HOLDER
VSEN sen 0 {vdd}
XG1 outp outn csp csn sen ibg1 vdd 0 servo_gm1
CS csp csn 1u
RCS csp csn 1g
CPP csp 0 20p
CPN csn 0 20p
XG2 csp csn iop ion sen ibg2 vdd 0 servo_gm2
LFC csp csx 1e15
VFC csx csn dc 0

* SERVO UNDER TEST
VBS vbs 0 {vdd}
IB1 vbs ib1 0.25u
IB2 vbs ib2 0.25u
VIPB inpb 0 dc {vcm+0.4} ac 1
VINB innb 0 dc {vcm+0.4}
XG1B inpb innb cspb csnb sen ib1 vdd 0 servo_gm1
CSB cspb csnb 1u
RCSB cspb csnb 1g
CPPB cspb 0 20p
CPNB csnb 0 20p
LFCB cspb csxb 1e15
VFCB csxb csnb dc 0
XG2B cspb csnb iopb ionb sen ib2 vdd 0 servo_gm2
XCHFB iopb ionb sopb sonb p1 p1b p2 p2b vdd 0 chopper
VSPB sopb 0 {vcm+0.5}
VSNB sonb 0 {vcm+0.5}
HPB opb 0 VSPB 0.5
HNB onb 0 VSNB 0.5

.control
set num_threads=1
set gw = 0
set mw = 1
foreach k 0 1 2
  if $k = 0
    alterparam vos_e=0
    set lo = -0.25
    set hi = 0.25
    set tag = 0
  end
  if $k = 1
    alterparam vos_e=50m
    set lo = 0.15
    set hi = 0.65
    set tag = p50
  end
  if $k = 2
    alterparam vos_e=-50m
    set lo = -0.65
    set hi = -0.15
    set tag = m50
  end
  reset

* settled Vc: I(VFC) = 0 by false position (inc/vc_search.sp, as loop_servo), then |I(VFC)| < 1 nA required
.include "inc/vc_search.sp"
  if ires > 1n
    echo "vc search at $tag: |I(VFC)| = $&ires A at the point found, not settled"
    quit 1
  end

* the servo under test at the channel's levels
  let lsp = v(sp)
  let lsn = v(sn)
  let lop = v(outp)
  let lon = v(outn)
  set lsp = "$&lsp"
  set lsn = "$&lsn"
  echo "s_levels_$tag = $lsp $lsn"
  alter vspb dc=$lsp
  alter vsnb dc=$lsn
  alter vipb dc=$&lop
  alter vinb dc=$&lon
  if $k = 0
    alter vfcb dc=0
  else
    alter vfcb dc=$mid
  end
  op
  let iserv = 1e6*(i(vspb)-i(vsnb))/2
  echo "iservo_ua_$tag = $&iserv"

  if $k > 0
* output devices of servo_gm2: Vds - Vdsat, least of the eight
    let mg = 1
    let mdev = abs(@m.xg2b.xcore.xhp.xmpo1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg2b.xcore.xhp.xmpo1.msky130_fd_pr__pfet_01v8[vdsat])
    let mg = (mg + mdev - abs(mg - mdev))/2
    let mdev = abs(@m.xg2b.xcore.xhp.xmpo2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg2b.xcore.xhp.xmpo2.msky130_fd_pr__pfet_01v8[vdsat])
    let mg = (mg + mdev - abs(mg - mdev))/2
    let mdev = abs(@m.xg2b.xcore.xhp.xmno1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg2b.xcore.xhp.xmno1.msky130_fd_pr__nfet_01v8[vdsat])
    let mg = (mg + mdev - abs(mg - mdev))/2
    let mdev = abs(@m.xg2b.xcore.xhp.xmno2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg2b.xcore.xhp.xmno2.msky130_fd_pr__nfet_01v8[vdsat])
    let mg = (mg + mdev - abs(mg - mdev))/2
    let mdev = abs(@m.xg2b.xcore.xhn.xmpo1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg2b.xcore.xhn.xmpo1.msky130_fd_pr__pfet_01v8[vdsat])
    let mg = (mg + mdev - abs(mg - mdev))/2
    let mdev = abs(@m.xg2b.xcore.xhn.xmpo2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg2b.xcore.xhn.xmpo2.msky130_fd_pr__pfet_01v8[vdsat])
    let mg = (mg + mdev - abs(mg - mdev))/2
    let mdev = abs(@m.xg2b.xcore.xhn.xmno1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg2b.xcore.xhn.xmno1.msky130_fd_pr__nfet_01v8[vdsat])
    let mg = (mg + mdev - abs(mg - mdev))/2
    let mdev = abs(@m.xg2b.xcore.xhn.xmno2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg2b.xcore.xhn.xmno2.msky130_fd_pr__nfet_01v8[vdsat])
    let mg = (mg + mdev - abs(mg - mdev))/2
    let mgm = 1000*mg
    echo "op_margin_mv_$tag = $&mgm"
    let mwo = $mw
    let mwn = (mwo + mg - abs(mwo - mg))/2
    set mw = "$&mwn"

* output conductance at each S node: 1 mV steps of its source
    let i0p = i(vspb)
    let i0n = i(vsnb)
    set i0p = "$&i0p"
    set i0n = "$&i0n"
    let lspu = $lsp + 1e-3
    alter vspb dc=$&lspu
    op
    let gp = abs(i(vspb) - $i0p)/1e-3
    set gp = "$&gp"
    alter vspb dc=$lsp
    let lsnu = $lsn + 1e-3
    alter vsnb dc=$&lsnu
    op
    let gn = abs(i(vsnb) - $i0n)/1e-3
    let gp = $gp
    alter vsnb dc=$lsn
    let gx = 1e6*(gp+gn+abs(gp-gn))/2
    echo "gout_us_$tag = $&gx"
    let gwo = $gw
    let gwn = (gwo + gx + abs(gwo - gx))/2
    set gw = "$&gwn"
  end

* noise per side at 10 Hz
  noise v(onb,opb) vipb lin 3 9 11
  setplot previous
  let ipa = 1e12*onoise_spectrum[1]
  let vn = ipa*1e-3*90e3/10
  echo "in_pa_$tag = $&ipa"
  echo "vn_nv_$tag = $&vn"
  set vn_$k = "$&vn"
  if $k = 0
    echo "in_pa = $&ipa"
    echo "vn_nv = $&vn"
    noise v(onb,opb) vipb lin 3 3.9k 4.1k
    setplot previous
    let ipa4 = 1e12*onoise_spectrum[1]
    let vn4 = ipa4*1e-3*90e3/10
    echo "in_pa_4k = $&ipa4"
    echo "vn_nv_4k = $&vn4"
  end
end

let va = $vn_1
let vb = $vn_2
let vw = (va+vb+abs(va-vb))/2
echo "vn_nv_offset = $&vw"
echo "gout_us = $gw"
let mwm = 1000*$mw
echo "op_margin_mv = $&mwm"
.endc
.end
