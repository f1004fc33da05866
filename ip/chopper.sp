* chopper: four crossed CMOS transmission gates (after Joshi et al., "Low-power low-noise analog signal
* conditioning chip with on-chip drivers for healthcare applications", section 3.1.1)
* One leaf serves the input chopper, the demodulator and the feedback chopper; wn and wp are set at each instance.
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
