trim_tap_alone: the tap that every trim code selects, trim_tap alone
* Row trim_tap_codes. TPk sits at 1.00 + 0.01 k V and TNk at 1.30 - 0.01 k V, inside the taps' 0.95-1.40 V, so
* neighbouring taps are 10 mV apart. VCODE sweeps the code 0..31 in DC points; TRIMk is bit k of it at VDD or 0 V.
* Figures: wrong = codes whose OP or ON is more than 1 mV from tap (code) of its side; worst_uv = the largest such
* distance over all codes.
VDD vdd 0 {vdd}
VCODE code 0 0
BTRIM0 trim0 0 v = v(vdd) * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
BTRIM1 trim1 0 v = v(vdd) * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
BTRIM2 trim2 0 v = v(vdd) * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
BTRIM3 trim3 0 v = v(vdd) * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
BTRIM4 trim4 0 v = v(vdd) * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
VTP0 tp0 0 1.00
VTP1 tp1 0 1.01
VTP2 tp2 0 1.02
VTP3 tp3 0 1.03
VTP4 tp4 0 1.04
VTP5 tp5 0 1.05
VTP6 tp6 0 1.06
VTP7 tp7 0 1.07
VTP8 tp8 0 1.08
VTP9 tp9 0 1.09
VTP10 tp10 0 1.10
VTP11 tp11 0 1.11
VTP12 tp12 0 1.12
VTP13 tp13 0 1.13
VTP14 tp14 0 1.14
VTP15 tp15 0 1.15
VTP16 tp16 0 1.16
VTP17 tp17 0 1.17
VTP18 tp18 0 1.18
VTP19 tp19 0 1.19
VTP20 tp20 0 1.20
VTP21 tp21 0 1.21
VTP22 tp22 0 1.22
VTP23 tp23 0 1.23
VTP24 tp24 0 1.24
VTP25 tp25 0 1.25
VTP26 tp26 0 1.26
VTP27 tp27 0 1.27
VTP28 tp28 0 1.28
VTP29 tp29 0 1.29
VTP30 tp30 0 1.30
VTP31 tp31 0 1.31
VTN0 tn0 0 1.30
VTN1 tn1 0 1.29
VTN2 tn2 0 1.28
VTN3 tn3 0 1.27
VTN4 tn4 0 1.26
VTN5 tn5 0 1.25
VTN6 tn6 0 1.24
VTN7 tn7 0 1.23
VTN8 tn8 0 1.22
VTN9 tn9 0 1.21
VTN10 tn10 0 1.20
VTN11 tn11 0 1.19
VTN12 tn12 0 1.18
VTN13 tn13 0 1.17
VTN14 tn14 0 1.16
VTN15 tn15 0 1.15
VTN16 tn16 0 1.14
VTN17 tn17 0 1.13
VTN18 tn18 0 1.12
VTN19 tn19 0 1.11
VTN20 tn20 0 1.10
VTN21 tn21 0 1.09
VTN22 tn22 0 1.08
VTN23 tn23 0 1.07
VTN24 tn24 0 1.06
VTN25 tn25 0 1.05
VTN26 tn26 0 1.04
VTN27 tn27 0 1.03
VTN28 tn28 0 1.02
VTN29 tn29 0 1.01
VTN30 tn30 0 1.00
VTN31 tn31 0 0.99
XDUT tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
+ op on trim0 trim1 trim2 trim3 trim4 vdd 0 trim_tap
.control
set num_threads=1
dc vcode 0 31 1
* the intended tap from the deck's own levels, which step evenly with k
let tap_p = v(tp0) + floor(v(code) + 0.25) * (v(tp1) - v(tp0))
let tap_n = v(tn0) + floor(v(code) + 0.25) * (v(tn1) - v(tn0))
let miss = (abs(v(op) - tap_p) gt 1m) + (abs(v(on) - tap_n) gt 1m)
let wrong = length(miss) * mean(miss gt 0)
let worst_p = vecmax(abs(v(op) - tap_p))
let worst_n = vecmax(abs(v(on) - tap_n))
let worst_uv = 5e5 * (worst_p + worst_n + abs(worst_p - worst_n))
echo "wrong = $&wrong"
echo "worst_uv = $&worst_uv"
.endc
.end
