* trim_tap: 5-bit selector of one gain-string tap per side (written out by tools/gen_trim_tap.py; edit that script).
* A binary tree of PMOS two-way muxes: level k is steered by TRIM[k]; TRIM = 0 selects tap 0 (lowest gain),
* 31 selects tap 31 (highest gain). The selected tap drives only srf_buf's input (a gate and a capacitor), so the
* switches carry only that load's charging current, settled inside the SRF hold, and their on-resistance (tens of %
* over corners) cannot move the gain (architecture, Trim).

* one two-way mux: S=0 passes A, S=1 passes B, with one PMOS each (0.84/0.15). The taps sit at 0.95-1.40 V over
* the corners and the signal, so a PMOS with its gate at VSS keeps an estimated 0.35-0.5 V over its threshold (body
* effect included), where an NMOS at VDD has 0.35 V of Vgs at slow. Dropping the NMOS halves of the former
* transmission gates halved the tree's devices and a quarter of every chopped simulation's CPU, but they did help:
* modes_spike at slow reads 159 uV with this tree and 107 uV with the former one (doc/failures.md, pending).
* Five in series are an estimated 40-60 kOhm into srf_buf's input, its 3.2 pF CIN beside a gate of a few pF (tau an
* estimated 0.2-0.3 us, inside the 9 us hold); an off device has its gate 0.2-0.9 V above both ends. The two share
* Y's diffusion, so each has half of it (as, ps).
.subckt trim_tap_mux2 A B Y S SB VDD VSS
XPA A S  Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13 $ passes A while S is low
XPB B SB Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13 $ passes B while SB is low
.ends trim_tap_mux2

* inverter for the select complements: NMOS 0.42/0.15, PMOS 0.84/0.15 (drives 31 PMOS gates, ~15 fF; static)
.subckt trim_tap_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends trim_tap_inv

* select delay, Y follows A a few hundred ns later. gim_ctrl loads a new code on a CLK8K rising edge, within a few ns
* of the SRF hold opening on the same edge, so an undelayed code could move the taps while the output still tracks.
* A long-L inverter charges a MIM node, and an L=1 inverter reads the ramp (its crow-bar current is bounded by L).
.subckt trim_tap_delay A Y VDD VSS
XN R A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L sets the falling ramp
XP R A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ shorter L for the weaker PMOS: both edges alike
XC R VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ ~0.65 pF: selects move 153-474 ns into the hold over the corners (bench modes, trim_lead_ns)
XNR Y R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1 bounds the crow-bar current while R ramps
XPR Y R VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for a mid-rail threshold
.ends trim_tap_delay

