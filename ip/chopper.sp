* chopper: four CMOS transmission gates, crossed (Joshi et al., "Low-power low-noise analog signal
* conditioning chip with on-chip drivers for healthcare applications", section 3.1.1).
*   P1 high (P1B low):  A -> YA, B -> YB   (straight)
*   P2 high (P2B low):  A -> YB, B -> YA   (crossed)
* P1 and P2 come non-overlapping from clkgen; with CHOP_EN = 0 P1 stays high and P2 low.
* One leaf serves all three places, sized by parameters at the instance:
*   input chopper   (G+/G- at ~0.7 V):        wn=8 wp=4   NMOS-only at slow (PMOS off at 0.7 V): Ron ~1 k
*   feedback chopper (S+/S- at 1.05-1.40 V):  wn=1 wp=2   carries only the servo's few uA into a low-impedance node
*   demodulator      (T+/T- at 0.95-1.25 V):  wn=1 wp=2   drives srf_sw + 2 pF hold + 10 pF; Ron ~2 k << 1/(2 pi 12.5 us)
* Ports: A B   side inputs (either direction: the gates are bilateral)
*        YA YB side outputs
*        P1 P1B P2 P2B  phase clocks (CMOS levels)
*        VDD VSS   supplies (PMOS bodies at VDD, NMOS bodies at VSS)
* Current: none (static CMOS gates; clock drive is charged to clkgen).
.subckt chopper A B YA YB P1 P1B P2 P2B VDD VSS wn=1 wp=2 l=0.15
* phase 1, straight: A->YA, B->YB
XN1A A  P1  YA VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP1A A  P1B YA VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN1B B  P1  YB VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP1B B  P1B YB VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* phase 2, crossed: A->YB, B->YA
XN2A A  P2  YB VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP2A A  P2B YB VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN2B B  P2  YA VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP2B B  P2B YA VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* wire load estimate: ~5 fF per output net for the crossing wires
CWA YA VSS 5f
CWB YB VSS 5f
.ends chopper
