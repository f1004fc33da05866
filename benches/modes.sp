modes: CHOP_EN, SERVO_EN and the trim code written through gim_ctrl while the chopped channel runs
.include cells.inc
.include "../ip/gimchopina.sp"
.param t_rst=10u t_pre=5u vcs_cm=1.3 vin=10m
.param tclk0={t_rst+20u}
.func fe(k) {tclk0+(k+0.5)/fclk+30n}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
IBIAS vbias ibias {ibias}

* ELECTRODES
.param t_in={tclk0+19.3/fclk}
VEP ep 0 pwl(0 {vcm} {t_in} {vcm} {t_in+1u} {vcm+vin/2})
VEN en 0 pwl(0 {vcm} {t_in} {vcm} {t_in+1u} {vcm-vin/2})
REP ep inp 10k
REN en inn 10k

* CLOCK AND RESET
VCLK clks 0 pulse(0 {vdd} {tclk0} 20n 20n {0.5/fclk-20n} {1/fclk})
RCLK clks clk8k 1k
* Breakpoints every 50 ns from 0.15 to 0.4 us after each CLK8K rising edge, as in benches/inc/harness.sp (a
* numerical aid, drives nothing): the delayed chop edge falls there and no source marks it; a step across it can
* solve clkgen's divider flop into its old state (doc/failures.md).
VBRK brk 0 pwl(0 0 {tclk0} 0 {tclk0+150n} 1 {tclk0+200n} 0 {tclk0+250n} 1 {tclk0+300n} 0 {tclk0+350n} 1 {tclk0+400n} 0 {tclk0+1/fclk} 0) r={tclk0}
RBRK brk 0 1k
VRST rsts 0 pwl(0 0 {t_rst} 0 {t_rst+20n} {vdd})
RRST rsts rst_n 1k

* HOST
* Six frames, 12 or more clock edges apart, so that every change has three whole chopping periods of its state on
* either side. The input steps to 10 mV between the first two frames.
*   edge  12  28  40  52  64  76
*   TRIM  16  17  17  17  17  16
*   CHOP   1   1   0   1   1   1
*   SERVO  0   0   0   0   1   1
VCSB csbs 0 pwl(0 {vdd}
+ {fe(4)} {vdd} {fe(4)+20n} 0 {fe(11)} 0 {fe(11)+20n} {vdd}
+ {fe(20)} {vdd} {fe(20)+20n} 0 {fe(27)} 0 {fe(27)+20n} {vdd}
+ {fe(32)} {vdd} {fe(32)+20n} 0 {fe(39)} 0 {fe(39)+20n} {vdd}
+ {fe(44)} {vdd} {fe(44)+20n} 0 {fe(51)} 0 {fe(51)+20n} {vdd}
+ {fe(56)} {vdd} {fe(56)+20n} 0 {fe(63)} 0 {fe(63)+20n} {vdd}
+ {fe(68)} {vdd} {fe(68)+20n} 0 {fe(75)} 0 {fe(75)+20n} {vdd})
VSDI sdis 0 pwl(0 0
+ {fe(4)} 0 {fe(4)+20n} {vdd} {fe(5)} {vdd} {fe(5)+20n} 0
+ {fe(9)} 0 {fe(9)+20n} {vdd} {fe(10)} {vdd} {fe(10)+20n} 0
+ {fe(20)} 0 {fe(20)+20n} {vdd} {fe(21)} {vdd} {fe(21)+20n} 0
+ {fe(24)} 0 {fe(24)+20n} {vdd} {fe(26)} {vdd} {fe(26)+20n} 0
+ {fe(32)} 0 {fe(32)+20n} {vdd} {fe(33)} {vdd} {fe(33)+20n} 0
+ {fe(36)} 0 {fe(36)+20n} {vdd} {fe(37)} {vdd} {fe(37)+20n} 0
+ {fe(44)} 0 {fe(44)+20n} {vdd} {fe(45)} {vdd} {fe(45)+20n} 0
+ {fe(48)} 0 {fe(48)+20n} {vdd} {fe(50)} {vdd} {fe(50)+20n} 0
+ {fe(56)} 0 {fe(56)+20n} {vdd} {fe(57)} {vdd} {fe(57)+20n} 0
+ {fe(60)} 0 {fe(60)+20n} {vdd} {fe(63)} {vdd} {fe(63)+20n} 0
+ {fe(68)} 0 {fe(68)+20n} {vdd} {fe(69)} {vdd} {fe(69)+20n} 0
+ {fe(73)} 0 {fe(73)+20n} {vdd} {fe(75)} {vdd} {fe(75)+20n} 0)
RCSB csbs csb 1k
RSDI sdis sdi 1k
CCSB csb 0 5f
CSDI sdi 0 5f

* CONFIGURATION REGISTER
* The bridges are kept fast (0.3 ns in, 0.5 ns edges out), so the register's outputs reach the pins a few ns after
* the clock edge, as early as a fast library's would. That is the case in which they could lead the SRF hold.
aadc [clk8k rst_n csb sdi] [dclk drst dcsb dsdi] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.3n fall_delay=0.3n)
actl [dclk drst dcsb dsdi] [dt4 dt3 dt2 dt1 dt0 dchop dservo] gim_ctrl
.model gim_ctrl d_cosim simulation="ivlng" sim_args=["gim_ctrl.vvp"]
adac [dt4 dt3 dt2 dt1 dt0 dchop dservo] [lt4 lt3 lt2 lt1 lt0 lchop lservo] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
* output drivers and routes to the macro pins
RT0 lt0 trim0 1k
RT1 lt1 trim1 1k
RT2 lt2 trim2 1k
RT3 lt3 trim3 1k
RT4 lt4 trim4 1k
RCE lchop chop_en 1k
RSE lservo servo_en 1k
CT0 trim0 0 10f
CT1 trim1 0 10f
CT2 trim2 0 10f
CT3 trim3 0 10f
CT4 trim4 0 10f
CCE chop_en 0 10f
CSE servo_en 0 10f

* SERVO CAPACITOR AND PRESET
* Bench switches hold C_S at 0 V until t_pre; RST_N is still low then, so SEN is low and the servo is cut.
CS csp csn 1u
RCS csp csn 1g
CPP csp 0 20p
CPN csn 0 20p
VPRP kpre_p 0 {vcs_cm}
VPRN kpre_n 0 {vcs_cm}
SPRP csp kpre_p kpre_c 0 sw_pre
SPRN csn kpre_n kpre_c 0 sw_pre
VPRC kpre_c 0 pwl(0 1 {t_pre} 1 {t_pre+10n} 0)
.model sw_pre sw vt=0.5 vh=0.1 ron=100 roff=1e15

* LOADS
CLP outp 0 10p
CLN outn 0 10p

X1 vdd 0 inp inn outp outn csp csn ibias clk8k rst_n chop_en servo_en trim0 trim1 trim2 trim3 trim4 gimchopina

.options klu
.save v(clk8k) v(outp) v(outn) v(ep) v(en) v(csp) v(csn) v(x1.srf) v(x1.sen) v(x1.p1) v(x1.p2)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(chop_en) v(servo_en)
+ v(x1.xtrim.s0) v(x1.xtrim.s1) v(x1.xtrim.s2) v(x1.xtrim.s3) v(x1.xtrim.s4)
+ v(x1.xtrim.sb0) v(x1.xtrim.sb1) v(x1.xtrim.sb2) v(x1.xtrim.sb3) v(x1.xtrim.sb4)
.control
set num_threads=1
tran 0.5u 10.3m 0 2u
write modes.raw
.endc
.end
