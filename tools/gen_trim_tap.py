#!/usr/bin/env python3
"""Writes ip/trim_tap.sp: the 5-bit binary-tree tap selector (31 two-way PMOS muxes a side).

The tree is regular, so its 62 mux lines are written out by this script rather than typed;
the device sizes and their reasons live in the small subcircuits below, which this script
copies verbatim. Run: python3 tools/gen_trim_tap.py > ip/trim_tap.sp
"""

HEADER = """\
* trim_tap: 5-bit selector of one gain-string tap per side (written out by tools/gen_trim_tap.py; edit that script).
* A binary tree of PMOS two-way muxes: level k is steered by TRIM[k]; TRIM = 0 selects tap 0 (lowest gain),
* 31 selects tap 31 (highest gain). The selected tap drives only srf_buf's input (a gate and a capacitor), so the
* switches carry only that load's charging current, settled inside the SRF hold, and their on-resistance (tens of %
* over corners) cannot move the gain (architecture, Trim).
"""

SUBCKTS = """\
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
    out.append("* select lines: S = TRIM through an inverter (pin load one gate), the delay and another inverter; SB = its complement")
    for k in range(5):
        out.append(f"XIB{k} TRIM{k} TB{k} VDD VSS trim_tap_inv")
        out.append(f"XID{k} TB{k} SB{k} VDD VSS trim_tap_delay")
        out.append(f"XIS{k} SB{k} S{k} VDD VSS trim_tap_inv")
    out += tree("P", "OP")
    out += tree("N", "ON")
    out.append(".ends trim_tap")
    print("\n".join(out))


if __name__ == "__main__":
    main()
