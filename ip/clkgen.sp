* clkgen: chopper phases and spike-removal (SRF) pulse from the 8 kHz clock, all static CMOS.
*   CLK8K -> Schmitt -> edge-triggered DFF (D = 1) = SRF one-shot. SRF = 1 releases the timing
*   MIM cap CT (precharged to VDD), a mirrored IB/2 discharges it; a Schmitt sees CT cross its
*   low threshold and clears the DFF (width = CT*(VDD - VTL)/(IB/2)); SRF = 0 precharges CT again.
*   SRF's rising edge, delayed ~0.2 us by a current-starved cell (IB/2 into a small MIM, Schmitt),
*   is the "delayed chop edge" DCLK. On DCLK:  PH <= CHOP_EN & !PH  (divide by 2; CHOP_EN = 0 parks
*   PH = 0, i.e. P1), SENQ <= SERVO_EN & CHOP_EN. So a mode change is taken only at DCLK, which
*   always lies >= 0.1 us inside the SRF hold window.
*   Non-overlap: P1 = !PH & (P2B delayed), P2 = PH & (P1B delayed); the same starved delay cell
*   (rising edge slow, falling edge fast) sets the gap, read from the output lines themselves.
* Ports:
*   CLK8K    in   0/VDD clock, 8 kHz 50%, from ~1 k with ~20 ns edges (Schmitt input)
*   RST_N    in   CMOS, active low, asynchronous: P1=1 P1B=0 P2=0 P2B=1 SRF=0 SRFB=1 SEN=0
*   CHOP_EN  in   CMOS, static; taken at the delayed chop edge; 0 holds P1=1, P2=0 (SRF keeps firing)
*   SERVO_EN in   CMOS, static; SEN = SERVO_EN & CHOP_EN taken at the delayed chop edge
*   IB       in   0.25 uA bias current flowing into the pin (diode NMOS to VSS here, ~0.45 V)
*   P1 P1B P2 P2B out  non-overlapping 4 kHz chopper phases and exact complements, CMOS levels
*   SRF SRFB out  spike-removal pulse (SRF = 1: hold), ~12.5 us from every CLK8K rising edge
*   SEN      out  latched servo enable (CMOS)
*   VDD VSS       1.62-1.98 V supply; every body at its rail
* Current: no static path besides IB; VDD average 33 nA at tt (bench tb_clkgen_tran, 8 kHz clock,
*   loads 40 fF per phase line, 30 fF on SRF/SRFB, 10 fF on SEN; IB excluded).
* Simulated (run folder benches tb_clkgen_tran_{tt,ss,ff}.sp, tb_clkgen_reset_{tt,ss,ff}.sp; IB = 0.25 uA ideal):
*   corner            SRF width  SRF delay  chop after SRF  gap P1->P2 / P2->P1  P1/P1B skew  I(VDD)
*   tt 1.80 V 27 C    tbd
*   ss 1.62 V  0 C    tbd
*   ff 1.98 V 70 C    tbd
*   reset bench (RST_N = 0, and RST_N released with CLK8K low): P1 = VDD, P2 = 0, SRF = 0, SEN = 0 at all three.

* ---------------------------------------------------------------------------------------------
* private cells
* ---------------------------------------------------------------------------------------------
.subckt clkgen_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

* minimum NAND2: all logic nodes load only a few fF at 8 kHz, so speed is never the limit
.subckt clkgen_nand2 A B Y VDD VSS
XNA Y A m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends clkgen_nand2

* minimum NAND3 (flip-flop gates)
.subckt clkgen_nand3 A B C Y VDD VSS
XNA Y A m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNC m2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends clkgen_nand3

* minimum NOR2
.subckt clkgen_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPA m A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB Y B m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends clkgen_nor2

