* servo_gm2: class-AB transconductor of the DC servo, Vc = V(CSP)-V(CSN) to a differential current.
* Each input drives a flipped-voltage-follower node X (X = input - Vgs(M1), M1 at a fixed 0.2 uA); R2 sits
* between the two X nodes, so its current is Vc/R2. The follower loop (M1 -> Y -> level shift MF -> B) drives X
* through one push-pull unit (PMOS push MPX, NMOS pull MNX); the same gates drive two equal units at the output, so
* each output carries twice its X pair's net current, +-2 Vc/R2. The halved replica keeps the servo current from
* being drawn twice from VDD. MNSX returns M1's current at X, so push = pull at rest.
* Class AB: pull gate B and push-control gate K form a translinear loop, Vgs(MNX) + Vgs(MNPC) = Vgs(D1) + Vgs(D2);
* the push control is limited by MNF's 0.2 uA.
* The follower loop's gain grows with the class-AB current (the pull or push gm), so Y carries CY with a series
* resistor RZ: the zero keeps the margin at full current, where the crossover moves from ~55 kHz to 1.5-11 MHz.
* VDD current at Vc = 0 about 1.1 uA (tt, DC sweep less servo_gm1's share), drawn with SEN low as well: the follower
* loops and the class-AB bias run while the servo is off and SEN cuts only the output legs, so nothing starts up at
* enable (a cold start sourced ~20 uA of common mode into the core for ~4 us).
.subckt servo_gm2 CSP CSN IOP ION SEN IB VDD VSS
XCORE CSP CSN IOP ION YP YN YP YN SEN IB VDD VSS servo_gm2_core
.ends servo_gm2

* core with each follower loop's level-shift gate (GFP/GFN) on its own port, so a bench can break that loop
* between Y and the gate; servo_gm2 ties them
.subckt servo_gm2_core CSP CSN IOP ION YP YN GFP GFN SEN IB VDD VSS
* ---- enable: SW = not SEN, falling slowly
XMPW SW SEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ SEN low: output legs cut at once
XMNW SW SEN SWS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch; the current limit below sets the edge
XMNWL SWS IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one 50 nA unit: SW falls over ~0.5 us, so the legs join gently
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
* translinear reference of the class-AB loop: K = Vgs(D2) + Vgs(D1) at Is = 50 nA
XMPS K PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Is = 50 nA, 1 unit
XD2 K K KM VSS sky130_fd_pr__nfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ replica of MNPC; W sets the rest current, ~40 nA a unit at fast (at W=24 servo_noise rose there once the enable no longer leaked into A and B)
XD1 KM KM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of the pull unit
* ---- two identical halves; R2 between their X nodes sets Gm2
XHP CSP IOP XP YP GFP SW IB PB K VDD VSS servo_gm2_half
XHN CSN ION XN YN GFN SW IB PB K VDD VSS servo_gm2_half
XR2 XP XN VSS sky130_fd_pr__res_high_po w=0.69 l=248 $ ~128 kOhm: Gm2 = 2/R2 ~ 14 uS at the outputs
.ends servo_gm2_core

* one half: input IN, output OUT, follower node X
.subckt servo_gm2_half IN OUT X Y G SW IB PB K VDD VSS
* FOLLOWER
XM1 Y IN X VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, weak inversion at 0.2 uA; small for the loop's speed (its flicker is the open servo_noise row)
XMPT1 Y PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units of 50 nA: I1 = 0.2 uA into Y
XMPT2 Y PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT3 Y PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT4 Y PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSX1 X IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units: return M1's 0.2 uA at X, so push = pull at rest
XMNSX2 X IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSX3 X IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSX4 X IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRZ Y YC VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ ~140 kOhm, zero near the full-current crossover
XCY YC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ~1.8 pF

* LEVEL SHIFT
XMF VDD G B VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level shift Y -> B; W/L 1/4 for a large Vgs, which keeps the pull side's Y in range at slow
XMNF1 B IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, 0.2 uA: the push-control limit (below it the push starved at 2.2 uA)
XMNF2 B IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF3 B IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF4 B IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PUSH CONTROL
XMNPC A K B VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ push control: Vgs(MNPC) = K - B (translinear with D1, D2)
XMPD A A VDD_D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ push mirror diode, narrow for a large mirror ratio to the 20/1 push units
XRPD VDD VDD_D VSS sky130_fd_pr__res_high_po w=0.35 l=856 $ diode degeneration scaled to RPX by the mirror ratio

* X PAIR, ONE UNIT
XMPX X A VDD_X VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ push, one unit: small gate for the follower loop's speed
XRPX VDD VDD_X VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ push degeneration: units track at unequal Vds
XMNX X B VSS_X VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pull, one unit
XRNX VSS_X VSS VSS sky130_fd_pr__res_high_po w=0.69 l=40 $ pull degeneration, twice the push's (the NMOS has more gm)

* OUTPUT PAIR, TWO UNITS
* copies of the X unit: the output carries twice the X pair's current, so the servo current is drawn once
XMPO1 OP A VDD_O1 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRPO1 VDD VDD_O1 VSS sky130_fd_pr__res_high_po w=0.69 l=20
XMPO2 OP A VDD_O2 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRPO2 VDD VDD_O2 VSS sky130_fd_pr__res_high_po w=0.69 l=20
XMNO1 ON B VSS_O1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRNO1 VSS_O1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=40
XMNO2 ON B VSS_O2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRNO2 VSS_O2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=40

* ENABLE
XMPSO OP SW OUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ push leg switch, ~3 kOhm at slow; L=0.25 because at L=0.15 it leaks ~2 nA into the S nodes at fast with SEN low
XMNSO OUT SW ON VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pull leg switch, PMOS too (an NMOS would not turn on at OUT ~1.4 V at slow); as XMPSO, so their charges cancel
.ends servo_gm2_half
