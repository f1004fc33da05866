# gimchopina

gimchopina is a hard-macro, chopper-stabilised current-feedback instrumentation amplifier (CFIA) for a wearable
ECG/EEG chip on SKY130: one channel, gain 10 with a 5-bit gain trim, a DC servo that cancels ±50 mV of electrode
offset with a 0.5 Hz high-pass corner, a spike-removal filter after the chopper, and its own clock generator, aiming at
40 nV/√Hz at about 20 µA in the core (1.62–1.98 V, 0–70 °C, input common mode 0.7 V). Every block is transistors
(hand-written SPICE on the kit's pfet_01v8, nfet_01v8, res_high_po and cap_mim_m3_1). The technique follows
*Low-power low-noise analog signal conditioning chip with on-chip drivers for healthcare applications*
(Microelectronics Journal 43, 2012), sections 3.1–3.4. This landing is the whole channel as first-cut transistors
(schematic); the core's layout, the behavioural model, the successive-approximation trim and the configuration logic
come later (signoff/pending).

```
        10k   +---------+ G+-  +---------------------------+ taps +----------+ T+-  +---------+   +---------+   +--------+
 INP --/\/\-->| chopper |----->| ina_core                  |----->| trim_tap |----->| srf_buf |-->| chopper |-->| srf_sw |--> OUTP
 INN --/\/\-->|  (in)   |----->| MI: W/L 1000/0.18 (own    |----->| 5-bit    |----->| unity x2|-->| (demod) |-->| hold   |--> OUTN
              +---------+      | wells), drain-hold MH,    | 32/side +--^-------+      +---------+   +---------+   +--^-----+   |
                               | NMOS VF devices, cascoded |     TRIM[4:0]                                          SRF       |
                               | tails, CMFB to RL1 centre |                                                                  |
                               +------------^--------------+                                                                  |
                                         S+-|                                                                                 |
              +-----------+ I+- +-----------+--+        CSP --||-- CSN (1 uF off-chip)                                         |
              | servo_gm2 |---->| chopper (fb)  |         ^          ^                                                         |
              | class AB  |     +---------------+         +-servo_gm1+<-------------------- OUTP/OUTN ---------------------------+
              +-----^-----+
                    +---- CSP/CSN
 CLK8K, RST_N, CHOP_EN, SERVO_EN --> clkgen --> P1/P1B, P2/P2B (all three choppers), SRF/SRFB, SEN
 IBIAS (1 uA) --> bias --> every block
```

## Results

Every figure below comes from the **schematic** (ngspice 45, the kit's models, no layout extracted) in one run:
`signoff run signoff/gimchopina.toml` of commit 2159731, called by `.ci/run` on a clean clone with an empty HOME
(every figure the same as in the same run of commit f07402a; verdict SIGNOFF OPEN: 25 of 32 rows met; the 7 rows that fail are the model, trim-search, logic and flow rows, which
are not built yet and stand in signoff/pending). Corners: tt = tt, 1.8 V, 27 °C; slow = ss, 1.62 V, 0 °C; fast = ff,
1.98 V, 70 °C. Where a row takes mismatch samples, the cell is the worst of them (fixed seeds). A dash is a corner the
row does not ask for. Stretch rows are goals and do not fail the run; both are missed.

| row | limit | unit | tt | slow | fast | bench |
|---|---|---|---|---|---|---|
| noise | at most 40 | nV/rtHz | 35.32 | 35.59 | 36.97 | noise |
| gain_error | at most 1 | % | 0.06765 | 0.2741 | 0.8168 | channel |
| offset | at most 100 | uV | 1.633 (worst of 20) | – | – | offset |
| cmrr | at least 80 | dB | 87.86 (worst of 20) | – | – | cmrr |
| linearity | at most 2 | % | – | 0.04647 | – | linearity |
| channel_gain_tt | at least 9.8, at most 10.2 | V/V | 9.993 | – | – | channel |
| channel_gain | at least 9.5, at most 10.5 | V/V | 9.993 | 10.03 | 9.918 | channel |
| supply | at most 40 | uA | 29 | – | – | channel |
| pm_core | at least 45 | deg | 84.77 | 83.34 | 86.13 | loop_core |
| pm_cmfb | at least 45 | deg | 53.83 | 51.92 | 54.38 | loop_cmfb |
| pm_servo | at least 45 | deg | 90.06 | 90.06 | 90.07 | loop_servo |
| pm_buffer | at least 45 | deg | 105.8 | 117.6 | 97.46 | loop_buf |
| startup | at most 500 | us | 261.3 | 288.3 | 224.9 | startup |
| servo_chop | at least -16.2, at most -5.4 | mV | -12.64 | – | – | servo_chop |
| servo_corner_lo | at least 0.35 | Hz | 0.5026 | 0.4225 | 0.4312 | loop_servo |
| servo_corner_hi | at most 0.75 | Hz | 0.5078 | 0.5296 | 0.4561 | loop_servo |
| pm_gm1_cmfb | at least 45 | deg | 87.87 | 88.21 | 87.84 | loop_g1cm |
| clkgen_srf_width_min | at least 9 | us | 12.48 | 13.25 | 11.66 | clkgen |
| clkgen_srf_width_max | at most 16 | us | 12.49 | 13.28 | 11.68 | clkgen |
| clkgen_lead | at least 100 | ns | 221.7 | 240.9 | 204.9 | clkgen |
| clkgen_gap_min | at least 50 | ns | 235.6 | 261.7 | 220.9 | clkgen |
| clkgen_gap_max | at most 1000 | ns | 241.6 | 266 | 227.8 | clkgen |
| clkgen_edges | at most 0 | count | 0 | 0 | 0 | clkgen |
| cmrr_slow | at least 80 | dB | – | 85.37 (worst of 20) | – | cmrr |
| op_margin | at least 50 | mV | 59.6 | 62.82 | 59.98 | op_core |
| noise_stretch (stretch) | at most 28 | nV/rtHz | 35.32 | – | – | noise |
| cmrr_chopped (stretch) | at least 100 | dB | 75.32 (worst of 5) | – | – | cmrr_chop |

Other figures of the channel bench in the same run: supply current 29.0 / 28.2 / 30.2 µA and SRF hold 9.97 / 10.7 /
9.24 % of the time (tt / slow / fast). The planted fault tests/faults/swap_fb_chopper_phases.patch was caught by
servo_chop (+12.7 mV against the row's −16.2 to −5.4 mV). doc/channel_tone.png is the tt channel record of the run of f07402a
(tools/plot_channel.py); doc/operating-point.md holds the core's operating points from that run's op_core.

Wall time of each bench in the run of f07402a (8 cores, benches and corners in parallel, one ngspice thread each):
channel 24–26 min a corner (28.5–30 min in the run of 2159731); cmrr_chop 10–12 min a sample (5 samples); offset ~1.4 min a sample (20 samples); linearity 2.6 min;
loop_servo 2.0–2.3 min a corner (an 18-step bisection of the settled servo at each of three offsets); op_core 2.0–2.6
min; servo_chop 2.2 min; startup 0.5–0.7 min; clkgen 11 s; cmrr 6–10 s a sample; noise, loop_core, loop_cmfb,
loop_buf and loop_g1cm under 5 s each. The spec group took 26.3 min and the fault run 2.2 min (30.2 and 1.7 min in the run of 2159731).

Not met yet or not built (signoff/pending, printed by CI): the behavioural model and its trim search, the
successive-approximation trim (the typical code 17 comes from the .ac sweep in trim/sweep_tt.txt), gim_ctrl with its
bench and flow, the drawn and extracted core, the own rows servo_range, servo_hold and modes, servo_gm2's in-band
noise (27 pA/√Hz at 10 Hz against a budget of 1) and the servo's overload state.

## Use

On a fresh machine of this project's kind (ngspice 45, the SKY130 kit under `$PDK_ROOT`, and `signoff`):

```
make deps     # the pinned Python packages (numpy, pytest, matplotlib)
make          # the main job: the whole channel at typical, a 1 mV 40 Hz tone through 10 kOhm;
              # prints its gain and supply current and writes doc/channel_tone.png (~25 min)
make test     # what CI runs: the Python tests, then `signoff run` on every configuration in signoff/
```

`make trim-sweep` reruns the .ac sweep of the 32 trim codes at typical (trim/sweep_tt.txt) and rewrites the typical
code (trim/typical_code.spice). `python3 tools/noise_table.py` rewrites doc/noise-budget.md.

The project needs **signoff**, the sign-off tool on the machine's PATH (`signoff help`); it runs the benches at the
corners of the locked limits, with mismatch samples where rows ask for them, and judges every figure. **Only a last
line of `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that everything that failed is on the pending list,
signoff/pending, which CI prints: it lists every figure not met yet and every part of the specification not built yet.

## Layout of the project

| folder | what |
|---|---|
| ip/ | one leaf block a file (chopper, ina_core, trim_tap, srf_buf, srf_sw, servo_gm1, servo_gm2, clkgen, bias) and the top level gimchopina.sp |
| benches/ | plain ngspice decks, one a bench, with shared harnesses in benches/inc/; benches/post.py turns transient records into figures |
| signoff/ | gimchopina.toml (kind models: cells, benches, own rows, faults), the locked limits' copy, pending |
| model/ | measure.py: raw-file reader, DFT tone gain, whole-period means (the behavioural model is not built yet) |
| trim/ | the .ac trim sweep (sweep.sp, pick_code.py), its record and the typical code |
| tests/ | pytest tests of the measurements (tests/cases/ holds the project's own inputs), planted faults in tests/faults/ |
| tools/ | generators: trim_tap's netlist, the noise table, the operating-point report, the channel plot |
| doc/ | review table, design failures, operating points, noise budget, plots |
