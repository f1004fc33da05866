# gimchopina

gimchopina is a hard-macro, chopper-stabilised current-feedback instrumentation amplifier (CFIA) for a wearable
ECG/EEG chip on SKY130: one channel, gain 10 with a 5-bit gain trim set at test, a DC servo that cancels ±50 mV of
electrode offset with a 0.5 Hz high-pass corner, a spike-removal filter after the chopper, its own clock generator,
and a serial configuration register (1.62–1.98 V, 0–70 °C, input common mode 0.7 V). Every analog block is
transistors (hand-written SPICE on the kit's pfet_01v8, nfet_01v8, res_high_po and cap_mim_m3_1). The signal path is
drawn, checked and extracted: the core (layout/ina_core.py: common-centroid inputs in their own interleaved wells,
interdigitated RL1/RL2), both chopper leaves, trim_tap, srf_buf and srf_sw, and every bench that holds them
simulates their extractions. The servo, clkgen and bias are schematics. The technique follows *Low-power low-noise analog signal conditioning chip with on-chip drivers for
healthcare applications* (Microelectronics Journal 43, 2012), sections 3.1–3.4.

The datasheet, doc/datasheet.md, has the pins, the register, the tester trim procedure and the table of every
figure with its source and run.

```
        10k   +---------+ G+-  +---------------------------+ taps +----------+ T+-  +---------+   +---------+   +--------+
 INP --/\/\-->| chopper |----->| ina_core                  |----->| trim_tap |----->| srf_buf |-->| chopper |-->| srf_sw |--> OUTP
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
 CSB, SDI (CLK8K, RST_N) --> gim_ctrl (sky130hd logic) --> TRIM[4:0], CHOP_EN, SERVO_EN
```

## Use

On a fresh machine of this project's kind (ngspice 45, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
ORFS in `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and `signoff`):

```
make          # installs the pinned Python packages if one is missing, draws and extracts the cells, then runs the
              # whole channel at typical (1 mV 40 Hz through 10 kOhm), prints its gain and supply current and
              # writes doc/channel_tone.png (about 10 min)
make test     # what CI runs: the Python tests, the drawn cells, then `signoff run` on every configuration in signoff/
```

Other targets:

| target | what it does |
|---|---|
| `make trim` | the tester trim at typical (trim/sar.py): five chopped-channel runs, one per bit, written to trim/typical_code.spice with the record trim/sar_tt.txt |
| `make trim-sweep` | the .ac sweep of all 32 codes at typical, the cross-check of the tester trim (trim/sweep_tt.txt) |
| `make model-records` | the model's long records (model/records/); refused while tracked files under ip/, model/, benches/, signoff/, layout/, tools/ or trim/ have uncommitted changes, since each record names its commit |
| `make layout`, `make extract` | the drawn cells' GDS (build/gds/) and their merged extracted netlists (build/extracted/) |
| `make deps` | the pinned Python packages (requirements.txt: numpy, scipy, pytest, matplotlib, klayout) |

`python3 tools/gen_tap_wires.py` rewrites ip/tap_wires.sp (the tap wires' capacitance from the floorplan) after
make layout, `python3 layout/signal_path.py` draws doc/signal_path.png, `python3 tools/noise_table.py` rewrites doc/noise-budget.md, `python3 tools/op_report.py` doc/operating-point.md,
`python3 tools/gen_op_probes.py` the op_core replicas after a resize of the core, and `python3
tools/datasheet_table.py "RUN"` the datasheet's figure table from a sign-off run.

The project needs **signoff**, the sign-off tool on the machine's PATH (`signoff help`). It runs the benches at the
corners of the locked limits, with mismatch samples where rows ask for them, checks the drawn cells (DRC, LVS,
extraction), runs the planted faults, and judges every figure. **Only a last line of `SIGNOFF PASS` is signed
off.** `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which CI prints. It
lists every figure not met yet and every part of the specification not built yet.

## Results

Every figure here comes from one run: `.ci/run` on a clean clone of commit fee65f2 with an empty HOME, which runs
the Python tests, draws and extracts the core, and runs `signoff run` on signoff/gimchopina.toml and
signoff/ina_core.toml side by side. It took 86.4 min on this machine (8 cores) and exited 0. doc/datasheet.md has the
table of every row with its minimum, typical and maximum over the corners, its source and this run. In every bench
that holds the core, the core is its extraction (capacitance only, fingers merged by tools/merge_fingers.py) and
every other block its schematic.

- gimchopina: SIGNOFF OPEN, 44 of 48 judged rows met. The four misses stand in signoff/pending with their reasons:
  servo_noise (34.2–46.4 nV/√Hz at 10 Hz against 10), servo_noise_offset (384–572 against 20), servo_gout
  (0.34–1.71 µS against 0.1) and modes_spike at slow (159 µV against 100; 76.2 and 78.4 at tt and fast; 107 µV
  at slow with trim_tap's former CMOS tree, doc/failures.md). offset
  reads at most 3.0 µV over 20 mismatch samples, servo_range 10.014–10.079, startup 289–384 µs, the in-band noise
  0.56–0.58 µV rms over 0.5–150 Hz (model, noise_band ≤ 0.6).
- ina_core: SIGNOFF PASS (DRC, LVS, extraction, core_gain, area 120,490 µm²).
- All three planted faults of gimchopina were caught: the swapped feedback-chopper phases by servo_chop (+12.6 mV
  against −16.2…−5.4), RL1 one unit short by model_trim (5.3–6.0 % of error in all 20 samples), and the reversed
  shift of gim_ctrl by logic_bench (34,805 failures). The layout fault of the core was caught by LVS.
- Model and transistors agree on the 40 Hz channel gain to 0.002–0.034 % (model_agreement; in this run the model
  bench took the channel bench's record at all three corners), and the model's trim search leaves every one of 20
  mismatch samples within 0.192 % (model_trim).
- gim_ctrl: 0 failures and 0 unknown outputs in Icarus, 0 routing and antenna violations, worst slack 0.944 ns at
  slow and 0.296 ns at fast (flow).

Since the run of dd516cc the servo was made quiet (doc/design_review.rst, S8–S15 and R25–R32), servo_gm1 sends its
tops' current to DM, a node at the pins' level, while SEN is low, servo_range and cmrr_chop find the servo's settled
Vc of the same circuit in their own decks (benches/inc/servo_settle.sp), trim/tester_tt.txt records the tester's
gain on three mismatch samples against the .ac gain of the same sample (−0.015 / +0.035 / +0.001 %), and
trim/sar_tt.txt was regenerated with the servo held (code 16 again). The clean-clone CI of 406a98d ran past CI's
two hours; trim_tap's tree is now PMOS switches alone and three benches ask the simulator for less
(doc/failures.md, "CI ran past its 7200 s").

Since fee65f2 (not yet through a whole CI): the benches loop_buf, gain_offset and servo_reenable solve their levels
in their own decks (new rows buf_margin and gain_offset_shift, both failing at slow and pending), op_core and
servo_noise search the servo's settled Vc instead of sweeping it, and the input chopper is its own leaf
(ip/chopper_in.sp). A clean-clone CI of 38dca66, which also had trim_tap's switches as low-threshold PMOS, took
89.2 min and ended SIGNOFF FAIL on cmrr_slow (79.3 dB on one mismatch sample at slow, limit 80); 5d75c44 put the
standard switches back, after which `signoff sim` read cmrr_slow 80.44 dB at the least over the 20 samples. The
current tree has not been through CI; the figures above are still those of fee65f2.

`make trim` ran at typical on the tree of commit 8f7e456 (trim_tap's select delay arrived during the run; at a
fixed code it moves no level): five chopped-channel runs of 9.1–10.0 min each, 47.3 min in
all, ending at code 16 (gain 10.0131, 0.131 %; its neighbour 15 gave 9.9727). trim/sar_tt.txt holds every step.
The .ac sweep (trim/sweep_tt.txt) finds the same code.

Wall time in the run of fee65f2, 8 cores, one ngspice thread a run (from the run folders' file times; a sample or
corner is one run): the spec group took 78.4 min (4706 s) and the planted faults 7.6 min after it (the RL1 fault: a
new extraction, then model_trim on 20 samples, two at a time).

| bench | runs | each, min | bench | runs | each, min |
|---|---|---|---|---|---|
| servo_range | 3 | 26.5–31.5 | servo_supply | 1 | 10.3 |
| channel | 3 | 22.8–27.6 | op_core | 3 | 9.0–9.8 |
| cmrr_chop | 5 | 23.4–25.9 | servo_reenable | 3 | 8.4–9.9 |
| modes | 3 | 17.5–22.3 | startup | 3 | 1.1–8.7 |
| servo_noise | 3 | 10.2–12.9 | model | 3 | 4.7–6.4 |
| linearity | 1 | 5.5 | servo_chop | 1 | 4.7 |
| offset | 20 | 3.0–4.9 | loop_servo | 3 | 2.7–3.7 |
| clkgen | 3 | 1.2–2.4 | flow | 1 | 2.0 |
| model_trim | 20 | 0.6–0.9 | cmrr (tt and slow) | 40 | 0.3–0.5 |

The sign-off tool starts the locked rows' benches first and the project's own rows' after them, so the critical
path is the locked benches (channel and offset from the start, cmrr_chop from minute 16; all started by minute 41) and then
servo_range, the first of the own rows, from 41.2 to 72.8 min, while servo_noise and servo_reenable, started at 65
and 67 min, ended at 78.3 min; then the faults. About 611 min of simulation in all, 97 % of 8 cores over the spec
group. 86 min is inside CI's 120 but above the 60 that the project keeps to: the simulation itself has to shrink
again (the chopped transients spend ~10 Newton iterations a step at the clock edges, doc/failures.md), and starting
servo_noise and servo_reenable right after servo_range would shorten the tail by about 5 min.

## Layout of the project

| folder | what |
|---|---|
| ip/ | one leaf block a file (chopper_in, chopper, ina_core, trim_tap, srf_buf, srf_sw, servo_gm1, servo_gm2, clkgen, bias) and the top level gimchopina.sp |
| layout/ | one klayout.db script a drawn cell (ina_core, chopper_in, chopper, trim_tap, srf_buf, srf_sw), the device drawers they share (devices.py), the core's picture (plot.py) and the floorplan picture (signal_path.py) |
| rtl/ | gim_ctrl.sv, the configuration register, and its Icarus testbenches (rtl/tb/) |
| flow/ | the stock OpenROAD flow script of gim_ctrl on sky130hd (flow.py, config.mk, constraint.sdc) |
| benches/ | plain ngspice decks, one a bench, with shared harnesses in benches/inc/; post.py turns transient records into figures; model/ holds the model bench's block decks; logic.py and modes.sh are command benches; crossings.toml, the crossing corners (run by hand) |
| model/ | the behavioural model (channel.py, params.py, blocks.py), its bench (bench.py), the trim search (trim.py), the long records (records.py) and the raw-file measurements (measure.py) |
| trim/ | the tester trim (sar.py, step.sp), its record and the typical code; the .ac sweep (sweep.sp, pick_code.py) |
| signoff/ | gimchopina.toml (kind models: cells, the drawn cells' extractions, benches, own rows, faults), one configuration of kind analog a drawn cell (ina_core, chopper_in, chopper, trim_tap, srf_buf, srf_sw), the locked limits' copy, pending |
| tests/ | pytest tests of the measurements, the model and the tools (tests/cases/ holds the project's own inputs), planted faults in tests/faults/ |
| tools/ | generators and helpers: trim_tap's netlist, the tap wires, the finger merge, the op_core replicas, the noise table, the operating-point report, the datasheet table, the channel plot |
| doc/ | datasheet, design review (design_review.rst), design failures, model notes, crossing corners, operating points, noise budget, plots |