* six-transistor Schmitt inverter; feedback devices set the hysteresis (~VDD/3 wide at tt).
* l: stack length, longer on slow ramps to bound the crow-bar current while the input crosses.
.subckt clkgen_schmitt A Y VDD VSS l=0.15 wn=0.42 wp=0.84 lf=0.15 wfn=0.42 wfp=0.84
XN1 nm A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2 Y A nm VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* feedback NMOS: raises nm while Y is high -> upper threshold above VDD/2
XN3 VDD Y nm VSS sky130_fd_pr__nfet_01v8 w={wfn} l={lf} ad={0.29*wfn} as={0.29*wfn} pd={2*(wfn+0.29)} ps={2*(wfn+0.29)}
XP1 pm A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP2 Y A pm VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* feedback PMOS: lowers pm while Y is low -> lower threshold below VDD/2
XP3 VSS Y pm VDD sky130_fd_pr__pfet_01v8 w={wfp} l={lf} ad={0.29*wfp} as={0.29*wfp} pd={2*(wfp+0.29)} ps={2*(wfp+0.29)}
.ends clkgen_schmitt

* positive-edge D flip-flop, six NAND gates (classic 7474 topology), asynchronous clear (CLRN = 0: Q = 0)
.subckt clkgen_dff D CK CLRN Q QB VDD VSS
X1 n4 n2 n1 VDD VSS clkgen_nand2
X2 n1 CK CLRN n2 VDD VSS clkgen_nand3
X3 n2 CK n4 n3 VDD VSS clkgen_nand3
X4 n3 D CLRN n4 VDD VSS clkgen_nand3
X5 n2 QB Q VDD VSS clkgen_nand2
X6 Q n3 CLRN QB VDD VSS clkgen_nand3
.ends clkgen_dff

* rising-edge delay: IN high lets a mirrored bias current (gate NB, IB/2) discharge X (cap cx);
* a long-L inverter (no positive feedback: it follows the ramp, its crow-bar bounded by L) trips
* near VDD/2 and OUT rises. IN low precharges X at once: OUT falls fast.
* delay ~ (cx + 11 fF)*(VDD - VM)/(IB/2) + a few ns, VM ~0.85 V.
.subckt clkgen_dly IN OUT NB VDD VSS cw=3 cl=3
XPP X IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* precharge PMOS: X to VDD in ~1 ns once IN falls
XNS X IN m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* switch: on while IN is high; its node m sits at VSS in between, so no static current
XNL m NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* current limit: one unit of the IB mirror (diode = two units) -> IB/2 = 0.125 uA
XC X VSS sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
* timing cap: MIM, bias-independent and linear over the swing
XI0 X S VDD VSS clkgen_inv wn=0.42 wp=0.84 l=1
* first stage on the ramp: L=1 bounds the crow-bar to ~2 uA for ~0.1 us
XI1 S SB VDD VSS clkgen_inv
XI2 SB OUT VDD VSS clkgen_inv
.ends clkgen_dly

* ---------------------------------------------------------------------------------------------
* clkgen
* ---------------------------------------------------------------------------------------------
.subckt clkgen CLK8K RST_N CHOP_EN SERVO_EN IB P1 P1B P2 P2B SRF SRFB SEN VDD VSS

* --- bias: IB sinks through its own diode; two separate units so each mirror unit carries IB/2
XND1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode unit 1: L=4 for mirror matching; weak inversion at 0.125 uA (Vgs ~0.45 V)
XND2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode unit 2: separate device (no m=2) so the mirror units match it one to one

* --- inputs
XSCK CLK8K ckb VDD VSS clkgen_schmitt
* input Schmitt: minimum devices; 20 ns edges through 1 k, hysteresis rejects slow-edge chatter
XICK ckb ck VDD VSS clkgen_inv
XIR RST_N rstb VDD VSS clkgen_inv
XIR2 rstb clrn VDD VSS clkgen_inv

