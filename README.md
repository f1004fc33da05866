# gimchopina

gimchopina is a hard-macro, chopper-stabilised current-feedback instrumentation amplifier (CFIA) for a wearable
ECG/EEG chip on SKY130: one channel, gain 10 with a 5-bit gain trim, a DC servo that cancels ±50 mV of electrode
offset with a 0.5 Hz high-pass corner, a spike-removal filter after the chopper, and its own clock generator, aiming at
40 nV/√Hz at about 20 µA in the core (1.62–1.98 V, 0–70 °C, input common mode 0.7 V). Every block is transistors
(hand-written SPICE on the kit's pfet_01v8, nfet_01v8, res_high_po and cap_mim_m3_1), and the core is drawn
(layout/ina_core.py: common-centroid inputs in their own interleaved wells, interdigitated RL1/RL2), checked and
extracted. The technique follows *Low-power low-noise analog signal conditioning chip with on-chip drivers for
healthcare applications* (Microelectronics Journal 43, 2012), sections 3.1–3.4. The behavioural model, the
successive-approximation trim and the configuration logic come later (signoff/pending).

```
        10k   +---------+ G+-  +---------------------------+ taps +----------+ T+-  +---------+   +---------+   +--------+
 INP --/\/\-->| chopper |----->| ina_core (drawn)          |----->| trim_tap |----->| srf_buf |-->| chopper |-->| srf_sw |--> OUTP
 INN --/\/\-->|  (in)   |----->| MI: W/L 1400/0.25 (own    |----->| 5-bit    |----->| unity x2|-->| (demod) |-->| hold   |--> OUTN
              +---------+      | wells), drain-hold MH,    | 32/side +--^-------+      +---------+   +---------+   +--^-----+   |
                               | NMOS VF devices, cascoded |     TRIM[4:0]                                          SRF       |
                               | tails, CMFB to RL1 centre |                                                                  |
                               +------------^--------------+                                                                  |
                                         S+-|                                                                                 |
              +-----------+ I+- +-----------+--+        CSP --||-- CSN (1 uF off-chip)                                         |
              | servo_gm2 |---->| chopper (fb)  |         ^          ^                                                         |
              | class AB  |     +---------------+         +-servo_gm1+<-------------------- OUTP/OUTN ---------------------------+
              +-----^-----+                                (with its Vc clamp)
                    +---- CSP/CSN
 CLK8K, RST_N, CHOP_EN, SERVO_EN --> clkgen --> P1/P1B, P2/P2B (all three choppers), SRF/SRFB, SEN
 IBIAS (1 uA) --> bias --> every block
```

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit 3c4accb with an empty HOME, which runs
`signoff run` on signoff/gimchopina.toml and signoff/ina_core.toml side by side. In every bench that holds the
core, the core is its **extraction** (layout/ina_core.py, Magic, capacitance only, fingers merged by
tools/merge_fingers.py) and every other block its **schematic** (ngspice 45, the kit's models, junction areas and
wire-load estimates); the column "core" says which benches hold the core. Corners: tt = tt, 1.8 V, 27 °C; slow = ss,
1.62 V, 0 °C, res and cap high; fast = ff, 1.98 V, 70 °C, res and cap low. Where a row takes mismatch samples, the
cell is the worst of them (fixed seeds). A dash is a corner the row does not ask for. Stretch rows gate nothing.

Verdict: SIGNOFF OPEN for gimchopina (29 of 37 rows met; every row that fails stands in signoff/pending: the
model, trim-search, logic and flow rows, which are not built yet, and servo_noise) and SIGNOFF PASS for ina_core.

| row | limit | unit | tt | slow | fast | bench | core |
|---|---|---|---|---|---|---|---|
| noise | at most 40 | nV/rtHz | 31.838 | 31.19 | 33.849 | noise | extracted |
| gain_error | at most 1 | % | 0.1315 | 0.36788 | 0.040779 | channel | extracted |
| offset | at most 100 | uV | 4.5911 (worst of 20) | – | – | offset | extracted |
| cmrr | at least 80 | dB | 87.408 (worst of 20) | – | – | cmrr | extracted |
| linearity | at most 2 | % | – | 0.0057131 | – | linearity | extracted |
| channel_gain_tt | at least 9.8, at most 10.2 | V/V | 10.013 | – | – | channel | extracted |
| channel_gain | at least 9.5, at most 10.5 | V/V | 10.013 | 10.037 | 10.004 | channel | extracted |
| supply | at most 40 | uA | 30.029 | – | – | channel | extracted |
| noise_stretch (stretch) | at most 28 | nV/rtHz | 31.838 | – | – | noise | extracted |
| cmrr_chopped (stretch) | at least 100 | dB | 78.799 (worst of 5) | – | – | cmrr_chop | extracted |
| pm_core | at least 45 | deg | 80.633 | 79.548 | 82.262 | loop_core | extracted |
| pm_cmfb | at least 45 | deg | 55.234 | 53.367 | 54.35 | loop_cmfb | extracted |
| pm_servo | at least 45 | deg | 90.056 | 90.044 | 90.071 | loop_servo | extracted |
| pm_buffer | at least 45 | deg | 65.348 | 61.419 | 67.984 | loop_buf | none |
| startup | at most 500 | us | 81.832 | 86.702 | 75.388 | startup | extracted |
| servo_range | at least 9.5, at most 10.5 | V/V | 10.012 | 10.104 | 10.001 | servo_range | extracted |
| supply_offset | at most 40 | uA | 37.974 | – | – | servo_supply | extracted |
| op_margin | at least 50 | mV | 65.816 | 51.537 | 66.756 | op_core | extracted |
| servo_chop | at least -16.2, at most -5.4 | mV | -12.423 | – | – | servo_chop | extracted |
| servo_corner_lo | at least 0.35 | Hz | 0.50021 | 0.51323 | 0.45234 | loop_servo | extracted |
| servo_corner_hi | at most 0.75 | Hz | 0.52208 | 0.53045 | 0.47948 | loop_servo | extracted |
| servo_recover | at most 8 | s | 6.0121 | 5.8211 | 4.692 | servo_recover | extracted |
| cmrr_slow | at least 80 | dB | – | 82.381 (worst of 20) | – | cmrr | extracted |
| pm_gm2 | at least 45 | deg | 70.126 | 70.825 | 68.648 | loop_gm2 | none |
| pm_gm1_cmfb | at least 45 | deg | 87.838 | 88.18 | 87.802 | loop_g1cm | none |
| servo_noise | at most 10 | nV/rtHz | 403.95 | 356.72 | 466.01 | servo_noise | none |
| clkgen_srf_width_min | at least 9 | us | 12.463 | 13.24 | 11.583 | clkgen | none |
| clkgen_srf_width_max | at most 16 | us | 12.493 | 13.276 | 11.659 | clkgen | none |
| clkgen_lead | at least 100 | ns | 208.09 | 211.34 | 185.66 | clkgen | none |
| clkgen_gap_min | at least 50 | ns | 223.59 | 240.76 | 218.81 | clkgen | none |
| clkgen_gap_max | at most 1000 | ns | 254.64 | 276.78 | 224.43 | clkgen | none |
| clkgen_edges | at most 0 | count | 0 | 0 | 0 | clkgen | none |

The drawn core (signoff/ina_core.toml): DRC clean in KLayout's and Magic's decks, LVS matched, area
120,490 µm² (542.8 × 222.0 µm); its own row core_gain, the .ac gain at the middle tap on the extraction, is
10.006 / 10.042 / 10.017 (tt / slow / fast). doc/ina_core_layout.png shows it (layout/plot.py).

Other figures of the same run: channel supply current 30.0 / 29.1 / 31.4 µA and SRF hold 9.77 / 10.26 / 9.18 % of the time (tt / slow /
fast); chopped CMRR per sample 78.8, 92.9, 98.0, 89.3 and 108.7 dB, with the 50 Hz bin of each sample's toneless record at 91.6, 72.4, 89.8, 75.4 and 92.5 dB (the
slow drift of the servo settling the sample's offset, which the figure subtracts). The planted faults were caught:
tests/faults/swap_fb_chopper_phases.patch by servo_chop and tests/faults/input_well_at_centre_tap.patch by LVS.
The trim sweep on the extracted core (trim/sweep_tt.txt, `make trim-sweep`) picks code 16 (10.017); its neighbours
give 9.976 (15) and 10.057 (17). doc/noise-budget.md splits the noise by device group (schematic core), and
doc/crossings.md holds the crossing corners (two margins there stand in signoff/pending).

Wall time of each bench in that run (8 cores, benches and corners in parallel, one ngspice thread each):
channel 9.9–11.7 min a corner; servo_range 9.4–10.6 min a corner; cmrr_chop 16.5–17.6 min a sample (5 samples,
two records each); offset 1.1–2.4 min a sample (20 samples); servo_supply 3.7 min; op_core 3.1–3.4 min; loop_servo
2.9–3.0 min; linearity 2.2 min; servo_chop 1.4 min; clkgen 0.6 min; startup 0.4–0.5 min; servo_recover 0.2 min;
cmrr 0.1–0.2 min a sample; noise, loop_core, loop_cmfb, loop_buf, loop_g1cm, loop_gm2 and servo_noise under 0.1 min
each. The spec group of gimchopina took 27.1 min and its fault run 1.5 min; the whole `.ci/run` took 28.7 min.

The critical path is the chopped transients: the sign-off tool starts the benches of the locked rows first, in the
order of the limits file, so cmrr_chop (5 samples, each two 22 ms records) and then the own row servo_range (3
corners, 27 ms each) finish last. The fault run of gimchopina reruns servo_chop (1.5 min); the analog
configuration of the core takes about 50 s beside it.

Not met yet or not built (signoff/pending, printed by CI): the behavioural model and its trim search, the
successive-approximation trim (the typical code comes from the .ac sweep), gim_ctrl with its bench and flow, the own
rows servo_hold and modes, the servo's in-band noise (servo_noise), the Vc clamp's leakage and two margins at the
crossing corners.

## Use

On a fresh machine of this project's kind (ngspice 45, Magic, netgen, the SKY130 kit under `$PDK_ROOT`, and
`signoff`):

