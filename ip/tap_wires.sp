* tap_wires: the wiring capacitance of the gain-string taps between ina_core and trim_tap (written by
* tools/gen_tap_wires.py from the two drawn cells; rerun it after either layout changes).
* trim_tap sits 2 um above the core, its origin at core x = -2.05 um; each wire is |dx| + |dy| from
* the tap's label to its input, at 0.2 fF/um. Lengths 20-262 um, 81 um on average.
.subckt tap_wires TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31 VSS
CTP0 TP0 VSS 26.1f $ 131 um
CTP1 TP1 VSS 14.7f $ 74 um
CTP2 TP2 VSS 19.0f $ 95 um
CTP3 TP3 VSS 16.7f $ 83 um
CTP4 TP4 VSS 19.0f $ 95 um
CTP5 TP5 VSS 16.7f $ 83 um
CTP6 TP6 VSS 19.0f $ 95 um
CTP7 TP7 VSS 16.7f $ 83 um
CTP8 TP8 VSS 19.0f $ 95 um
CTP9 TP9 VSS 16.7f $ 83 um
CTP10 TP10 VSS 19.0f $ 95 um
CTP11 TP11 VSS 16.7f $ 83 um
CTP12 TP12 VSS 19.0f $ 95 um
CTP13 TP13 VSS 16.7f $ 83 um
CTP14 TP14 VSS 19.0f $ 95 um
CTP15 TP15 VSS 16.7f $ 83 um
CTP16 TP16 VSS 19.0f $ 95 um
CTP17 TP17 VSS 16.7f $ 83 um
CTP18 TP18 VSS 19.0f $ 95 um
CTP19 TP19 VSS 16.1f $ 81 um
CTP20 TP20 VSS 15.6f $ 78 um
CTP21 TP21 VSS 13.2f $ 66 um
CTP22 TP22 VSS 15.6f $ 78 um
CTP23 TP23 VSS 13.2f $ 66 um
CTP24 TP24 VSS 15.6f $ 78 um
CTP25 TP25 VSS 13.2f $ 66 um
CTP26 TP26 VSS 15.6f $ 78 um
CTP27 TP27 VSS 13.2f $ 66 um
CTP28 TP28 VSS 15.6f $ 78 um
CTP29 TP29 VSS 13.2f $ 66 um
CTP30 TP30 VSS 15.6f $ 78 um
CTP31 TP31 VSS 52.4f $ 262 um
CTN0 TN0 VSS 3.9f $ 20 um
CTN1 TN1 VSS 7.2f $ 36 um
CTN2 TN2 VSS 10.1f $ 50 um
CTN3 TN3 VSS 7.7f $ 39 um
CTN4 TN4 VSS 10.1f $ 50 um
CTN5 TN5 VSS 7.7f $ 39 um
CTN6 TN6 VSS 10.1f $ 50 um
CTN7 TN7 VSS 7.7f $ 39 um
CTN8 TN8 VSS 10.1f $ 50 um
CTN9 TN9 VSS 7.7f $ 39 um
CTN10 TN10 VSS 10.1f $ 50 um
CTN11 TN11 VSS 7.7f $ 39 um
CTN12 TN12 VSS 10.1f $ 50 um
CTN13 TN13 VSS 7.7f $ 39 um
CTN14 TN14 VSS 10.1f $ 50 um
CTN15 TN15 VSS 7.7f $ 39 um
CTN16 TN16 VSS 10.1f $ 50 um
CTN17 TN17 VSS 7.7f $ 39 um
CTN18 TN18 VSS 10.1f $ 50 um
CTN19 TN19 VSS 7.0f $ 35 um
CTN20 TN20 VSS 24.5f $ 123 um
CTN21 TN21 VSS 22.2f $ 111 um
CTN22 TN22 VSS 24.5f $ 123 um
CTN23 TN23 VSS 22.2f $ 111 um
CTN24 TN24 VSS 24.5f $ 123 um
CTN25 TN25 VSS 22.2f $ 111 um
CTN26 TN26 VSS 24.5f $ 123 um
CTN27 TN27 VSS 22.2f $ 111 um
CTN28 TN28 VSS 24.5f $ 123 um
CTN29 TN29 VSS 22.2f $ 111 um
CTN30 TN30 VSS 24.5f $ 123 um
CTN31 TN31 VSS 30.3f $ 152 um
.ends tap_wires
