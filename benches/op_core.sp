op_core: operating point of the core at each corner, with the drain-source margin of every saturated device
* Own row op_margin (architecture 3: every device saturated with >= 50 mV margin, shown at each corner). The static
* core of inc/core_loads.sp (input chopper held, trim_tap at the typical code, buffers and outputs as load, bias block)
* with the servo enabled and settled, at the input common mode with an electrode offset of +50 mV (the headroom case
* of the plan: S+ highest, Gm2 carrying ~5.6 uA).
* Figures: the node voltages of doc/operating-point.md and, per device, margin = |Vds| - |Vds(sat)| in mV (the
* model's vdsat, in weak inversion a few kT/q); op_margin_mv is the least of them. Vds and vdsat are read from
* replicas of each device (inc/op_probes.sp, written by tools/gen_op_probes.py) whose terminals copy the device's
* node voltages, because an extracted core renumbers and splits its devices.
.param vos_e=0 vz=0 iz=0 pol=-1 vin_dm=0 vin_cm=0
.include "../trim/typical_code.spice"
.include "inc/core_loads.sp"
.include "inc/op_probes.sp"
* The servo enabled (SEN = VDD): servo_gm1 on the outputs holds the pins' common mode as in the channel, and a DC
* holder on C_S (a source behind 1e15 H) sets Vc. The bench searches Vc for the value that nulls OUTP - OUTN,
* as the servo does when settled. The closed servo's own DC solution is not used here: at fast it had a second
* solution with the core off (doc/failures.md).
VSEN sen 0 {vdd}
XG1 outp outn csp csn sen ibg1 vdd 0 servo_gm1
CS csp csn 1u
RCS csp csn 1g
CPP csp 0 20p
CPN csn 0 20p
LFC csp csx 1e15
VFC csx csn dc 0
XG2 csp csn iop ion sen ibg2 vdd 0 servo_gm2
.control
set num_threads=1
* find the servo's settled input for +50 mV of electrode offset, then the operating point there
alterparam vos_e=50m
reset
* the Vc that nulls OUTP - OUTN: false position on it in [-0.7, 0.7] V, stopped at 10 uV (inc/vc_search.sp)
set lo = -0.7
set hi = 0.7
set tag = null
set vc_qty = "v(outp)-v(outn)"
set vc_tol = 10e-6
.include "inc/vc_search.sp"
echo "vcs_null_v = $mid"
alter vfc dc = $mid
op
* the figures stand only where the output really is nulled (|OUTP - OUTN| < 5 mV, i.e. < 0.5 mV at the input against
* the 50 mV offset); a search that found no sign change or stopped short leaves a residual that fails
let vres = 1000*abs(v(outp)-v(outn))
echo "null_residual_mv = $&vres"
let vs_p = v(sp)
let vs_n = v(sn)
let vf_p = v(fp)
let vf_n = v(fn)
let vt_p = v(top)
let vt_n = v(ton)
let vx_p = v(xcore.xp)
let vd_p = v(xcore.dp)
let vy_p = v(xcore.yp)
let vcm = v(xcore.vcm)
let idd = -1e6*i(vdd)
let vcsp = v(csp)
let vcsn = v(csn)
let hr = 1000*(v(vdd)-v(sp))
echo "v_sp = $&vs_p"
echo "v_sn = $&vs_n"
echo "v_fp = $&vf_p"
echo "v_fn = $&vf_n"
echo "v_top = $&vt_p"
echo "v_ton = $&vt_n"
echo "v_xp = $&vx_p"
echo "v_dp = $&vd_p"
echo "v_yp = $&vy_p"
echo "v_vcm = $&vcm"
echo "headroom_top_mv = $&hr"
echo "idd_static_ua = $&idd"
echo "v_csp = $&vcsp"
echo "v_csn = $&vcsn"
let mg0 = 1000*(abs(@m.xrmip.xm.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xrmip.xm.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_mv_xmip = $&mg0"
let mg1 = 1000*(abs(@m.xrmin.xm.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xrmin.xm.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_mv_xmin = $&mg1"
let mg2 = 1000*(abs(@m.xrmhp.xm.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xrmhp.xm.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_mv_xmhp = $&mg2"
let mg3 = 1000*(abs(@m.xrmhn.xm.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xrmhn.xm.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_mv_xmhn = $&mg3"
let mg4 = 1000*(abs(@m.xrpsp.xm.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xrpsp.xm.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_mv_xpsp = $&mg4"
let mg5 = 1000*(abs(@m.xrpsn.xm.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xrpsn.xm.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_mv_xpsn = $&mg5"
let mg6 = 1000*(abs(@m.xrncp.xm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xrncp.xm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_mv_xncp = $&mg6"
let mg7 = 1000*(abs(@m.xrncn.xm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xrncn.xm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_mv_xncn = $&mg7"
let mg8 = 1000*(abs(@m.xrntp.xm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xrntp.xm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_mv_xntp = $&mg8"
let mg9 = 1000*(abs(@m.xrntn.xm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xrntn.xm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_mv_xntn = $&mg9"
let mg10 = 1000*(abs(@m.xrmfp.xm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xrmfp.xm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_mv_xmfp = $&mg10"
let mg11 = 1000*(abs(@m.xrmfn.xm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xrmfn.xm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_mv_xmfn = $&mg11"
let mg12 = 1000*(abs(@m.xrnfp.xm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xrnfp.xm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_mv_xnfp = $&mg12"
let mg13 = 1000*(abs(@m.xrnfn.xm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xrnfn.xm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_mv_xnfn = $&mg13"
let mg14 = 1000*(abs(@m.xrnsp.xm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xrnsp.xm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_mv_xnsp = $&mg14"
let mg15 = 1000*(abs(@m.xrnsn.xm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xrnsn.xm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_mv_xnsn = $&mg15"
let mg16 = 1000*(abs(@m.xrnca.xm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xrnca.xm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_mv_xnca = $&mg16"
let mg17 = 1000*(abs(@m.xrncc.xm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xrncc.xm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_mv_xncc = $&mg17"
let mg18 = 1000*(abs(@m.xrnct.xm.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xrnct.xm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_mv_xnct = $&mg18"
let mg19 = 1000*(abs(@m.xrpca.xm.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xrpca.xm.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_mv_xpca = $&mg19"
let mg20 = 1000*(abs(@m.xrpcc.xm.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xrpcc.xm.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_mv_xpcc = $&mg20"
let mn = mg0
let mn = (mn+mg1-abs(mn-mg1))/2
let mn = (mn+mg2-abs(mn-mg2))/2
let mn = (mn+mg3-abs(mn-mg3))/2
let mn = (mn+mg4-abs(mn-mg4))/2
let mn = (mn+mg5-abs(mn-mg5))/2
let mn = (mn+mg6-abs(mn-mg6))/2
let mn = (mn+mg7-abs(mn-mg7))/2
let mn = (mn+mg8-abs(mn-mg8))/2
let mn = (mn+mg9-abs(mn-mg9))/2
let mn = (mn+mg10-abs(mn-mg10))/2
let mn = (mn+mg11-abs(mn-mg11))/2
let mn = (mn+mg12-abs(mn-mg12))/2
let mn = (mn+mg13-abs(mn-mg13))/2
let mn = (mn+mg14-abs(mn-mg14))/2
let mn = (mn+mg15-abs(mn-mg15))/2
let mn = (mn+mg16-abs(mn-mg16))/2
let mn = (mn+mg17-abs(mn-mg17))/2
let mn = (mn+mg18-abs(mn-mg18))/2
let mn = (mn+mg19-abs(mn-mg19))/2
let mn = (mn+mg20-abs(mn-mg20))/2
if vres < 5
  echo "op_margin_mv = $&mn"
else
  echo "op_core: output not nulled ($&vres mV), no op_margin_mv"
end
.endc
.end
