#!/usr/bin/env python3
"""Writes doc/operating-point.md from the op_core bench's logs (one run folder per corner).

Usage: python3 tools/op_report.py SPEC_DIR RUN_NAME [OUT]
  SPEC_DIR  the op_core folder of a run: build/signoff/gimchopina/spec/op_core (a whole `signoff run`) or a
            `signoff sim` folder such as build/signoff/gimchopina.sim.op_core/spec/op_core
  RUN_NAME  how the document names the run, e.g. "the signoff run of commit 1234abc" (required: the document
            names the run its figures come from)
  OUT       default doc/operating-point.md
Every figure comes from the lines "name = value" that benches/op_core.sp prints; a corner whose log is missing or
lacks a figure stops the report (nothing is filled in).
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = [("tt", "tt, 1.8 V, 27 C"), ("slow", "ss, 1.62 V, 0 C"), ("fast", "ff, 1.98 V, 70 C")]
NODES = [("v_sp", "S+ (source of MI+, RL1 end)"), ("v_sn", "S-"), ("v_fp", "F+ (far end of the string)"),
         ("v_fn", "F-"), ("v_top", "selected tap T+ (typical code)"), ("v_ton", "selected tap T-"),
         ("v_dp", "D+ (drain of MI+)"), ("v_xp", "X+ (high-impedance node)"), ("v_yp", "Y+ (tail under the cascode)"),
         ("v_vcm", "VCM (CMFB output, tail gates)"), ("vcs_null_v", "servo input Vc that nulls the output (V)"),
         ("headroom_top_mv", "VDD - S+ (mV)"), ("idd_static_ua", "VDD current of this static bench, servo_gm2 carrying ~5.6 uA (uA)")]
DEVICES = [("xmip", "MI+ input"), ("xmin", "MI- input"), ("xmhp", "MH+ drain hold"), ("xmhn", "MH- drain hold"),
           ("xpsp", "PS+ source-side source"), ("xpsn", "PS- source-side source"), ("xncp", "NC+ tail cascode"),
           ("xncn", "NC- tail cascode"), ("xntp", "NT+ tail"), ("xntn", "NT- tail"), ("xmfp", "MF+ voltage feedback"),
           ("xmfn", "MF- voltage feedback"), ("xnfp", "NF+ drain-hold follower"), ("xnfn", "NF- drain-hold follower"),
           ("xnsp", "NS+ follower sink"), ("xnsn", "NS- follower sink"), ("xnca", "CMFB pair, FC side"),
           ("xncc", "CMFB pair, SC side"), ("xnct", "CMFB tail"), ("xpca", "CMFB load, output"),
           ("xpcc", "CMFB load, diode")]


def figures(path):
    if not os.path.isfile(path):
        raise SystemExit(f"op_report: no log {path}")
    f = {}
    for m in re.finditer(r"^([A-Za-z_0-9]+) = ([-+0-9.eE]+)\s*$", open(path).read(), re.M):
        try:
            f[m.group(1)] = float(m.group(2))
        except ValueError:
            raise SystemExit(f"op_report: {path}: garbled value in '{m.group(0)}'")
    return f


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    spec, run = argv[1], argv[2]
    dest = argv[3] if len(argv) > 3 else os.path.join(ROOT, "doc", "operating-point.md")
    fig = {c: figures(os.path.join(spec, c, "run.log")) for c, _ in CORNERS}
    need = [k for k, _ in NODES] + [f"margin_mv_{d}" for d, _ in DEVICES] + ["op_margin_mv"]
    for c, _ in CORNERS:
        miss = [k for k in need if k not in fig[c]]
        if miss:
            raise SystemExit(f"op_report: {c} lacks {', '.join(miss)}")
    out = ["# Operating points of the core", "",
           f"Written by tools/op_report.py from the op_core bench (benches/op_core.sp) in {run}; the core is",
           "its extraction, the other blocks their schematics, and each device's Vds(sat) is read from a replica",
           "at its bias (benches/inc/op_probes.sp). The",
           "static channel with the choppers held in phase 1, trim_tap at the typical code, buffers and outputs as",
           "load, the bias block, and +50 mV of electrode offset with servo_gm2's input set where the output is",
           "nulled (the settled servo): the plan's headroom case, S+ at its highest. Voltages in V unless marked.",
           "The crossing corners are in doc/crossings.md.", "",
           "| node | " + " | ".join(n for _, n in CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for k, label in NODES:
        out.append(f"| {label} | " + " | ".join(f"{fig[c][k]:.4g}" for c, _ in CORNERS) + " |")
    out += ["", "Margin of each saturated device: |Vds| - |Vds(sat)| in mV (the model's Vds(sat); in weak inversion",
            "a few kT/q). The architecture asks for at least 50 mV everywhere (own row op_margin).", "",
            "| device | " + " | ".join(c for c, _ in CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for d, label in DEVICES:
        out.append(f"| {label} | " + " | ".join(f"{fig[c]['margin_mv_' + d]:.0f}" for c, _ in CORNERS) + " |")
    out.append("| **least** | " + " | ".join(f"**{fig[c]['op_margin_mv']:.0f}**" for c, _ in CORNERS) + " |")
    text = "\n".join(out) + "\n"
    open(dest, "w").write(text)
    print(text)


if __name__ == "__main__":
    main(sys.argv)
