* clkgen: chopper phases and spike-removal (SRF) pulse from the 8 kHz clock, static CMOS written out as transistors.
* Built so that no state hangs on a nanosecond pulse: the SRF pulse is combinational and the only state is two
* master-slave flip-flops clocked once per period.
*   CLK8K -> Schmitt -> ck.
*   SRF  = ck AND NOT y12 AND RST_N, where y12 is ck delayed on its rising edge by ~12.5 us (a MIM discharged by IB/2,
*          read by a long-L Schmitt) and released at once when ck falls: SRF rises a few ns after each CLK8K rising
*          edge and lasts the delay. SRFB its complement.
*   dclk = ck delayed on its rising edge by ~0.2 us (the delayed chop edge). On dclk:
*          PH  <= CHOP_EN AND NOT PH      (divide by two; CHOP_EN = 0 parks PH = 0, i.e. P1)
*          SEN <= SERVO_EN AND CHOP_EN
*          so a mode change is taken only at dclk, ~0.2 us inside the SRF hold window.
*   Non-overlap: P1 = NOT PH AND d2, P2 = PH AND d1, where d1 (d2) is P1B (P2B) delayed on its rising edge by ~0.2 us:
*          a phase rises only after the other has been low for the delay.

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

* positive-edge master-slave D flip-flop, transmission gates, asynchronous reset R (active high: Q = 0).
* Master transparent while CK is low, slave while CK is high; NOR gates carry the reset. Each storage node carries a
* 200 fF MIM and a weak keeper (L=8), so the held state regenerates only over ~1 us: a latch whose own time
* constant is far below the simulator's time step near an edge can be solved into its other state before its
* clock arrives (seen with minimum-size latches and a 2 us largest step); this one cannot.
.subckt clkgen_dff D CK R Q QB VDD VSS
XICB CK ckb VDD VSS clkgen_inv
XICI ckb cki VDD VSS clkgen_inv
* master: D -> m while CK low
XTN1 D ckb m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP1 D cki m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNM m R mb VDD VSS clkgen_nor2
XIM mb mf VDD VSS clkgen_inv l=8
* keeper: L=8, weak, so the write through the minimum gate wins at once
XTN2 mf cki m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP2 mf ckb m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCM m VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* storage capacitor, 200 fF: written in ~2 ns through the transmission gate, regenerates over ~1 us through the keeper
* slave: mb -> s while CK high; Q = NOR(s, R) = NOT s = D
XTN3 mb cki s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP3 mb ckb s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNS s R Q VDD VSS clkgen_nor2
XIS Q sf VDD VSS clkgen_inv l=8
* keeper: L=8, as in the master
XTN4 sf ckb s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP4 sf cki s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS s VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* storage capacitor, as in the master
XIQ Q QB VDD VSS clkgen_inv
.ends clkgen_dff

* rising-edge delay: IN high lets a mirrored bias current (gate NB, IB/2) discharge X (MIM cw x cl);
* X, the timing node, is also a port (a few gates read it directly, held by its cap). A long-L inverter (no positive feedback: it follows the ramp, its crow-bar bounded by L) trips
* near VDD/2 and OUT rises. IN low precharges X at once: OUT falls fast.
* delay ~ (cx + 11 fF)*(VDD - VM)/(IB/2) + a few ns, VM ~0.85 V.
.subckt clkgen_dly IN OUT X NB VDD VSS cw=3 cl=3 lp=0.15
XPP X IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l={lp} ad=0.244 as=0.244 pd=2.26 ps=2.26
* precharge PMOS: X to VDD in ~1 ns once IN falls (lp=0.15); lp=8 where X must stay low for a while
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

