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
* Slew current = 2 x I_top - I_tail (the tail is above I_top for gm).
*
* Sizes were raised for noise: the buffers sit inside the chopper pair, so their noise near 4 kHz is demodulated into
* the band and counts in the noise row at 1/10 of its value (run figures in doc/noise-budget.md).
.subckt srf_buf IN FB OUT IB VDD VSS
* --- bias: IB sink and NMOS mirrors (unit finger 2/4; the models are binned by finger width)
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* MB0: diode, 2 unit fingers at 0.25 uA; L=4 for ro of the copies; weak/moderate inversion
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=37.8 l=4 nf=18 ad=5.481 as=10.962 pd=43.02 ps=86.04
* MT: tail 18 fingers of 2.1/4 = 9.45 x IB = 2.36 uA: gm of the pair sets the thermal floor at 4 kHz;
*     L=4 for CMRR; Vds_sat ~0.06 V, Vds >= 0.35 V at the lowest input (0.8 V, fast)
XMBS VCC IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MBS: 1 unit finger = 0.125 uA, the top bias branch (the only bias current from VDD)
* --- top bias: MA sets the gate of the top sources, RLS drops the cascode gate below it
XMA VPS VPS VDD VDD sky130_fd_pr__pfet_01v8 w=7.4 l=2 nf=2 ad=1.073 as=2.146 pd=7.98 ps=15.96
* MA: diode, two fingers 3.7/2 against the 24 fingers 4/2 of MS1/MS2 -> I_top = 13 x 0.125 ~ 1.5 uA (.op at each corner: 1.45-1.58 uA)
XRLS VPS VCC VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* RLS: ~1 MOhm x 0.125 uA = 0.13 V: VCC below VPS so that MS1/MS2 sit at Vsd ~0.14 V, above 4 kT/q
*      (weak inversion: saturated, gds << gm of the cascodes); long thin high-po serpentine
* --- input pair: NMOS, weak inversion (gm/Id ~26), large area for flicker (chopped, but it sets the
*     3-5 kHz floor of the held-chopper noise bench)
XM1 DA IN TAIL VSS sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=46.4 pd=162.32 ps=324.64
* M1: non-inverting input, folds into the mirror side; W/L=40, weak inversion at 1.2 uA; 640 um^2 for 1/f at 4 kHz
XM2 DB FB TAIL VSS sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=46.4 pd=162.32 ps=324.64
* M2: inverting input (FB), folds into the output side; as M1, own instance for its own mismatch draw
* --- top PMOS sources and cascodes (gate VCC)
XMS1 DA VPS VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=2 nf=24 ad=13.92 as=20.88 pd=102.96 ps=154.44
* MS1: 24 fingers 4/2; W/L=48 keeps 1.6 uA in weak inversion so it saturates at Vsd ~0.1 V (headroom at slow);
*      L=2 for area (its flicker reaches the input through gm(MS)/gm(M1))
XMS2 DB VPS VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=2 nf=24 ad=13.92 as=20.88 pd=102.96 ps=154.44
* MS2: as MS1
XMC1 NC VCC DA VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* MC1: cascode at 0.17-0.27 uA; W/L=20 for a low |Vgs| (fold node high) and gm >> gds of MS1
XMC2 OUT VCC DB VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* MC2: as MC1; Vsd_sat ~0.05 V -> OUT up to ~VDD - 0.2 V
* --- bottom NMOS cascode mirror (stacked diodes; OUT never goes below 0.8 V, so no wide-swing bias)
XMN1 NM NM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* MN1: diode; L=4, 32 um^2 for 1/f and matching; W/L=2 keeps the NM + NC stack <= 1.3 V at slow
XMN2 NO NM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* MN2: as MN1
XMN1C NC NC NM VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN1C: diode cascode, sets the gate of MN2C; W/L=4, short: small capacitance at the mirror node
XMN2C OUT NC NO VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN2C: output cascode, as MN1C; OUT down to ~0.7 V
* --- output capacitor for the switch-off case
XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* CC: 3.2 pF MIM: while SRF holds, the 10 pF is cut off and the buffer drives only the switch, CC and the gate of M2,
*     so CC sets the held crossover (~0.7 MHz)
* --- input capacitor
XCIN IN VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* CIN: 3.2 pF MIM: IN sits behind trim_tap's five series switches (tens of kOhm), so near the held crossover the gate
*      of M1 would follow the tail through its Cgs; CIN holds it to the tap there. Held margin at slow (loop_buf,
*      extracted cells): none 42.5 deg, 1 pF 50.9, 2 pF 55.6, 3.2 pF 57.4, 5 pF 58.0; 3.2 pF is where it levels
*      off, and one plate the size of CC's
.ends srf_buf
