* srf_buf: unity-gain buffer of the spike-removal filter, one per side, between the trim_tap
* selector and the demodulator chopper (after Joshi et al., section 3.3; here it sits before
* the demodulator, so its offset and 1/f noise are chopped away).
*
* Topology: NMOS-input folded-cascode OTA, one stage; the dominant pole is at OUT, so the load
* compensates it. NMOS pair: the input common mode (0.95-1.25 V, +/-0.15 V) is too high for a
* PMOS pair at VDD = 1.62 V. Folded: a PMOS mirror above the pair needs |Vgs| ~1.0 V and would
* push the pair into triode above ~1.0 V input at slow. The top PMOS sources run in weak
* inversion at Vsd ~0.14 V (set by RLS), so OUT reaches VDD - ~0.2 V.
* VDD current = 2 x I_top + I_bias (the tail is fed by the top sources).
* Slew current = 2 x I_top - I_tail = 0.35-0.55 uA (the tail is above I_top for gm).
*
* Ports:
*   IN   input   non-inverting input, 0.8-1.4 V (common mode 0.95 V fast .. 1.25 V slow)
*   FB   input   inverting input; the level above wires FB to OUT (unity gain). FB is a port
*                so that the loop can be broken there (benches/loop_buf.sp)
*   OUT  output  drives the demodulator switch, srf_sw (2 pF hold) and the 10 pF next stage
*   IB   input   bias current 0.25 uA flowing INTO this pin (sunk by the diode MB0)
*   VDD  supply  1.62-1.98 V
*   VSS  ground
* Current from VDD, IB excluded (op at IN = 1.1 V): 2.16 uA tt, 2.07 uA ss/0 C/1.62 V, 2.25 uA ff/70 C/1.98 V.
*
* Simulated (plain ngspice benches; corners tt 27 C 1.8 V, ss 0 C 1.62 V, ff 70 C 1.98 V):
*   bench (what)                                    tt          ss          ff
*   loop_buf, switches on: phase margin, deg        106         118         98
*   loop_buf, switches on: unity-gain freq, kHz     247         306         210
*   loop_buf with SRF = VDD (switch off): PM, deg   70          65          74
*   open-loop DC gain, dB (IN at cm; ss also 1.4 V) 83          80 (59)     83 (81 at 0.8 V)
*   follower gain >= 0.995 (DC sweep), V            0.7-1.55    0.7-1.43    0.7-1.55
*   0.2 V step to 0.1% at OUTP (rise/fall), us      7.8/9.4     8.3/9.8     7.7/9.1
*   input noise, 4 kHz / 100 kHz, nV/rtHz           107/64      94/56       124/77
*   CMRR at 50 Hz, nominal / tt_mm 8 seeds, dB      113 / 69-93 (offset sigma ~1 mV, chopped)
*   start-up from VDD ramp with every node at 0 V   settles to 0.2 mV in 35-57 us
*   (step, swing and noise benches use the input at the corner's core common mode:
*    1.1 V tt, 1.25 V ss, 0.95 V ff; loop_buf uses vcm + 0.4 = 1.1 V at every corner)
.subckt srf_buf IN FB OUT IB VDD VSS
* --- bias: IB sink and NMOS mirrors (unit finger 2/4; the models are binned by finger width)
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* MB0: diode, 2 unit fingers at 0.25 uA; L=4 for ro of the copies; weak/moderate inversion
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=4 nf=12 ad=3.654 as=4.263 pd=28.68 ps=33.46
* MT: tail 12 fingers of 2.1/4 = 6.3 x IB = 1.58 uA: gm of the pair for >= 200 kHz into 13 pF at fast;
*     L=4 for CMRR; Vds_sat ~0.06 V, Vds >= 0.35 V at the lowest input (0.8 V, fast)
XMBS VCC IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MBS: 1 unit finger = 0.125 uA, the top bias branch (the only bias current from VDD)
* --- top bias: MA sets the gate of the top sources, RLS drops the cascode gate below it
XMA VPS VPS VDD VDD sky130_fd_pr__pfet_01v8 w=3.7 l=1 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98
* MA: diode, one finger 3.7/1 against the 8 fingers 4/1 of MS1/MS2 -> I_top = 8.6 x 0.125 = 1.02 uA
XRLS VPS VCC VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* RLS: ~1 MOhm x 0.125 uA = 0.13 V: VCC below VPS so that MS1/MS2 sit at Vsd ~0.14 V, above 4 kT/q
*      (weak inversion: saturated, gds << gm of the cascodes); long thin high-po serpentine
* --- input pair: NMOS, weak inversion (gm/Id ~26), large area for flicker (chopped, but it sets the
*     3-5 kHz floor of the held-chopper noise bench)
XM1 DA IN TAIL VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* M1: non-inverting input, folds into the mirror side; W/L=40 -> gm 20 uS at 0.79 uA; L=2, 160 um^2 for 1/f
XM2 DB FB TAIL VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* M2: inverting input (FB), folds into the output side; as M1, own instance for its own mismatch draw
* --- top PMOS sources (I_top ~1.02 uA each) and cascodes (gate VCC)
XMS1 DA VPS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* MS1: 8 fingers 4/1; W/L=32 keeps 1 uA in weak inversion so it saturates at Vsd ~0.1 V (headroom at slow)
XMS2 DB VPS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* MS2: as MS1
XMC1 NC VCC DA VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* MC1: cascode at 0.17-0.27 uA; W/L=20 for a low |Vgs| (fold node high) and gm >> gds of MS1
XMC2 OUT VCC DB VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* MC2: as MC1; Vsd_sat ~0.05 V -> OUT up to ~VDD - 0.2 V
* --- bottom NMOS cascode mirror (stacked diodes; OUT never goes below 0.8 V, so no wide-swing bias)
XMN1 NM NM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* MN1: diode; L=4, 32 um^2 for 1/f and matching; W/L=2 keeps the NM + NC stack <= 1.3 V at slow
XMN2 NO NM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* MN2: as MN1
XMN1C NC NC NM VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN1C: diode cascode, sets the gate of MN2C; W/L=4, short: small capacitance at the mirror node
XMN2C OUT NC NO VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN2C: output cascode, as MN1C; OUT down to ~0.7 V
* --- output capacitor for the switch-off case
XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* CC: 0.8 pF MIM: with the srf switch open the load is only ~50 fF and the fold-node pole (~5 MHz)
*     leaves ~10 deg; 0.8 pF puts the unity gain near 2.2 MHz, phase margin >= 65 deg
.ends srf_buf
