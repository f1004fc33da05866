* chopper: four crossed CMOS transmission gates (after Joshi et al., "Low-power low-noise analog signal
* conditioning chip with on-chip drivers for healthcare applications", section 3.1.1)
* The demodulator and the feedback chopper (the input chopper is ip/chopper_in.sp). Both carry at most a few uA: the
* demodulator the buffers' outputs into the SRF switches and their hold capacitors, the feedback chopper servo_gm2's current into the
* low-impedance S nodes; so the switches are near minimum (NMOS 1/0.15, PMOS 2/0.15, twice as wide for a Ron like the
* NMOS's near mid-rail: an estimate, not a run), which keeps their charge injection small.
.subckt chopper A B YA YB P1 P1B P2 P2B VDD VSS
* phase 1, straight: A->YA, B->YB
XN1A A  P1  YA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS 1/0.15: near minimum, a few uA at most
XP1A A  P1B YA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS 2/0.15: twice the NMOS for a like Ron
XN1B B  P1  YB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS 1/0.15: near minimum, a few uA at most
XP1B B  P1B YB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS 2/0.15: twice the NMOS for a like Ron
* phase 2, crossed: A->YB, B->YA
XN2A A  P2  YB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS 1/0.15: near minimum, a few uA at most
XP2A A  P2B YB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS 2/0.15: twice the NMOS for a like Ron
XN2B B  P2  YA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS 1/0.15: near minimum, a few uA at most
XP2B B  P2B YA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS 2/0.15: twice the NMOS for a like Ron
.ends chopper
