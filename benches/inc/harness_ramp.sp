* Shared bench harness of the start-up deck: as inc/harness.sp (whose header lists the parameters), but the supplies,
* mode and trim pins ramp from 0 V in 20 us, and C_S is not preset (it starts at 0 V with every other node).
* The deck that includes this file defines, before the .include:
*   .param tone_dm=<peak differential input, V> tone_cm=<peak common-mode tone, V> ftone=<Hz>
*   .param vos_e=<electrode offset, V> chop_en=<0|1> servo_en=<0|1> t_rst=<reset release, s>
*   .param st1 st2 st3 st4 ts1 ts2 ts3: a differential staircase added to the tone: level st1 until ts1, st2 until
*          ts2, st3 until ts3, then st4 (1 us steps; all 0 where unused)
*   .param ac_dm=<.ac differential magnitude> ac_cm=<.ac common-mode magnitude> (0 in transient decks)
*   .param trim_code=<0..31>   (channel decks take it from ../trim/typical_code.spice)
* and the corner supplies {vdd}, {vcm}, {ibias}, {fclk} (given by the sign-off tool at each corner).
*
* Supply: VDD from an ideal bench source (its current is the IP's supply current); the 1 uA reference comes from
* a separate bench supply VBIAS so it is not counted as the IP's supply.
VDD vdd 0 pwl(0 0 20u {vdd})
VBIAS vbias 0 pwl(0 0 20u {vdd})
IBIAS vbias ibias {ibias}
* Electrodes: 10 kOhm each, differential tone split half and half, common-mode tone and electrode offset.
VEP ep 0 dc {vcm+vos_e/2} ac {ac_dm/2+ac_cm} sin({vcm+vos_e/2} {tone_dm/2+tone_cm} {ftone} 0 0 0)
VEN en 0 dc {vcm-vos_e/2} ac {-ac_dm/2+ac_cm} sin({vcm-vos_e/2} {-tone_dm/2+tone_cm} {ftone} 0 0 0)
VSTP eps ep pwl(0 {st1/2} {ts1} {st1/2} {ts1+1u} {st2/2} {ts2} {st2/2} {ts2+1u} {st3/2} {ts3} {st3/2} {ts3+1u} {st4/2})
VSTN ens en pwl(0 {-st1/2} {ts1} {-st1/2} {ts1+1u} {-st2/2} {ts2} {-st2/2} {ts2+1u} {-st3/2} {ts3} {-st3/2} {ts3+1u} {-st4/2})
REP eps inp 10k
REN ens inn 10k
* Clock: 8 kHz, 0..vdd, 20 ns edges, through 1 kOhm (the pad driver); first rising edge 20 us after reset release.
VCLK clks 0 pulse(0 {vdd} {t_rst+20u} 20n 20n {0.5/fclk-20n} {1/fclk})
RCLK clks clk8k 1k
* Breakpoints every 50 ns from 0.15 to 0.4 us after each CLK8K rising edge, as in harness.sp (a numerical aid, drives
* nothing): the delayed chop edge falls there and no source marks it (doc/failures.md).
.param tck={t_rst+20u}
VBRK brk 0 pwl(0 0 {tck} 0 {tck+150n} 1 {tck+200n} 0 {tck+250n} 1 {tck+300n} 0 {tck+350n} 1 {tck+400n} 0 {tck+1/fclk} 0) r={tck}
RBRK brk 0 1k
* Reset and mode pins from the bench, through 1 kOhm, 20 ns edges.
VRST rsts 0 pwl(0 0 {t_rst} 0 {t_rst+20n} {vdd})
RRST rsts rst_n 1k
VCHOP chop_en 0 pwl(0 0 20u {chop_en*vdd})
VSERVO servo_en 0 pwl(0 0 20u {servo_en*vdd})
* Trim code bits (TRIM4 is the MSB).
.param tb0={trim_code-2*floor(trim_code/2)}
.param tb1={floor(trim_code/2)-2*floor(trim_code/4)}
.param tb2={floor(trim_code/4)-2*floor(trim_code/8)}
.param tb3={floor(trim_code/8)-2*floor(trim_code/16)}
.param tb4={floor(trim_code/16)-2*floor(trim_code/32)}
VT0 trim0 0 pwl(0 0 20u {tb0*vdd})
VT1 trim1 0 pwl(0 0 20u {tb1*vdd})
VT2 trim2 0 pwl(0 0 20u {tb2*vdd})
VT3 trim3 0 pwl(0 0 20u {tb3*vdd})
VT4 trim4 0 pwl(0 0 20u {tb4*vdd})
* Servo capacitor: one 1 uF between the pins with 1 GOhm leakage; 20 pF of pad, package and board from each pin
* to ground (the largest expected).
CS csp csn 1u
RCS csp csn 1g
CPP csp 0 20p
CPN csn 0 20p
* Outputs: the next stage, 10 pF each.
CLP outp 0 10p
CLN outn 0 10p
X1 vdd 0 inp inn outp outn csp csn ibias clk8k rst_n chop_en servo_en trim0 trim1 trim2 trim3 trim4 gimchopina