* long rising-edge delay for the SRF width: IN high lets IB/2 discharge the MIM X (precharged to VDD while IN is
* low); a long-L Schmitt reads X, so OUT rises once X falls below its low threshold:
* delay = C_X (VDD - V_TL) / (IB/2) ~ 1.15 pF x 1.35 V / 0.125 uA ~ 12.5 us at tt. IN low precharges X in ~0.2 us.
.subckt clkgen_dlys IN OUT NB VDD VSS cw=23.9 cl=23.9
XPP X IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* precharge: L=1 (~10 uA): X back at VDD well inside the 62.5 us low half of the clock
XNS X IN m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* switch: on while IN is high, so the mirror unit draws nothing in between
XNL m NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* timing current: one unit of the IB mirror (diode = two units) -> IB/2 = 0.125 uA
XC X VSS sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
* timing capacitor: MIM, linear over the swing
XSC X S VDD VSS clkgen_schmitt l=4 lf=4
* Schmitt with L=4 stack and feedback: its crow-bar on the slow ramp is a few uA for ~1 us; hysteresis gives clean edges
XI1 S SB VDD VSS clkgen_inv
XI2 SB OUT VDD VSS clkgen_inv
.ends clkgen_dlys

* ---------------------------------------------------------------------------------------------
* clkgen
* ---------------------------------------------------------------------------------------------
.subckt clkgen CLK8K RST_N CHOP_EN SERVO_EN IB P1 P1B P2 P2B SRF SRFB SEN VDD VSS
* --- bias: IB sinks through two separate diode units, so each mirror unit carries IB/2
XND1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode unit 1: L=4 for mirror matching; weak inversion at 0.125 uA (Vgs ~0.51-0.59 V over corners)
XND2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode unit 2: a separate device (no m=2) so the mirror units match it one to one
* --- inputs
XSCK CLK8K ckb VDD VSS clkgen_schmitt
* input Schmitt: minimum devices; 20 ns edges through 1 kOhm, hysteresis rejects slow-edge chatter
XICK ckb ck VDD VSS clkgen_inv
XIR RST_N rst VDD VSS clkgen_inv
* --- SRF: ck AND NOT(ck delayed ~12.5 us on its rising edge) AND RST_N
XD12 ck y12 IB VDD VSS clkgen_dlys
XIY y12 y12b VDD VSS clkgen_inv
XNS ck y12b RST_N srfn VDD VSS clkgen_nand3
XIS1 srfn SRF VDD VSS clkgen_inv wn=1 wp=2
* SRF driver: ~1 ns edge into the two switch gates and their wire (~30 fF)
XIS2 SRF SRFB VDD VSS clkgen_inv wn=1 wp=2
* SRFB driver: one stage behind SRF
* --- delayed chop edge: ck + ~0.2 us
XDC ck dclk dclkx IB VDD VSS clkgen_dly cw=3.3 cl=3.3
* 3.3 x 3.3 um MIM (~22 fF) + ~11 fF of gate at IB/2: ~0.2 us, >= 0.1 us at every corner
* --- divide by two and the servo enable, both on dclk
XNDP CHOP_EN phb dpn VDD VSS clkgen_nand2
XIDP dpn dph VDD VSS clkgen_inv
XFP dph dclk rst ph phb VDD VSS clkgen_dff
XNDS CHOP_EN SERVO_EN dsn VDD VSS clkgen_nand2
XIDS dsn dsen VDD VSS clkgen_inv
XFE dsen dclk rst senq senqb VDD VSS clkgen_dff
XISE senqb SEN VDD VSS clkgen_inv
* --- non-overlap: a phase rises only after the other's complement has been high for ~0.2 us
XD1 P1B d1 d1x IB VDD VSS clkgen_dly cw=3.3 cl=3.3
XD2 P2B d2 d2x IB VDD VSS clkgen_dly cw=3.3 cl=3.3
XN1 phb d2 n1b VDD VSS clkgen_nand2
XI1A n1b P1 VDD VSS clkgen_inv wn=1 wp=2
* phase driver: ~1 ns edges into its line (three choppers, ~50 fF)
XI1B P1 P1B VDD VSS clkgen_inv wn=1 wp=2
* complement driver: one stage behind P1 (~1 ns)
XN2 ph d1 n2b VDD VSS clkgen_nand2
XI2A n2b P2 VDD VSS clkgen_inv wn=1 wp=2
XI2B P2 P2B VDD VSS clkgen_inv wn=1 wp=2
.ends clkgen
