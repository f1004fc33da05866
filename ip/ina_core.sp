* ina_core: current-feedback instrumentation amplifier core, gain 1 + RL2/RL1 = 10 at the middle trim code.
* Technique after Joshi et al., "Low-power low-noise analog signal conditioning chip with on-chip drivers for
* healthcare applications" (Microelectronics Journal 43, 2012), section 3.1 and its Fig. 4: compound weak-inversion
* PMOS inputs with Vds-holding devices, NMOS voltage-feedback devices, cascoded tails, internal common-mode feedback.
*
* Per side (shown for +):
*   VDD -R- PS+ (degenerated PMOS source, ~7 uA) -> S+ = source of input MI+ (W=1000, L=0.18, own n-well tied to S+)
*   MI+ drain D+ -> Vds-holding PMOS MH+ (gate VH+ = G+ - Vgs(follower), so D+ follows G+) -> X+ (high-Z node, Cc)
*   X+ <- cascoded NMOS tail (NT+ under cascode NC+; NT gate VCM from the CMFB amplifier)
*   X+ drives the gate of NMOS voltage-feedback device MF+, whose drain FPD+ sinks the string current at F+.
* The loop holds S+ at G+ plus a fixed Vsg, so Vin/RL1 flows through RL1 and on through RL2/2: the taps read
* (1 + 2 R_tap/RL1) Vin, where R_tap is the resistance from S to the chosen tap.
*
* Gain string (all one res_high_po unit RU = 1.25 kOhm, w=2.85 l=9.7, so every ratio is a ratio of like units):
*   FP - [tap string: 31 RU in series, 32 taps TP0..TP31, shunted end to end by 6 RU] - 0.5 RU (2 RU in parallel)
*      - 33 RU - SP - [RL1 = 4 RU - SC - 4 RU] - SN - 33 RU - 0.5 RU - [tap string ...] - FN
*   RL1 = 8 RU = 10 kOhm; string span per side = (6 || 31) RU = 5.03 RU = 6.28 kOhm, step 0.162 RU = 203 Ohm.
*   R_tap(k) = 33.5 RU + k * 0.162 RU (k = 0 at the S end of the tap string ... 31 at the F end).
*   Gain(k) = 1 + 2 R_tap/RL1 = 9.375 + 0.0405 k: 9.38 (k=0) .. 10.02 (k=16) .. 10.63 (k=31); LSB 0.41 % of gain.
*
* Common-mode feedback (design review R1): F_cm = S_cm - dV. S_cm is the RL1 centre tap SC. F_cm is sensed by two
* 360 kOhm units from FP and FN to FC (the IREF port's node); IREF (0.75 uA from the bias block) flows into FC, so V(FC) = F_cm + dV with
* dV = IREF * 180 kOhm = 0.135 V. The CMFB amplifier (5-transistor OTA, NMOS pair, FC against SC) sets the gate VCM
* of the NM tail halves so that V(FC) = V(SC). Current in each RL2 half: dV / (RL2/2 + span) ~ 2.8 uA at every corner.
* Currents through the sense units land in the F nodes and are sunk by MF: they do not pass through RL2, so they
* do not move the gain.
*
* Ports:
*   GP GN    gates of the input devices (from the input chopper), common mode 0.7 V
*   SP SN    source nodes (ends of RL1): the servo's chopped current enters here
*   FP FN    far ends of the gain string (connect to FPD FND at the level above: a loop-break port pair)
*   FPD FND  drains of the voltage-feedback devices MF
*   TP0..TP31, TN0..TN31   trim taps (to trim_tap; no DC current may be drawn)
*   IBN      1 uA into the core (NMOS reference: tails, cascode, CMFB tail, Vds-hold replica sinks)
*   IBP      1 uA drawn out of the core (PMOS reference for the source-side sources)
*   IREF     0.75 uA into the core (CMFB offset dV)
*   VDD VSS
* VDD current (tt): 2 x 7 uA (source-side sources) + 1 uA (Vds-hold replicas) + 0.125 uA (CMFB OTA) + 1 uA (IBP
* reference) = ~16 uA; see doc/operating-point.md for the run that measured it.
.subckt ina_core GP GN SP SN FP FN FPD FND
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15
+ TP16 TP17 TP18 TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15
+ TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31
+ IBN IBP IREF VDD VSS

*------------------------------------------------------------------ input devices (own wells tied to own source)
* W=1400 L=0.25, nf=140: short and very wide for weak inversion (headroom, architecture 3), gate area 350 um^2 for
* flicker at 4 kHz. L=0.25 rather than 0.15-0.18: lower gds/gm (the drain-hold's residue and the loop's gain error
* scale with it) for ~0.05 V more Vsg; S reaches ~1.45 V at slow with +50 mV offset, which leaves the source-side
* device PS its least margin (op_core).
XMIP DP GP SP SP sky130_fd_pr__pfet_01v8 w=1400 l=0.25 nf=140 ad=203 as=203 pd=1540 ps=1540
XMIN DN GN SN SN sky130_fd_pr__pfet_01v8 w=1400 l=0.25 nf=140 ad=203 as=203 pd=1540 ps=1540
* Vds-holding devices MH: W=1000 L=0.5: gm*ro of MH sets the impedance at X and so the loop gain (L=0.25 gave
* 39 dB at fast, and a gain 0.75 % low there; L=0.5 gives ~55 dB). Gate VH = G - Vgs(NF), from a source follower on each input gate, so D = G - Vgs(NF) + Vsg(MH)
* follows G (and so S) on each side: Vsd(MI) = Vgs(NF) - (Vsg(MH) - Vsg(MI)) ~0.15-0.35 V over the corners, held as the
* signal and the common mode move (CMRR and gain: MI's gds/gm is 0.14 at L=0.15, so an unheld drain would cost
* ~13 % of gain, varying with the corner). Body at S (shares MI's well).
XMHP XP VHP DP SP sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=145 pd=1100 ps=1100
XMHN XN VHN DN SN sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=145 pd=1100 ps=1100
* followers NF: W=40 L=2 (gate area for flicker at 4 kHz), weak inversion at 1 uA, each in its own isolated p-well (deep n-well) with body at its
* source, so the follower gain is ~0.99 (a body at VSS would give ~0.8 and leave 20 % of the drain swing unheld).
* Noise at VH ~20 nV/rtHz reaches the input scaled by gds/gm of MI (0.14): ~3 nV/rtHz per side.
XNFP VDD GP VHP VHP sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=44 ps=44
XNFN VDD GN VHN VHN sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=44 ps=44
* follower sinks, 1 uA each: NT's density (0.25 uA/um at L=4) and the reference's degeneration (24 kOhm)
XNSP VHP IBN NSPS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSSP NSPS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24.9
XNSN VHN IBN NSNS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSSN NSNS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24.9

*------------------------------------------------------------------ source-side sources (7 uA each)
* W=120 L=1: moderate inversion so Vsd(sat) ~0.1 V; gate area 120 um^2 for flicker at 4 kHz (only ~0.22-0.3 V above S at ss, 1.62 V); degenerated by 8 kOhm
* (56 mV at 7 uA; issue of headroom at slow, design-review case 3): noise ~1 pA/rtHz, output resistance x(1+gm R).
XRSP VDD PSP VDD sky130_fd_pr__res_high_po w=1.41 l=33.6
XPSP SP IBP PSP VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=17.4 pd=132 ps=132
XRSN VDD PSN VDD sky130_fd_pr__res_high_po w=1.41 l=33.6
XPSN SN IBP PSN VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=17.4 pd=132 ps=132
* reference diode on IBP: 1 uA drawn out by the bias block, W and R scaled 1:7 from the sources
XRSB VDD PSB VDD sky130_fd_pr__res_high_po w=0.35 l=58.5
XPSB IBP IBP PSB VDD sky130_fd_pr__pfet_01v8 w=17.1 l=1 nf=2 ad=2.5 as=2.5 pd=18.3 ps=18.3

*------------------------------------------------------------------ NMOS reference (IBN = 1 uA in)
* diode NB0 at 1 uA, W=4 L=4 and R x3: NT's density (0.25 uA per um of W at L=4)
XNB0 IBN IBN NB0S VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB0 NB0S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24.9
* cascode gate VCN: 0.5 uA into a long narrow diode NCB (two W=0.42 L=8 in series, as L=16 (the kit's bins stop
* short of L=20), strong inversion: VCN sits ~0.4 V above the
* cascode's Vgs, so the tail device NT stays saturated)
* cascode-bias feed: 0.5 uA from the IBP line (half of the 1 uA reference diode: W/2, R x2)
XRCB VDD PCBS VDD sky130_fd_pr__res_high_po w=0.35 l=117.4
XPCB VCN IBP PCBS VDD sky130_fd_pr__pfet_01v8 w=8.57 l=1 ad=2.5 as=2.5 pd=17.7 ps=17.7
XNCB VCN VCN NCBM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.15 as=0.15 pd=1.42 ps=1.42
XNCB2 NCBM VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.15 as=0.15 pd=1.42 ps=1.42

*------------------------------------------------------------------ cascoded tails at X
* NC: cascode, W=10 L=0.5 (moderate inversion, Vds(sat) ~0.1 V, keeps X high-impedance)
XNCP XP VCN YP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.5 as=1.5 pd=11 ps=11
XNCN XN VCN YN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.5 as=1.5 pd=11 ps=11
* NT: the whole tail, ~4.2 uA, gate VCM from the CMFB amplifier (shared by both sides, so that line's noise is common
* mode). W=32 L=8 (W/L=4: Vds(sat) ~0.08 V; gate area 256 um^2 for flicker at 4 kHz), degenerated by 36 kOhm
* (0.15 V): the tail's current noise reaches the input as i/gm(MI), and degeneration cuts it by 1 + gm R ~3.
* (0.2 V left the cascode NC 1 mV of margin at fast, where X sits lowest.)
XNTP YP VCM NTPS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=4.64 pd=36 ps=36
XRTP NTPS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=38.6
XNTN YN VCM NTNS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=4.64 pd=36 ps=36
XRTN NTNS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=38.6

*------------------------------------------------------------------ voltage-feedback devices
* MF: W=30 L=1, weak/moderate inversion at ~3.2 uA: high gm (loop gain = gm(MF) x impedance at X) and Vgs ~0.5 V,
* which puts X between the tail's headroom (~0.35 V) and D - Vsd(sat, MH) at every corner. Its noise is suppressed
* by the loop.
XMFP FPD XP VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=4 ad=4.35 as=4.35 pd=34 ps=34
XMFN FND XN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=4 ad=4.35 as=4.35 pd=34 ps=34
* compensation: dominant pole at X, 12.8 pF MIM each side to VSS. The common-mode loop runs ~14 dB above the
* differential one (RL1 carries no common-mode current), so its crossover, not the differential one, sets this value:
* 7.7 pF left it ~1 MHz, among the poles at D, S and the buffer inputs at the taps.
XCCP XP VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80
XCCN XN VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80

*------------------------------------------------------------------ CMFB: FC against SC
* sense units 360 kOhm from each F end to FC (w=0.35 l=387)
XRFCP FP IREF VSS sky130_fd_pr__res_high_po w=0.35 l=387
XRFCN FN IREF VSS sky130_fd_pr__res_high_po w=0.35 l=387
* OTA: NMOS pair W/L = 0.5/4 at 62 nA each: its drain VCM sits ~0.8 V while its gates sit at F_cm + dV (up to
* 1.35 V), so a narrow pair (larger Vgs) keeps more of its own Vds; L = 8 kept more still but cost 4.5 dB of CMRR at
* slow. Tail 0.125 uA from IBN (1/8: a weak CMFB path keeps its crossover below the voltage-feedback path's), PMOS
* mirror load
XNCA VCM IREF CT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNCC VBPC SC CT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNCT CT IBN NCTS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRCT NCTS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=199.2
* PMOS load W=40 L=0.5 (Vsg ~0.85 V at slow; L=1 needed 1.04 V and left the pair no Vds with gates at 1.34 V): diode on the SC side, output VCM on the FC side (FC up -> VCM down -> tail down -> F down)
XPCC VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=44 ps=44
XPCA VCM VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=44 ps=44
* CMFB compensation: 5 pF at the OTA output VCM: the CMFB path holds two integrating poles (VCM and X), so it
* must hand over to the voltage-feedback path well below the common-mode crossover (1 pF gave 21 deg)
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

*------------------------------------------------------------------ gain string
XRL1A SP SC1 VSS ina_core_ru
XRL1B SC1 SC2 VSS ina_core_ru
XRL1C SC2 SC3 VSS ina_core_ru
XRL1D SC3 SC VSS ina_core_ru
XRL1E SC SC5 VSS ina_core_ru
XRL1F SC5 SC6 VSS ina_core_ru
XRL1G SC6 SC7 VSS ina_core_ru
XRL1H SC7 SN VSS ina_core_ru
XHP SP TP0 FP TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15
+ TP16 TP17 TP18 TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31 VSS ina_core_half
XHN SN TN0 FN TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15
+ TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31 VSS ina_core_half
.ends ina_core

* one unit resistor RU = 1.25 kOhm (w=2.85 l=9.7; body 0.39 % sigma mismatch), body to VSS
.subckt ina_core_ru A B SUB
XR A B SUB sky130_fd_pr__res_high_po w=2.85 l=9.7
.ends ina_core_ru

* half of RL2 with its tap string: S - 33 RU - (2 RU in parallel) - T0; T0 .. T31 are the 32 taps of a
* 31-RU string shunted end to end by 6 RU; T31 is the far end F.
.subckt ina_core_half S T0 F T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 SUB
XM1 S M1 SUB ina_core_ru
XM2 M1 M2 SUB ina_core_ru
XM3 M2 M3 SUB ina_core_ru
XM4 M3 M4 SUB ina_core_ru
XM5 M4 M5 SUB ina_core_ru
XM6 M5 M6 SUB ina_core_ru
XM7 M6 M7 SUB ina_core_ru
XM8 M7 M8 SUB ina_core_ru
XM9 M8 M9 SUB ina_core_ru
XM10 M9 M10 SUB ina_core_ru
XM11 M10 M11 SUB ina_core_ru
XM12 M11 M12 SUB ina_core_ru
XM13 M12 M13 SUB ina_core_ru
XM14 M13 M14 SUB ina_core_ru
XM15 M14 M15 SUB ina_core_ru
XM16 M15 M16 SUB ina_core_ru
XM17 M16 M17 SUB ina_core_ru
XM18 M17 M18 SUB ina_core_ru
XM19 M18 M19 SUB ina_core_ru
XM20 M19 M20 SUB ina_core_ru
XM21 M20 M21 SUB ina_core_ru
XM22 M21 M22 SUB ina_core_ru
XM23 M22 M23 SUB ina_core_ru
XM24 M23 M24 SUB ina_core_ru
XM25 M24 M25 SUB ina_core_ru
XM26 M25 M26 SUB ina_core_ru
XM27 M26 M27 SUB ina_core_ru
XM28 M27 M28 SUB ina_core_ru
XM29 M28 M29 SUB ina_core_ru
XM30 M29 M30 SUB ina_core_ru
XM31 M30 M31 SUB ina_core_ru
XM32 M31 M32 SUB ina_core_ru
XM33 M32 M33 SUB ina_core_ru
XH1 M33 T0 SUB ina_core_ru
XH2 M33 T0 SUB ina_core_ru
XT1 T0 T1 SUB ina_core_ru
XT2 T1 T2 SUB ina_core_ru
XT3 T2 T3 SUB ina_core_ru
XT4 T3 T4 SUB ina_core_ru
XT5 T4 T5 SUB ina_core_ru
XT6 T5 T6 SUB ina_core_ru
XT7 T6 T7 SUB ina_core_ru
XT8 T7 T8 SUB ina_core_ru
XT9 T8 T9 SUB ina_core_ru
XT10 T9 T10 SUB ina_core_ru
XT11 T10 T11 SUB ina_core_ru
XT12 T11 T12 SUB ina_core_ru
XT13 T12 T13 SUB ina_core_ru
XT14 T13 T14 SUB ina_core_ru
XT15 T14 T15 SUB ina_core_ru
XT16 T15 T16 SUB ina_core_ru
XT17 T16 T17 SUB ina_core_ru
XT18 T17 T18 SUB ina_core_ru
XT19 T18 T19 SUB ina_core_ru
XT20 T19 T20 SUB ina_core_ru
XT21 T20 T21 SUB ina_core_ru
XT22 T21 T22 SUB ina_core_ru
XT23 T22 T23 SUB ina_core_ru
XT24 T23 T24 SUB ina_core_ru
XT25 T24 T25 SUB ina_core_ru
XT26 T25 T26 SUB ina_core_ru
XT27 T26 T27 SUB ina_core_ru
XT28 T27 T28 SUB ina_core_ru
XT29 T28 T29 SUB ina_core_ru
XT30 T29 T30 SUB ina_core_ru
XT31 T30 T31 SUB ina_core_ru
* shunt: 6 RU from T0 to T31
XS1 T0 U1 SUB ina_core_ru
XS2 U1 U2 SUB ina_core_ru
XS3 U2 U3 SUB ina_core_ru
XS4 U3 U4 SUB ina_core_ru
XS5 U4 U5 SUB ina_core_ru
XS6 U5 T31 SUB ina_core_ru
* link from the last tap to the F port (~0.25 kOhm, outside the gain path: taps carry no current). A netlist
* cannot join two ports, so the tap port T31 and the string port F stay apart through a short unit.
XL T31 F SUB sky130_fd_pr__res_high_po w=2.85 l=1
.ends ina_core_half