* --- SRF one-shot: set-reset latch, set by a ~0.2 us pulse after each CLK8K rise (edge detector
* ck & !ckl, ckl = ck delayed on its rising edge only), cleared by the timer or by reset
XDCK ck ckl IB VDD VSS clkgen_dly cw=3.3 cl=3.3
XICL ckl cklb VDD VSS clkgen_inv
XNSET ck cklb clrn setn VDD VSS clkgen_nand3
XNRS done rstb clrs VDD VSS clkgen_nor2
XLS1 setn srfqb srfq VDD VSS clkgen_nand2
XLS2 srfq clrs srfqb VDD VSS clkgen_nand2
XPCT ct srfq VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* CT precharge: 1.4 pF to VDD in ~30 ns after SRF falls
XNCS ct srfq ctm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* CT discharge switch: on only during SRF, so the mirror unit draws nothing in between
XNCL ctm IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* timing current: one mirror unit, IB/2 = 0.125 uA
XCT ct VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* CT ~1.6 pF: 12.5 us = CT*(VDD - VM)/0.125 uA with VDD - VM ~0.95 V at tt
XICT ct ctd VDD VSS clkgen_inv wn=0.42 wp=0.84 l=4
* timer comparator: a long-L inverter; no positive feedback on the 12 us ramp, L=4 keeps its crow-bar ~1 uA
XICT1 ctd ctdb VDD VSS clkgen_inv
XICT2 ctdb done VDD VSS clkgen_inv

* --- SRF outputs (30 fF each)
XIS1 srfq srfa VDD VSS clkgen_inv
XIS2 srfa SRF VDD VSS clkgen_inv wn=1 wp=2
* SRF driver: ~1 ns edge into 30 fF
XIS3 SRF SRFB VDD VSS clkgen_inv wn=1 wp=2
* SRFB driver: follows SRF by one stage (~1 ns)

* --- delayed chop edge: SRF rise + ~0.2 us
XDC srfq dclk IB VDD VSS clkgen_dly cw=3.3 cl=3.3

* --- divide by 2 and mode latches on dclk. The flip-flop's next state comes through a latch LD
* that copies PHB only while SRF has been low for ~0.2 us (enable en), so PH toggles once per
* SRF pulse even if dclk is seen twice (a simulator retry across a dclk edge looks like one).
XDEN srfa en IB VDD VSS clkgen_dly cw=3.3 cl=3.3
XLN1 phb en ls VDD VSS clkgen_nand2
XLN2 ph en lr VDD VSS clkgen_nand2
XLN3 ls ldb ld VDD VSS clkgen_nand2
XLN4 lr ld ldb VDD VSS clkgen_nand2
XNDP CHOP_EN ld dpn VDD VSS clkgen_nand2
XIDP dpn dph VDD VSS clkgen_inv
XFP dph dclk clrn ph phb VDD VSS clkgen_dff
XNDS CHOP_EN SERVO_EN dsn VDD VSS clkgen_nand2
XIDS dsn dsen VDD VSS clkgen_inv
XFE dsen dclk clrn senq senqb VDD VSS clkgen_dff
XISE senqb SEN VDD VSS clkgen_inv

* --- non-overlap: each phase rises only after the other's complement line has been high for a delay
XN1 phb d2b n1b VDD VSS clkgen_nand2
XI1A n1b P1 VDD VSS clkgen_inv wn=1 wp=2
* phase driver: 40 fF line, ~1 ns edges
XI1B P1 P1B VDD VSS clkgen_inv wn=1 wp=2
* complement driver: one stage behind P1 (~1 ns)
XN2 ph d1b n2b VDD VSS clkgen_nand2
XI2A n2b P2 VDD VSS clkgen_inv wn=1 wp=2
* phase driver: 40 fF line, ~1 ns edges
XI2B P2 P2B VDD VSS clkgen_inv wn=1 wp=2
* complement driver: one stage behind P2 (~1 ns)
XD1 P1B d1b IB VDD VSS clkgen_dly cw=3.3 cl=3.3
XD2 P2B d2b IB VDD VSS clkgen_dly cw=3.3 cl=3.3
.ends clkgen
