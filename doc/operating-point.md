# Operating points of the core

Written by tools/op_report.py from the op_core bench (benches/op_core.sp) in the signoff run of commit 3c4accb (.ci/run on a clean clone); the core is
its extraction, the other blocks their schematics, and each device's Vds(sat) is read from a replica
at its bias (benches/inc/op_probes.sp). The
static channel with the choppers held in phase 1, trim_tap at the typical code, buffers and outputs as
load, the bias block, and +50 mV of electrode offset with servo_gm2's input set where the output is
nulled (the settled servo): the plan's headroom case, S+ at its highest. Voltages in V unless marked.
The crossing corners are in doc/crossings.md.

| node | tt, 1.8 V, 27 C | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C |
|---|---|---|---|
| S+ (source of MI+, RL1 end) | 1.352 | 1.448 | 1.219 |
| S- | 1.302 | 1.398 | 1.169 |
| F+ (far end of the string) | 1.181 | 1.263 | 1.066 |
| F- | 1.185 | 1.266 | 1.069 |
| selected tap T+ (typical code) | 1.193 | 1.275 | 1.076 |
| selected tap T- | 1.193 | 1.275 | 1.076 |
| D+ (drain of MI+) | 1.086 | 1.132 | 1.018 |
| X+ (high-impedance node) | 0.5489 | 0.5831 | 0.503 |
| Y+ (tail under the cascode) | 0.3197 | 0.3264 | 0.3251 |
| VCM (CMFB output, tail gates) | 0.8016 | 0.8372 | 0.7532 |
| servo input Vc that nulls the output (V) | 0.3882 | 0.3869 | 0.396 |
| VDD - S+ (mV) | 447.8 | 172.5 | 760.7 |
| VDD current of this static bench, servo_gm2 carrying ~5.6 uA (uA) | 37.93 | 36.13 | 39.98 |

Margin of each saturated device: |Vds| - |Vds(sat)| in mV (the model's Vds(sat); in weak inversion
a few kT/q). The architecture asks for at least 50 mV everywhere (own row op_margin).

| device | tt | slow | fast |
|---|---|---|---|
| MI+ input | 221 | 274 | 149 |
| MI- input | 220 | 274 | 148 |
| MH+ drain hold | 491 | 507 | 463 |
| MH- drain hold | 457 | 470 | 433 |
| PS+ source-side source | 327 | 52 | 639 |
| PS- source-side source | 377 | 101 | 689 |
| NC+ tail cascode | 170 | 203 | 110 |
| NC- tail cascode | 155 | 190 | 91 |
| NT+ tail | 66 | 76 | 67 |
| NT- tail | 66 | 76 | 67 |
| MF+ voltage feedback | 1128 | 1215 | 1006 |
| MF- voltage feedback | 1135 | 1221 | 1013 |
| NF+ drain-hold follower | 1487 | 1353 | 1604 |
| NF- drain-hold follower | 1537 | 1403 | 1654 |
| NS+ follower sink | 148 | 112 | 195 |
| NS- follower sink | 99 | 63 | 146 |
| CMFB pair, FC side | 105 | 100 | 116 |
| CMFB pair, SC side | 406 | 109 | 756 |
| CMFB tail | 495 | 550 | 413 |
| CMFB load, output | 954 | 743 | 1176 |
| CMFB load, diode | 656 | 734 | 541 |
| **least** | **66** | **52** | **67** |