```
make deps     # the pinned Python packages (numpy, pytest, matplotlib, klayout)
make          # the main job: draws and extracts the core, then the whole channel at typical, a 1 mV 40 Hz tone
              # through 10 kOhm; prints its gain and supply current and writes doc/channel_tone.png (~10 min)
make test     # what CI runs: the Python tests, the drawn core, then `signoff run` on every configuration in signoff/
```

`make layout` writes build/gds/ina_core.gds and `make extract` its merged netlist. `make trim-sweep` reruns the
.ac sweep of the 32 trim codes at typical on the extracted core (trim/sweep_tt.txt) and rewrites the typical code
(trim/typical_code.spice). `python3 tools/noise_table.py` rewrites doc/noise-budget.md, `python3
tools/op_report.py` doc/operating-point.md and `python3 tools/gen_op_probes.py` the op_core replicas after a resize
of the core.

The project needs **signoff**, the sign-off tool on the machine's PATH (`signoff help`); it runs the benches at the
corners of the locked limits, with mismatch samples where rows ask for them, checks the drawn core (DRC, LVS,
extraction), and judges every figure. **Only a last line of `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means
that everything that failed is on the pending list, signoff/pending, which CI prints: it lists every figure not met
yet and every part of the specification not built yet.

## Layout of the project

| folder | what |
|---|---|
| ip/ | one leaf block a file (chopper, ina_core, trim_tap, srf_buf, srf_sw, servo_gm1, servo_gm2, clkgen, bias) and the top level gimchopina.sp |
| layout/ | ina_core.py, the klayout.db script that draws the core, and plot.py, its picture |
| benches/ | plain ngspice decks, one a bench, with shared harnesses in benches/inc/; benches/post.py turns transient records into figures; crossings.toml, the crossing corners (run by hand) |
| signoff/ | gimchopina.toml (kind models: cells, the drawn core, benches, own rows, faults), ina_core.toml (kind analog: the drawn core), the locked limits' copy, pending |
| model/ | measure.py: raw-file reader, DFT tone gain, whole-period means (the behavioural model is not built yet) |
| trim/ | the .ac trim sweep (sweep.sp, pick_code.py), its record and the typical code |
| tests/ | pytest tests of the measurements and tools (tests/cases/ holds the project's own inputs), planted faults in tests/faults/ |
| tools/ | generators and helpers: trim_tap's netlist, the finger merge, the op_core replicas, the noise table, the operating-point report, the channel plot |
| doc/ | design review (design_review.rst), design failures, crossing corners, operating points, noise budget, plots |
