* servo_gm2: class-AB transconductor of the DC servo, Vc = V(CSP)-V(CSN) to a differential current.
* Each input drives a flipped-voltage-follower node X (X = input - Vgs(M1), M1 at a fixed 0.2 uA); R2 sits
* between the two X nodes, so its current is Vc/R2. The follower loop (M1 -> Y -> level shift MF -> B) drives X
* through one push-pull unit (PMOS push MPX, NMOS pull MNX); the same gates drive two equal units at the output, so
* each output carries twice its X pair's net current, +-2 Vc/R2. The halved replica keeps the servo current from
* being drawn twice from VDD. MNSX returns M1's current at X, so push = pull at rest.
* Class AB: pull gate B and push-control gate K form a translinear loop, Vgs(MNX) + Vgs(MNPC) = Vgs(D1) + Vgs(D2);
* the push control is limited by MNF's 0.2 uA.
* Every current that enters X outside the loop reaches the outputs doubled and unchopped (the feedback chopper sits
* after this block), so the follower M1, the Y source MPT and the X return MNSX set the in-band noise: M1 is a
* large device, MPT and MNSX are long devices over res_high_po. The follower loop's gain grows ~50x with the
* class-AB current, so its crossover moves from ~10 kHz at rest to ~1 MHz at full current, where M1's gate
* capacitance at X makes a pole; the 39 pF at Y with a small series resistor and the long level shift MF keep the
* margin there, and M1 cannot grow further without it.
* VDD current at Vc = 0 about 1.5 uA (tt, DC sweep less servo_gm1's share), drawn with SEN low as well: the follower
* loops and the class-AB bias run while the servo is off and SEN cuts only the output legs, so nothing starts up at
* enable (a cold start sourced ~20 uA of common mode into the core for ~4 us).
.subckt servo_gm2 CSP CSN IOP ION SEN IB VDD VSS
XCORE CSP CSN IOP ION YP YN YP YN SEN IB VDD VSS servo_gm2_core
.ends servo_gm2

* core with each follower loop's level-shift gate (GFP/GFN) on its own port, so a bench can break that loop
* between Y and the gate; servo_gm2 ties them
.subckt servo_gm2_core CSP CSN IOP ION YP YN GFP GFN SEN IB VDD VSS
* ENABLE
XMPW SW SEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ SEN low: output legs cut at once
XMNW SW SEN SWS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNWL SWS IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one 50 nA unit: SW falls over ~0.5 us, so the legs join gently

* BIAS
XMNB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, 5 units of 1/4 (50 nA each): equal W for exact ratios (W bins do not scale)
XMNB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB5 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPB1 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 uA feed of the PMOS reference
XMNPB2 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS reference diode, 2 units of 1/4
XMPB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRANSLINEAR REFERENCE: K = Vgs(D2) + Vgs(D1) at 50 nA
XMPS K PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 K K KM VSS sky130_fd_pr__nfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ replica of MNPC; W sets the rest current, ~40 nA a unit at fast
XD1 KM KM VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ replica of the pull unit

* REFERENCES OF THE QUIET SOURCES
* The same devices and resistors as MPT and MNSX at the same 0.2 uA. The reference noise is common to both halves,
* so it moves X+ and X- together and leaves the differential current alone.
XMNYF1 PYL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, 0.2 uA
XMNYF2 PYL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNYF3 PYL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNYF4 PYL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPYL PYL PYL PYS VDD sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.6 ps=200.6 $ matches MPT
XRPYL VDD PYS VSS sky130_fd_pr__res_high_po w=0.69 l=500 $ matches RPT
XMPXF1 NXL PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, 0.2 uA
XMPXF2 NXL PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPXF3 NXL PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPXF4 NXL PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNXL NXL NXL NXS VSS sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ matches MNSX
XRNXL NXS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=1500 $ matches RNSX

* HALVES; R2 between their X nodes sets Gm2
XHP CSP IOP XP YP GFP SW IB PB K PYL NXL VDD VSS servo_gm2_half
XHN CSN ION XN YN GFN SW IB PB K PYL NXL VDD VSS servo_gm2_half
XR2 XP XN VSS sky130_fd_pr__res_high_po w=0.69 l=248 $ ~128 kOhm: Gm2 = 2/R2 ~ 15.6 uS at the outputs
.ends servo_gm2_core

* one half: input IN, output OUT, follower node X
.subckt servo_gm2_half IN OUT X Y G SW IB PB K PYL NXL VDD VSS
* FOLLOWER
* W/L 6 keeps Vgs(M1) large enough that the push side's M1 keeps ~0.1 V of Vds at fast with the pins at 1.2 V;
* a wider M1 at the same area left it in triode there, and Vc's common mode then leaked into the output current
XM1_0 Y IN X VSS sky130_fd_pr__nfet_01v8 w=25 l=16 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 4 x 400 um^2: flicker at 10 Hz
XM1_1 Y IN X VSS sky130_fd_pr__nfet_01v8 w=25 l=16 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1_2 Y IN X VSS sky130_fd_pr__nfet_01v8 w=25 l=16 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1_3 Y IN X VSS sky130_fd_pr__nfet_01v8 w=25 l=16 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPT Y PYL YS VDD sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.6 ps=200.6 $ 0.2 uA into Y; long for flicker
XRPT VDD YS VSS sky130_fd_pr__res_high_po w=0.69 l=500 $ ~260 kOhm; only ~50 mV, because the pull side's Y sits ~0.15 V below VDD at slow
XMNSX X NXL XS VSS sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ returns M1's 0.2 uA at X
XRNSX XS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=1500 $ ~0.8 MOhm, 0.15 V: MNSX's flicker divided by ~5
XRZ Y YC VSS sky130_fd_pr__res_high_po w=0.35 l=15 $ ~15 kOhm, zero near the full-current crossover
XCY YC VSS sky130_fd_pr__cap_mim_m3_1 w=140 l=140 $ ~39 pF, the follower loop's dominant pole

* LEVEL SHIFT
XMF VDD G B VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Y -> B; long, so its Vgs holds the push side's M1 out of triode at fast
XMNF1 B IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, 0.2 uA: the push-control limit
XMNF2 B IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF3 B IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF4 B IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PUSH CONTROL
XMNPC A K B VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Vgs(MNPC) = K - B (translinear with D1, D2)
XMPD A A VDD_D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ push mirror diode, narrow for a large mirror ratio
XRPD VDD VDD_D VSS sky130_fd_pr__res_high_po w=0.35 l=856 $ diode degeneration scaled to RPX by the mirror ratio

* X PAIR, ONE UNIT
XMPX X A VDD_X VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ push; small gate for the loop at full current
XRPX VDD VDD_X VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ units track at unequal Vds
XMNX X B VSS_X VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pull; 32 um^2 for its flicker at rest
XRNX VSS_X VSS VSS sky130_fd_pr__res_high_po w=0.69 l=40

* OUTPUT PAIR, TWO UNITS
XMPO1 OP A VDD_O1 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRPO1 VDD VDD_O1 VSS sky130_fd_pr__res_high_po w=0.69 l=20
XMPO2 OP A VDD_O2 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRPO2 VDD VDD_O2 VSS sky130_fd_pr__res_high_po w=0.69 l=20
XMNO1 ON B VSS_O1 VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRNO1 VSS_O1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=40
XMNO2 ON B VSS_O2 VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRNO2 VSS_O2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=40

* ENABLE SWITCHES
XMPSO OP SW OUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ~3 kOhm at slow; L=0.25 because at L=0.15 it leaks ~2 nA into the S nodes at fast with SEN low
XMNSO OUT SW ON VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS too (an NMOS would not turn on at OUT ~1.4 V at slow), so the charges cancel
.ends servo_gm2_half
