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

RESULTS_TABLE

## Use

On a fresh machine of this project's kind (ngspice 45, the SKY130 kit under `$PDK_ROOT`, and `signoff`):

```
make deps     # the pinned Python packages (numpy, pytest, matplotlib)
make          # the main job: the whole channel at typical, a 1 mV 40 Hz tone through 10 kOhm;
              # prints its gain and supply current and writes docs/channel_tone.png (~25 min)
make test     # what CI runs: the Python tests, then `signoff run` on every configuration in signoff/
```

`make trim-sweep` reruns the .ac sweep of the 32 trim codes at typical (trim/sweep_tt.txt) and rewrites the typical
code (trim/typical_code.spice). `python3 tools/noise_table.py` rewrites docs/noise-budget.md.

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
| tools/ | generators: trim_tap's netlist, the noise table, the channel plot |
| docs/ | review table, design failures, operating points, noise budget, plots |
