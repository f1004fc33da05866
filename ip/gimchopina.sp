* gimchopina: chopper-stabilised current-feedback instrumentation amplifier, one channel (top level).
.include "tap_wires.sp"
.subckt gimchopina VDD VSS INP INN OUTP OUTN CSP CSN IBIAS CLK8K RST_N CHOP_EN SERVO_EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* input chopper (its own leaf, NMOS 8/0.15 in two fingers, 1.2 kOhm at slow; sizes and reasons in ip/chopper_in.sp)
XCHI INP INN GP GN P1 P1B P2 P2B VDD VSS chopper_in
* core; the voltage-feedback drains FPD/FND join the string ends FP/FN here (the loop-break port pair)
XCORE GP GN SP SN FP FN FP FN
+ TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31
+ IBN IBP IREF VDD VSS ina_core
XTRIM TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31
+ TOP TON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS trim_tap
* the 64 tap wires between the core and trim_tap (estimate from the floorplan, ip/tap_wires.sp)
XTW TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31
+ VSS tap_wires
* spike-removal buffers, unity gain (FB wired to OUT here: the stability bench breaks this wire)
XBUFP TOP BOP BOP IBBP VDD VSS srf_buf
XBUFN TON BON BON IBBN VDD VSS srf_buf
* demodulator: ip/chopper, NMOS 1/0.15 and PMOS 2/0.15 (~2 kOhm into 12 pF: 24 ns, far inside the 112 us track window)
XCHD BOP BON DP DN P1 P1B P2 P2B VDD VSS chopper
XSWP DP OUTP SRF VDD VSS srf_sw
XSWN DN OUTN SRF VDD VSS srf_sw
* DC servo. Loop sign: OUTP-OUTN > 0 makes CSP-CSN rise, which sources current out of IOP into S+ in phase 1 (S- in
* phase 2); that current leaves through RL2 and pulls the tap, and so the output, back down in both phases.
XG1 OUTP OUTN CSP CSN SEN IBG1 VDD VSS servo_gm1
XG2 CSP CSN IOP ION SEN IBG2 VDD VSS servo_gm2
* feedback chopper: ip/chopper as the demodulator (carries a few uA into the low-impedance S nodes)
XCHF IOP ION SP SN P1 P1B P2 P2B VDD VSS chopper
XCK CLK8K RST_N CHOP_EN SERVO_EN IBCK P1 P1B P2 P2B SRF SRFB SEN VDD VSS clkgen
XBIAS IBIAS IBN IBP IREF IBBP IBBN IBG1 IBG2 IBCK VDD VSS bias
* wire load estimates between blocks (~0.2 fF/um of minimum metal over ~100-300 um runs)
CWGP GP VSS 30f
CWGN GN VSS 30f
CWTOP TOP VSS 20f
CWTON TON VSS 20f
CWBOP BOP VSS 30f
CWBON BON VSS 30f
CWDP DP VSS 20f
CWDN DN VSS 20f
CWIOP IOP VSS 30f
CWION ION VSS 30f
CWP1 P1 VSS 60f
CWP1B P1B VSS 60f
CWP2 P2 VSS 60f
CWP2B P2B VSS 60f
CWSRF SRF VSS 40f
CWSEN SEN VSS 20f
.ends gimchopina
