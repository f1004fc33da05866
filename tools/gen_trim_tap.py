#!/usr/bin/env python3
"""Writes ip/trim_tap.sp: the 5-bit binary-tree tap selector (31 two-way CMOS muxes a side).

The tree is regular, so its 62 mux lines are written out by this script rather than typed;
the device sizes and their reasons live in the two small subcircuits below, which this script
copies verbatim. Run: python3 tools/gen_trim_tap.py > ip/trim_tap.sp
"""

HEADER = """\
* trim_tap: 5-bit selector of one gain-string tap per side (written out by tools/gen_trim_tap.py; edit that script).
* A binary tree of CMOS two-way muxes: level k is steered by TRIM[k]; TRIM = 0 selects tap 0 (lowest gain),
* 31 selects tap 31 (highest gain). The selected tap drives only a buffer gate, so no signal current flows
* through the switches and their on-resistance (tens of % over corners) cannot move the gain (architecture, Trim).
* Ports: TP0..TP31 TN0..TN31  taps of ina_core (0.78-1.35 V over corners)
*        OP ON                 selected taps, to the srf_buf inputs
*        TRIM0..TRIM4          code, CMOS levels (TRIM4 is the MSB); reset code 10000
*        VDD VSS
* Current: none static (five inverters switch only when the code is written).
"""

SUBCKTS = """\
* one two-way mux: S=0 passes A, S=1 passes B. Minimum devices (NMOS 0.42/0.15, PMOS 0.84/0.15): each stage
* loads the tree with <1 fF, five in series are ~40 kOhm at most into a ~0.1 pF buffer gate (tau ~4 ns).
.subckt trim_tap_mux2 A B Y S SB VDD VSS
XNA A SB Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA A S  Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB B S  Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB B SB Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends trim_tap_mux2

* inverter for the select complements: NMOS 0.42/0.15, PMOS 0.84/0.15 (drives 31 gate pairs, ~30 fF; static)
.subckt trim_tap_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends trim_tap_inv
"""


def tree(side, out):
    lines = []
    nodes = [f"T{side}{i}" for i in range(32)]
    for lvl in range(5):
        nxt = []
        for j in range(0, len(nodes), 2):
            y = out if len(nodes) == 2 else f"M{side}{lvl}_{j // 2}"
            lines.append(f"XM{side}{lvl}_{j // 2} {nodes[j]} {nodes[j + 1]} {y} S{lvl} SB{lvl} VDD VSS trim_tap_mux2")
            nxt.append(y)
        nodes = nxt
    return lines


def main():
    ports_p = " ".join(f"TP{i}" for i in range(32))
    ports_n = " ".join(f"TN{i}" for i in range(32))
    out = [HEADER, SUBCKTS]
    out.append(f".subckt trim_tap {ports_p}\n+ {ports_n}\n+ OP ON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS")
    out.append("* select lines: S = TRIM buffered by two inverters (clean edges, pin load one gate), SB = its complement")
    for k in range(5):
        out.append(f"XIB{k} TRIM{k} SB{k} VDD VSS trim_tap_inv")
        out.append(f"XIS{k} SB{k} S{k} VDD VSS trim_tap_inv")
    out += tree("P", "OP")
    out += tree("N", "ON")
    out.append("* wire load estimate: ~20 fF on each output toward its buffer")
    out.append("CWOP OP VSS 20f\nCWON ON VSS 20f")
    out.append(".ends trim_tap")
    print("\n".join(out))


if __name__ == "__main__":
    main()
