# Operating points of the core

Written by tools/op_report.py from the op_core bench (benches/op_core.sp) in the signoff run of commit f07402a (.ci/run on a clean clone); schematic. The
static channel with the choppers held in phase 1, trim_tap at the typical code, buffers and outputs as
load, the bias block, and +50 mV of electrode offset with servo_gm2's input set where the output is
nulled (the settled servo): the plan's headroom case, S+ at its highest. Voltages in V unless marked.

| node | tt, 1.8 V, 27 C | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C |
|---|---|---|---|
| S+ (source of MI+, RL1 end) | 1.26 | 1.379 | 1.096 |
| S- | 1.21 | 1.329 | 1.046 |
| F+ (far end of the string) | 1.092 | 1.196 | 0.9453 |
| F- | 1.096 | 1.199 | 0.9488 |
| selected tap T+ (code 17) | 1.102 | 1.207 | 0.9542 |
| selected tap T- | 1.102 | 1.207 | 0.9545 |
| D+ (drain of MI+) | 0.9615 | 1.027 | 0.8695 |
| X+ (high-impedance node) | 0.5488 | 0.5832 | 0.5031 |
| Y+ (tail under the cascode) | 0.3181 | 0.3244 | 0.3233 |
| VCM (CMFB output, tail gates) | 0.8077 | 0.8467 | 0.7598 |
| servo input Vc that nulls the output (V) | 0.3935 | 0.4052 | 0.4093 |
| VDD - S+ (mV) | 539.9 | 241.4 | 883.7 |
| VDD current of this static bench, servo_gm2 carrying ~5.6 uA (uA) | 38.78 | 36.88 | 41.1 |

Margin of each saturated device: |Vds| - |Vds(sat)| in mV (the model's Vds(sat); in weak inversion
a few kT/q). The architecture asks for at least 50 mV everywhere (own row op_margin).

| device | tt | slow | fast |
|---|---|---|---|
| MI+ input | 252 | 309 | 173 |
| MI- input | 251 | 308 | 172 |
| MH+ drain hold | 365 | 400 | 312 |
| MH- drain hold | 331 | 364 | 282 |
| PS+ source-side source | 421 | 122 | 764 |
| PS- source-side source | 471 | 172 | 814 |
| NC+ tail cascode | 171 | 204 | 111 |
| NC- tail cascode | 156 | 192 | 92 |
| NT+ tail | 60 | 67 | 60 |
| NT- tail | 60 | 67 | 60 |
| MF+ voltage feedback | 1040 | 1148 | 885 |
| MF- voltage feedback | 1046 | 1154 | 892 |
| NF+ drain-hold follower | 1487 | 1353 | 1604 |
| NF- drain-hold follower | 1537 | 1403 | 1654 |
| NS+ follower sink | 148 | 112 | 195 |
| NS- follower sink | 99 | 63 | 146 |
| CMFB pair, FC side | 213 | 193 | 251 |
| CMFB pair, SC side | 399 | 77 | 780 |
| CMFB tail | 336 | 408 | 227 |
| CMFB load, output | 946 | 731 | 1167 |
| CMFB load, diode | 762 | 844 | 644 |
| **least** | **60** | **63** | **60** |
