* servo_gm2: class-AB transconductor of the DC servo, Vc = V(CSP)-V(CSN) to a differential current.
* Each input drives a flipped-voltage-follower node X (X = input - Vgs(M1), M1 at a fixed 0.2 uA); R2 sits
* between the two X nodes, so its current is Vc/R2 and Gm2 ~ 1/R2 tracks res_high_po.
* The follower loop (M1 -> Y -> level shift MF -> B) drives X through a push-pull pair (PMOS push MPX, NMOS pull
* MNX); the same gates drive an identical output pair (MPO, MNO), so each output's net current equals its X
* pair's net current = +/-Vc/R2. MNSX returns M1's current at X, so push = pull at rest.
* Class AB: pull gate B and push-control gate K form a translinear loop, Vgs(MNX) + Vgs(MNPC) = Vgs(D1) + Vgs(D2),
* so pull*push stays constant (~0.06 uA each at rest); the push control is limited by MF's 0.1 uA, i.e. ~10 uA.
* Input window: the pins must stay within about 0.55-0.65 V (low pin) and 1.25-1.6 V (high pin); servo_gm1
* holds the higher pin at 1.20-1.39 V, so Vc = +/-0.5 V is inside at every corner.
* Ports:
*   CSP, CSN  in   servo capacitor pins (higher pin at servo_gm1's level, 1.2-1.4 V), Vc up to +/-0.6 V
*   IOP, ION  out  current out of IOP = current into ION = Gm2*Vc (Vc > 0 sources from IOP); nodes 1.05-1.45 V
*   SEN       in   CMOS level, 1 = enabled, 0 = push and pull gates off (outputs high impedance)
*   IB        in   0.25 uA into the pin (bias block), sunk by the diode MNB
*   VDD, VSS  supplies
* Current from VDD (excluding IB), Vc = 0: 1.19 uA tt, 1.14 uA ss, 1.20 uA ff; 0.55-0.58 uA with SEN = 0.
* Simulated (ngspice 45; tt 1.8 V 27 C, ss 1.62 V 0 C, ff 1.98 V 70 C; pins as servo_gm1 holds them):
*   bench        what                                              tt          ss          ff
*   gm2_dc       Gm2 at Vc = 0 (outputs at 1.2 / 1.45 V)            14.1/14.2   14.5/14.6   13.4/13.5 uS
*   gm2_dc       incremental Gm2 at +/-5.6 uA (Vc ~ +/-0.40 V)      13.8-14.1   10.9-11.3   13.1-13.5 uS
*   gm2_dc       output at Vc = +/-0.5 V (1.45 V)                   6.9-7.2     6.4-6.5     6.6-6.9 uA
*   gm2_dc       IOP+ION, |Vc| <= 0.5 V (1.45 V); at |Vc| = 0.6 V   -0.24/-0.33 -0.16/-0.11 -0.27/-1.25 uA
*   gm2_off      SEN = 0 leakage, Vc = +/-0.6 V, outputs 1.05/1.45 V 5 pA        1.6 pA      67 pA
*   gm2_noise    output current noise, IOP into 1.2 V: 10 Hz / 1 kHz  27 / 3.9    27 / 3.9    27 / 3.9 pA/rtHz
*                (target 1 pA/rtHz at 10 Hz not met: M1 flicker ~11 pA a side, bias mirror flicker ~20 pA)
*   gm2_step     Vc step 0.3 / 0.45 V: overshoot, settles < 100 us    13% / 1%    2% / 6%     17% / 5%
*   servo_pair_tran  gm1 + C_S + gm2, +1 mV on gm1: dVc/dt = Gm1*1mV/1uF and the right IOP sign at all corners
.subckt servo_gm2 CSP CSN IOP ION SEN IB VDD VSS
* ---- enable: SENB = not SEN
XMPI SENB SEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, static
XMNI SENB SEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, static
* ---- bias: IB (0.25 uA) into diode MNB, copies by W at equal L
XMNB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, 5 units of 1/4 (50 nA each): equal W for exact ratios (W bins do not scale)
XMNB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMNB3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMNB4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMNB5 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMNPB1 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units: 0.1 uA feed of the PMOS reference
XMNPB2 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units: 0.1 uA feed of the PMOS reference
XMPB1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS reference diode, 2 units of 1/4
XMPB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS reference diode, 2 units of 1/4
* translinear reference of the class-AB loop: K = Vgs(D2) + Vgs(D1) at Is = 20 nA
XMPS K PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Is = 50 nA, 1 unit
XD2 K K KM VSS sky130_fd_pr__nfet_01v8 w=34 l=2 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ replica of MNPC; W sets the rest current
XD1 KM KM VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ replica of the pull devices (W=40)
XMNSK K SENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ SEN=0: K to VSS
* ---- two identical halves; R2 between their X nodes sets Gm2
XHP CSP IOP XP SEN SENB IB PB K VDD VSS servo_gm2_half
XHN CSN ION XN SEN SENB IB PB K VDD VSS servo_gm2_half
XR2 XP XN VSS sky130_fd_pr__res_high_po w=0.69 l=124 $ R2 ~ 64 k with the follower loops: Gm2 ~ 14 uS, 5.6 uA at Vc ~ 0.4 V
.ends servo_gm2

* one half: input IN, output OUT, follower node X
.subckt servo_gm2_half IN OUT X SEN SENB IB PB K VDD VSS
XM1 Y IN X VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower; 80 um^2 for flicker; weak inversion at 0.2 uA
XMPT1 Y PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I1 = 0.2 uA into Y, 4 units
XMPT2 Y PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I1 = 0.2 uA into Y, 4 units
XMPT3 Y PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I1 = 0.2 uA into Y, 4 units
XMPT4 Y PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I1 = 0.2 uA into Y, 4 units
XMNSX1 X IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units: returns M1's 0.2 uA at X, so push = pull at rest
XMNSX2 X IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units: returns M1's 0.2 uA at X, so push = pull at rest
XMNSX3 X IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units: returns M1's 0.2 uA at X, so push = pull at rest
XMNSX4 X IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units: returns M1's 0.2 uA at X, so push = pull at rest
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ ~5 pF: dominant pole of the follower loop (below the B-node pole)
XMF VDD Y B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ level shift Y -> B; small W/L for a large Vgs: keeps M1 saturated at full push
XMNF1 B IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units, 0.1 uA: limits the push control to 0.1 uA (push max 10 uA)
XMNF2 B IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units, 0.1 uA: limits the push control to 0.1 uA (push max 10 uA)
XMNPC A K B VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ push control: Vgs(MNPC) = K - B (translinear)
XMPD A A VDD_D VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ push mirror input, 1:100 to MPX/MPO
XRPD VDD VDD_D VSS sky130_fd_pr__res_high_po w=0.35 l=535 $ 500 k: same 30 mV drop at 60 nA as 5 k at 6 uA
* X pair (closes the follower loop) and output pair (copy), equal devices with equal degeneration
XMPX X A VDD_X VDD sky130_fd_pr__pfet_01v8 w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58 $ push, 6-8 uA with Vsd ~0.15 V
XRPX VDD VDD_X VSS sky130_fd_pr__res_high_po w=2.85 l=42 $ 5 k degeneration (30 mV at 6 uA)
XMNX X B VSS_X VSS sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ pull, 6-8 uA
XRNX VSS_X VSS VSS sky130_fd_pr__res_high_po w=2.85 l=127 $ 15 k: raises ro so the copy tracks at other Vds; 90 mV at 6 uA
XMPO OUT A VDD_O VDD sky130_fd_pr__pfet_01v8 w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58 $ output push, copy of MPX
XRPO VDD VDD_O VSS sky130_fd_pr__res_high_po w=2.85 l=42 $ 5 k, as XRPX
XMNO OUT B VSS_O VSS sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ output pull, copy of MNX
XRNO VSS_O VSS VSS sky130_fd_pr__res_high_po w=2.85 l=127 $ 15 k, as XRNX
* enable: SEN=0 pulls A to VDD and B to VSS (push and pull off)
XMPSA A SEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ SEN=0: push off
XMNSB B SENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ SEN=0: pull off
XMNSY Y SENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ SEN=0: Y low, so MF does not feed the B switch
.ends servo_gm2_half
