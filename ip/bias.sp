* bias: the 1 uA reference (pin IBIAS) mirrored out to every block as currents, so no bias voltage travels between blocks
.subckt bias IBIAS IBN_C IBP_C IREF_C IB_BP IB_BN IB_G1 IB_G2 IB_CK VDD VSS
* NMOS reference diode: W=2 L=8 (long: mismatch and output resistance), degenerated 24 kOhm (24 mV) like the core's
XNB IBIAS IBIAS NBS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNB NBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24.9
CWNB IBIAS VSS 0.1p
* (CWNB: wire load estimate)
* sink for the core's PMOS reference, 1 uA (same device and resistor as the diode)
XNO1 IBP_C IBIAS NO1S VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRO1 NO1S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24.9
* sink for this block's PMOS diode, 1 uA
XNO2 VBPB IBIAS NO2S VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRO2 NO2S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24.9
* PMOS diode, 1 uA: four units of W=2 L=2 (one unit per 0.25 uA; moderate inversion, Vsd(sat) ~0.12 V so IREF can
* reach FC at 1.40 V from a 1.62 V supply)
XPD1 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD3 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD4 VBPB VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
CVBPB VBPB VDD 0.2p
* (CVBPB: wire load estimate of the PMOS bias line)
* IBN_C: 1 uA = 4 units
XPN1 IBN_C VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN2 IBN_C VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN3 IBN_C VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN4 IBN_C VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IREF_C: 0.75 uA = 3 units
XPR1 IREF_C VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR2 IREF_C VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR3 IREF_C VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.25 uA outputs, one unit each
XPB1 IB_BP VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 IB_BN VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3 IB_G1 VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB4 IB_G2 VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB5 IB_CK VBPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
