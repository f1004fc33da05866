* chopper_in: the input chopper, four crossed CMOS transmission gates between the electrodes and the core's gates
* (after Joshi et al., "Low-power low-noise analog signal conditioning chip with on-chip drivers for healthcare
* applications", section 3.1.1). Its own leaf because a drawn cell has one size: the demodulator and the feedback
* chopper are ip/chopper.sp.
* Sizes: at 0.7 V and 1.62 V, 0 C only the NMOS conducts (body effect leaves it ~0.1 V of overdrive), so W = 8 um
* keeps its Ron near 1.2 kOhm at slow (4.8 kOhm and 12 nV/rtHz of noise with W = 1 um, doc/failures.md); the PMOS
* (4 um, half the NMOS) adds its conduction at tt and fast, where 0.7 V of input should leave it above its
* threshold (an estimate from the corner's supply, not a run).
* Minimum L for the least charge injection, which lands inside the SRF hold.
.subckt chopper_in A B YA YB P1 P1B P2 P2B VDD VSS
* phase 1, straight: A->YA, B->YB
XN1A A  P1  YA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ NMOS, two 4 um fingers: Ron 1.2 kOhm at slow (chopper_in_alone)
XP1A A  P1B YA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS half
XN1B B  P1  YB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ as XN1A
XP1B B  P1B YB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP1A
* phase 2, crossed: A->YB, B->YA
XN2A A  P2  YB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ as XN1A
XP2A A  P2B YB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP1A
XN2B B  P2  YA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ as XN1A
XP2B B  P2B YA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP1A
.ends chopper_in
