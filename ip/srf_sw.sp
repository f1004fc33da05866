* srf_sw: spike-removal sample switch, one per side, between the demodulator chopper and
* OUTP/OUTN (after Joshi et al., section 3.3). One PMOS switch (body VDD, gate SRF) and an
* on-chip MIM hold capacitor from OUT to VSS, in parallel with the 10 pF of the next stage.
*   SRF low  (VSS): switch on  = track (112 us of each 125 us chopper half period)
*   SRF high (VDD): switch off = hold  (12.5 us around each chopper edge)
* There is no complementary clock for a half-size dummy, so the switch is small instead: its
* channel and overlap charge (~0.4 fC) make a held step of +21..+44 uV into 12 pF. Both sides use
* the same leaf at nearly the same level, so the step is common mode; it differs between the sides
* by ~60 uV per volt of level difference (<= 12 uV at 0.2 V), during the 10% of the time held.
.subckt srf_sw IN OUT SRF VDD VSS
XMS IN SRF OUT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MS: L=0.15 for the lowest |Vth| (the body sits at VDD, up to 1.2 V above the source at fast);
*     W=1: Ron <= 45 kOhm at 0.8 V/fast, and only ~0.4 fC of channel + overlap charge to inject
XCH OUT VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* CH: 32 x 32 um MIM = 2.07 pF (2 fF/um^2 + edge); >= 2 pF with the cap corners (+/-0.05 um on each edge)
.ends srf_sw
