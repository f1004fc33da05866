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

The figures here come from one run: `.ci/run` on a clean clone of commit a20e557 with an empty HOME, which runs the
Python tests, draws and extracts the six drawn cells, and runs `signoff run` on every configuration in signoff/ side
by side. doc/datasheet.md has the table of every row with its minimum, typical and maximum over the corners, its
source and this run. In every bench that holds them, the drawn cells are their extractions (capacitance only,
fingers merged by tools/merge_fingers.py) and the servo, clkgen and bias their schematics.

- gimchopina: spec SIGNOFF OPEN, 46 of 52 items met. The six misses stand in signoff/pending with their reasons:
  servo_noise (34.2–46.4 nV/√Hz at 10 Hz against 10), servo_noise_offset (384–572 against 20), servo_gout
  (0.33–1.71 µS against 0.1), modes_spike at slow (103.0 µV against 100; 71.6 µV at the least over the corners),
  gain_offset_shift at slow (1.34 % against 0.3) and buf_margin at slow (13.5 mV against 50). The channel gain
  reads 10.010–10.039, servo_range 10.014–10.068, servo_reenable 0.540–0.613 mV, and srf_buf's phase margin,
  driven from trim_tap as in the top level, 57.5–62.9° while it holds and 80.6–84.5° while it tracks.
- ina_core, chopper_in, chopper, trim_tap, srf_buf and srf_sw: SIGNOFF PASS each (DRC in KLayout and Magic, LVS,
  extraction and the cell's own row; doc/datasheet.md, "Drawn cells"). chopper_in's planted layout fault (one
  NMOS gate on the wrong phase strap) is caught by LVS, as is the core's, and the three planted faults of
  gimchopina (feedback-chopper phases swapped, RL1 one unit short, gim_ctrl's shift reversed) are caught.
- The stretch rows noise_stretch (31.8 nV/√Hz against 28) and cmrr_chopped (99.4 dB against 100 on one of five
  samples) are missed; they gate nothing.

CI time is not met. The run took 112.0 min (787 min of CPU) on an otherwise idle machine: the spec group of
gimchopina 101.4 min and its planted faults 9.6 min after it, against the 60 that the project keeps to and close
to CI's own 120. Channel took 36–40 min a corner and a cmrr_chop sample 27–33 min, both starting at once with the
offset samples; the own rows' benches start after the locked rows' (servo_range and modes at 59 min, servo_range
at tt taking 43 min), so they set the end of the run. The model bench reads the channel bench's record and
takes 6–8 min a corner.

`make trim` ran at typical on the tree of commit 8f7e456 (trim_tap's select delay arrived during the run; at a
fixed code it moves no level): five chopped-channel runs of 9.1–10.0 min each, 47.3 min in
all, ending at code 16 (gain 10.0131, 0.131 %; its neighbour 15 gave 9.9727). trim/sar_tt.txt holds every step.
The .ac sweep (trim/sweep_tt.txt) finds the same code.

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