.subckt trim_tap TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31
+ OP ON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
* select lines: S = TRIM through an inverter (pin load one gate), the delay and another inverter; SB = its complement
XIB0 TRIM0 TB0 VDD VSS trim_tap_inv
XID0 TB0 SB0 VDD VSS trim_tap_delay
XIS0 SB0 S0 VDD VSS trim_tap_inv
XIB1 TRIM1 TB1 VDD VSS trim_tap_inv
XID1 TB1 SB1 VDD VSS trim_tap_delay
XIS1 SB1 S1 VDD VSS trim_tap_inv
XIB2 TRIM2 TB2 VDD VSS trim_tap_inv
XID2 TB2 SB2 VDD VSS trim_tap_delay
XIS2 SB2 S2 VDD VSS trim_tap_inv
XIB3 TRIM3 TB3 VDD VSS trim_tap_inv
XID3 TB3 SB3 VDD VSS trim_tap_delay
XIS3 SB3 S3 VDD VSS trim_tap_inv
XIB4 TRIM4 TB4 VDD VSS trim_tap_inv
XID4 TB4 SB4 VDD VSS trim_tap_delay
XIS4 SB4 S4 VDD VSS trim_tap_inv
XMP0_0 TP0 TP1 MP0_0 S0 SB0 VDD VSS trim_tap_mux2
XMP0_1 TP2 TP3 MP0_1 S0 SB0 VDD VSS trim_tap_mux2
XMP0_2 TP4 TP5 MP0_2 S0 SB0 VDD VSS trim_tap_mux2
XMP0_3 TP6 TP7 MP0_3 S0 SB0 VDD VSS trim_tap_mux2
XMP0_4 TP8 TP9 MP0_4 S0 SB0 VDD VSS trim_tap_mux2
XMP0_5 TP10 TP11 MP0_5 S0 SB0 VDD VSS trim_tap_mux2
XMP0_6 TP12 TP13 MP0_6 S0 SB0 VDD VSS trim_tap_mux2
XMP0_7 TP14 TP15 MP0_7 S0 SB0 VDD VSS trim_tap_mux2
XMP0_8 TP16 TP17 MP0_8 S0 SB0 VDD VSS trim_tap_mux2
XMP0_9 TP18 TP19 MP0_9 S0 SB0 VDD VSS trim_tap_mux2
XMP0_10 TP20 TP21 MP0_10 S0 SB0 VDD VSS trim_tap_mux2
XMP0_11 TP22 TP23 MP0_11 S0 SB0 VDD VSS trim_tap_mux2
XMP0_12 TP24 TP25 MP0_12 S0 SB0 VDD VSS trim_tap_mux2
XMP0_13 TP26 TP27 MP0_13 S0 SB0 VDD VSS trim_tap_mux2
XMP0_14 TP28 TP29 MP0_14 S0 SB0 VDD VSS trim_tap_mux2
XMP0_15 TP30 TP31 MP0_15 S0 SB0 VDD VSS trim_tap_mux2
XMP1_0 MP0_0 MP0_1 MP1_0 S1 SB1 VDD VSS trim_tap_mux2
XMP1_1 MP0_2 MP0_3 MP1_1 S1 SB1 VDD VSS trim_tap_mux2
XMP1_2 MP0_4 MP0_5 MP1_2 S1 SB1 VDD VSS trim_tap_mux2
XMP1_3 MP0_6 MP0_7 MP1_3 S1 SB1 VDD VSS trim_tap_mux2
XMP1_4 MP0_8 MP0_9 MP1_4 S1 SB1 VDD VSS trim_tap_mux2
XMP1_5 MP0_10 MP0_11 MP1_5 S1 SB1 VDD VSS trim_tap_mux2
XMP1_6 MP0_12 MP0_13 MP1_6 S1 SB1 VDD VSS trim_tap_mux2
XMP1_7 MP0_14 MP0_15 MP1_7 S1 SB1 VDD VSS trim_tap_mux2
XMP2_0 MP1_0 MP1_1 MP2_0 S2 SB2 VDD VSS trim_tap_mux2
XMP2_1 MP1_2 MP1_3 MP2_1 S2 SB2 VDD VSS trim_tap_mux2
XMP2_2 MP1_4 MP1_5 MP2_2 S2 SB2 VDD VSS trim_tap_mux2
XMP2_3 MP1_6 MP1_7 MP2_3 S2 SB2 VDD VSS trim_tap_mux2
XMP3_0 MP2_0 MP2_1 MP3_0 S3 SB3 VDD VSS trim_tap_mux2
XMP3_1 MP2_2 MP2_3 MP3_1 S3 SB3 VDD VSS trim_tap_mux2
XMP4_0 MP3_0 MP3_1 OP S4 SB4 VDD VSS trim_tap_mux2
XMN0_0 TN0 TN1 MN0_0 S0 SB0 VDD VSS trim_tap_mux2
XMN0_1 TN2 TN3 MN0_1 S0 SB0 VDD VSS trim_tap_mux2
XMN0_2 TN4 TN5 MN0_2 S0 SB0 VDD VSS trim_tap_mux2
XMN0_3 TN6 TN7 MN0_3 S0 SB0 VDD VSS trim_tap_mux2
XMN0_4 TN8 TN9 MN0_4 S0 SB0 VDD VSS trim_tap_mux2
XMN0_5 TN10 TN11 MN0_5 S0 SB0 VDD VSS trim_tap_mux2
XMN0_6 TN12 TN13 MN0_6 S0 SB0 VDD VSS trim_tap_mux2
XMN0_7 TN14 TN15 MN0_7 S0 SB0 VDD VSS trim_tap_mux2
XMN0_8 TN16 TN17 MN0_8 S0 SB0 VDD VSS trim_tap_mux2
XMN0_9 TN18 TN19 MN0_9 S0 SB0 VDD VSS trim_tap_mux2
XMN0_10 TN20 TN21 MN0_10 S0 SB0 VDD VSS trim_tap_mux2
XMN0_11 TN22 TN23 MN0_11 S0 SB0 VDD VSS trim_tap_mux2
XMN0_12 TN24 TN25 MN0_12 S0 SB0 VDD VSS trim_tap_mux2
XMN0_13 TN26 TN27 MN0_13 S0 SB0 VDD VSS trim_tap_mux2
XMN0_14 TN28 TN29 MN0_14 S0 SB0 VDD VSS trim_tap_mux2
XMN0_15 TN30 TN31 MN0_15 S0 SB0 VDD VSS trim_tap_mux2
XMN1_0 MN0_0 MN0_1 MN1_0 S1 SB1 VDD VSS trim_tap_mux2
XMN1_1 MN0_2 MN0_3 MN1_1 S1 SB1 VDD VSS trim_tap_mux2
XMN1_2 MN0_4 MN0_5 MN1_2 S1 SB1 VDD VSS trim_tap_mux2
XMN1_3 MN0_6 MN0_7 MN1_3 S1 SB1 VDD VSS trim_tap_mux2
XMN1_4 MN0_8 MN0_9 MN1_4 S1 SB1 VDD VSS trim_tap_mux2
XMN1_5 MN0_10 MN0_11 MN1_5 S1 SB1 VDD VSS trim_tap_mux2
XMN1_6 MN0_12 MN0_13 MN1_6 S1 SB1 VDD VSS trim_tap_mux2
XMN1_7 MN0_14 MN0_15 MN1_7 S1 SB1 VDD VSS trim_tap_mux2
XMN2_0 MN1_0 MN1_1 MN2_0 S2 SB2 VDD VSS trim_tap_mux2
XMN2_1 MN1_2 MN1_3 MN2_1 S2 SB2 VDD VSS trim_tap_mux2
XMN2_2 MN1_4 MN1_5 MN2_2 S2 SB2 VDD VSS trim_tap_mux2
XMN2_3 MN1_6 MN1_7 MN2_3 S2 SB2 VDD VSS trim_tap_mux2
XMN3_0 MN2_0 MN2_1 MN3_0 S3 SB3 VDD VSS trim_tap_mux2
XMN3_1 MN2_2 MN2_3 MN3_1 S3 SB3 VDD VSS trim_tap_mux2
XMN4_0 MN3_0 MN3_1 ON S4 SB4 VDD VSS trim_tap_mux2
.ends trim_tap
