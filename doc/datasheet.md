# gimchopina datasheet

gimchopina is one channel of a chopper-stabilised current-feedback instrumentation amplifier for wearable ECG and
EEG front ends, delivered as a hard macro on SKY130. The differential input is chopped at 4 kHz ahead of a
current-feedback core with a gain of 10, demodulated after two unity-gain buffers, and held during every chopper
edge by a spike-removal filter. A DC servo feeds a current back into the core, which cancels up to ±50 mV of
electrode offset and sets a 0.5 Hz high-pass corner. A 5-bit tap on the feedback resistor trims the gain at test.
The macro makes its own chopper phases and hold pulse from an 8 kHz clock, and takes one 1 µA bias current. The
technique follows *Low-power low-noise analog signal conditioning chip with on-chip drivers for healthcare
applications* (Microelectronics Journal 43, 2012), sections 3.1 to 3.4.

The supply is 1.62 to 1.98 V and the temperature range 0 to 70 °C. The input common mode is 0.7 V.

## Signal path

- The input chopper swaps INP and INN at 4 kHz ahead of the core's gates (G+ and G−).
- The core (ina_core) holds each input device's source at its gate plus a fixed Vsg, so the input voltage appears
  across RL1 (8 units of 1.25 kΩ). The same current flows on through each half of RL2, and the selected tap reads
  (1 + 2 R_tap/RL1) times the input. Each input is a weak-inversion PMOS (W/L = 1400/0.25) in its own n-well tied to
  its source, with a Vds-holding device above its drain, a cascoded NMOS tail, and an NMOS voltage-feedback device
  that sinks the string current. An internal common-mode loop senses the RL1 centre tap.
- trim_tap selects one of 32 taps per side through a five-level tree of PMOS switches (the taps sit at 0.95–1.40 V,
  where a PMOS with its gate at ground conducts at every corner). The selected tap drives only the buffer's input,
  a gate and a 3.2 pF capacitor, so the switches carry only that load's charging current, which settles in an
  estimated 0.2–0.3 µs, well inside the SRF hold, and their resistance does not move the gain. The capacitor holds the buffer's gate to the tap near the buffer's crossover, which the switches alone
  would not.
- Two folded-cascode buffers (srf_buf) drive the demodulator. They sit inside the chopper pair, so their offset
  and flicker noise are chopped away. The offsets of the core and of servo_gm2 leave the demodulator as a square
  wave at the 4 kHz chopping rate (the chopping ripple), which nothing in the macro filters, so the next stage
  must filter it.
- The sample switches (srf_sw) open for about 12.5 µs after each CLK8K rising edge (the SRF pulse, 10 % of the
  time) and hold the outputs on a 2 pF MIM plus the 10 pF load while the chopper edges settle.
- The servo integrates OUTP − OUTN with servo_gm1 into the off-chip capacitor C_S on CSP and CSN. servo_gm2 turns
  the capacitor voltage Vc into a class-AB current that the feedback chopper steers into the RL1 ends, so the
  output is pulled back towards zero. The unity-gain frequency of this loop is the high-pass corner.

## Noise

The white floor is set by the core and is chopped out of the band. Below a few hundred hertz the servo adds its
own noise, because servo_gm2's current reaches the core unchopped through the feedback chopper and servo_gm1's
input noise passes the servo loop below its corner.

| figure | value | source |
|---|---|---|
| input noise floor, mean over 3–5 kHz | 31.8 nV/√Hz (tt), 31.2 to 34.0 over the corners | extracted core, .noise with the choppers held (row noise, CI run of a20e557) |
| in-band noise, 0.5–150 Hz (ECG) | 0.56 µV rms (tt), 0.55 to 0.58 over the corners | model, output noise over the band divided by the 40 Hz gain (row noise_band, CI run of a20e557) |
| in-band noise, 0.5–100 Hz (EEG) | 0.47 µV rms (tt), 0.47 to 0.49 over the corners | the same |
| in-band noise at ±50 mV of electrode offset, 0.5–150 Hz | 3.2 µV rms (tt) | the same, servo_gm2 at the offset's current |
| servo noise at 10 Hz, input-referred, Vc = 0 | 34 to 46 nV/√Hz | schematic servo (row servo_noise, missed) |
| servo noise at 10 Hz at ±50 mV | 380 to 570 nV/√Hz | schematic servo (row servo_noise_offset, missed) |

At zero offset the band noise is within 0.6 µV rms, with servo_gm2 giving 0.33 µV rms and servo_gm1 0.07 µV rms of
it. With a full ±50 mV of electrode offset servo_gm2's output units carry 5.6 µA a side and their flicker noise
sets the in-band figure, which is then about six times larger. The servo rows stand open in signoff/pending.

## Pins

| pin | type | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | electrode inputs, common mode 0.7 V, through the electrode impedance (10 kΩ in the benches) |
| OUTP, OUTN | analog out | outputs, common mode at the selected tap, 1.05 to 1.25 V over the corners (1.053 / 1.170 / 1.252 V at fast / tt / slow, bench loop_buf's DC solve, schematic leaves and extracted core), for a 10 pF load each |
| CSP, CSN | analog | servo capacitor, one 1 µF between the pins (off-chip, up to 20 pF of pad and board to ground) |
| IBIAS | bias | 1 µA into the pin |
| CLK8K | digital in | 8 kHz clock, 50 % duty, CMOS levels (Schmitt input) |
| RST_N | digital in | asynchronous reset, active low: P1 on, SRF off, servo off |
| CHOP_EN | digital in | 1 = chopping; 0 parks the choppers in phase 1 (the SRF pulse keeps firing) |
| SERVO_EN | digital in | 1 = servo on (taken only while CHOP_EN = 1); 0 cuts both transconductors and C_S holds |
| TRIM4..TRIM0 | digital in | gain code, TRIM4 the MSB; 0 selects the lowest gain, 31 the highest |

CHOP_EN and SERVO_EN are latched inside the macro at the delayed chop edge, about 0.2 µs after each CLK8K rising
edge and so inside the SRF hold. The gain of a code is 9.375 + 0.0405 × code by design (1 + 2 R_tap/RL1), which is
about 0.41 % of the gain for one step.

## Configuration register

The digital side holds the mode and trim pins in gim_ctrl (rtl/gim_ctrl.sv), a serial register clocked by
CLK8K. Its outputs drive TRIM4..TRIM0, CHOP_EN and SERVO_EN.

| pin | direction | function |
|---|---|---|
| CLK8K | in | SDI and CSB are sampled, and the outputs change, on its rising edge |
| RST_N | in | asynchronous reset, active low; release it with CSB high |
| CSB | in | frame select, active low; the host changes it on CLK8K falling edges |
| SDI | in | serial data, MSB first; the host changes it on CLK8K falling edges |

| frame bit, first to last | D6 | D5 | D4 | D3 | D2 | D1 | D0 |
|---|---|---|---|---|---|---|---|
| field | TRIM4 | TRIM3 | TRIM2 | TRIM1 | TRIM0 | CHOP_EN | SERVO_EN |
| reset value | 1 | 0 | 0 | 0 | 0 | 1 | 1 |

- A frame is the bits sampled while CSB is low. It is applied at the first CLK8K rising edge at which CSB is
  sampled high, and only if it holds exactly 7 bits. A frame of any other length is discarded and the outputs keep
  their values.
- The outputs change only at CLK8K rising edges, so a new trim code or mode reaches the macro at the start of an
  SRF hold.
- RST_N low sets the reset values at once, without a clock, and clears a partial frame.

The register is synthesised and routed through the kit's stock OpenROAD flow on sky130hd (flow/), checked by a
self-checking Icarus testbench and a reset test (rtl/tb/).

## Tester trim procedure

The gain is trimmed once at test, at typical conditions, by a successive-approximation search on the running
channel (trim/sar.py, `make trim`):

1. Power the macro, give IBIAS 1 µA and CLK8K 8 kHz, release RST_N with chopping on and the servo off
   (SERVO_EN = 0), and preset C_S to 0 V (no electrode offset) from the tester. With SERVO_EN = 0, SEN is low and
   servo_gm2's outputs are cut, so C_S is held: an output offset of servo_gm2 cannot move C_S, and the output
   cannot relax during the measurement. (With the servo running from a preset C_S, a real die's servo_gm2 offset
   makes the output drift; a drift of slope k over the window T adds about kT/π to the 40 Hz amplitude, and
   9.6 mV/s reads as −0.67 % of gain.)
2. Drive a 1 mV peak, 40 Hz differential tone into INP and INN through 10 kΩ per side.
3. For each bit from TRIM4 down to TRIM0, set that bit on top of the bits kept so far, wait 2 ms, and measure the
   gain over one whole 40 Hz period: remove from OUTP − OUTN and from the input the straight line that best fits
   each over the period together with the 40 Hz tone (fitted on the mean over each chopping period, which the
   chopping ripple cannot bias), then take the 40 Hz component of the output over that of the input (a DFT;
   model/measure.py tone_gain_detrended, the figure gain_detrended of benches/post.py channel). What drift is left
   with C_S held (its own leakage, the core settling) therefore does not read as gain either. Keep the bit if the
   gain is at or below 10.
4. The search ends with two neighbouring codes measured on the way: the highest code kept (gain at or below 10)
   and the one above it. Program the one whose gain lies nearer to 10. Its error is then at most half a step.

In use the servo runs, and its 0.5 Hz high-pass takes about 0.016 % more from the real part of the 40 Hz gain
than the held servo of the trim (doc/model.md), small next to the half step of about 0.2 % that the code leaves.
The code found at typical is written to trim/typical_code.spice, which every channel bench reads. The record of
each step is trim/sar_tt.txt. The model runs the same search (model/trim.py) on each mismatch sample, with the .ac gain of each
code that the search asks for (row model_trim).

## Electrical characteristics

Each row below holds at tt (tt, 1.8 V, 27 °C), slow (ss, 1.62 V, 0 °C, resistors and capacitors high) and fast
(ff, 1.98 V, 70 °C, resistors and capacitors low) unless the row names fewer corners. Min and max run over the
corners and, for rows with mismatch samples, over the fixed-seed samples. In the source column, "extracted" means
the drawn cells (the core, both choppers, trim_tap, srf_buf and srf_sw) are their extracted layouts (capacitance
only) and the servo, clkgen and bias their schematics, and "schematic" means the figure is of schematic blocks
alone (servo_noise reads the servo's schematic at the extracted channel's levels). Stretch rows gate nothing.

<!-- figure table: written by tools/datasheet_table.py -->
Run: `.ci/run` on a clean clone of commit a20e557 with an empty HOME (112.0 min on an otherwise idle machine; SIGNOFF OPEN: modes_spike, gain_offset_shift, buf_margin, servo_noise, servo_noise_offset and servo_gout, all pending). Typ is the tt value (the mean of the samples for a row that takes mismatch samples).

| row | limit | unit | min | typ | max | result | source | bench |
|---|---|---|---|---|---|---|---|---|
| noise | ≤ 40 | nV/rtHz | 31.25 | 31.84 | 33.97 | met | extracted | noise |
| gain_error | ≤ 1 | % | 0.0962 | 0.1525 | 0.3858 | met | extracted | channel |
| offset | ≤ 100 | uV | 0.007988 | 0.7441 | 5.648 (20 values) | met | extracted | offset |
| cmrr | ≥ 80 | dB | 89.03 | 98.32 | 114 (20 values) | met | extracted | cmrr |
| linearity | ≤ 2 | % | 0.001814 | – | 0.001814 | met | extracted | linearity |
| channel_gain_tt | ≥ 9.8, ≤ 10.2 | V/V | 10.02 | 10.02 | 10.02 | met | extracted | channel |
| channel_gain | ≥ 9.5, ≤ 10.5 | V/V | 10.01 | 10.02 | 10.04 | met | extracted | channel |
| supply | ≤ 40 | uA | 30.49 | 30.49 | 30.49 | met | extracted | channel |
| noise_stretch (stretch) | ≤ 28 | nV/rtHz | 31.84 | 31.84 | 31.84 | **missed** | extracted | noise |
| cmrr_chopped (stretch) | ≥ 100 | dB | 99.38 | 114.7 | 149 (5 values) | **missed** | extracted | cmrr_chop |
| pm_core | ≥ 45 | deg | 70.65 | 72.5 | 75.22 | met | extracted | loop_core |
| pm_cmfb | ≥ 45 | deg | 56.53 | 57.36 | 58.2 | met | extracted | loop_cmfb |
| pm_servo | ≥ 45 | deg | 90.04 | 90.04 | 90.06 | met | extracted | loop_servo |
| pm_buffer | ≥ 45 | deg | 57.48 | 60.4 | 62.92 | met | extracted | loop_buf |
| startup | ≤ 500 | us | 288.6 | 337.3 | 383.8 | met | extracted | startup |
| model_agreement | ≤ 1 | % | 0.002098 | 0.005782 | 0.04986 | met | model and extracted | model |
| model_trim | ≤ 1 | % | 0.0092 | 0.1189 | 0.198 (20 values) | met | extracted | model_trim |
| logic_bench | ≤ 0 | count | 0 | 0 | 0 | met | Icarus | logic |
| logic_reset | ≤ 0 | count | 0 | 0 | 0 | met | Icarus | logic |
| flow_violations | ≤ 0 | count | 0 | 0 | 0 | met | OpenROAD | flow |
| flow_slack_slow | ≥ 0 | ns | 0.9439 | 0.9439 | 0.9439 | met | OpenROAD | flow |
| flow_slack_fast | ≥ 0 | ns | 0.2959 | 0.2959 | 0.2959 | met | OpenROAD | flow |
| servo_range | ≥ 9.5, ≤ 10.5 | V/V | 10.01 | 10.02 | 10.07 | met | extracted | servo_range |
| modes_edges | ≤ 0 | count | 0 | 0 | 0 | met | extracted | modes |
| modes_step | ≤ 100 | uV | 34 | 34 | 46.13 | met | extracted | modes |
| modes_spike | ≤ 100 | uV | 71.56 | 73.49 | 103 | **missed** | extracted | modes |
| servo_reenable | ≤ 1 | mV | 0.5398 | 0.5474 | 0.6134 | met | extracted | servo_reenable |
| supply_offset | ≤ 40 | uA | 38.41 | 38.41 | 38.41 | met | extracted | servo_supply |
| servo_hold | ≤ 100 | uV | 44.04 | 44.31 | 45.54 | met | extracted | servo_hold |
| gain_offset_shift | ≤ 0.3 | % | 0.08384 | 0.08384 | 1.341 | **missed** | extracted | gain_offset |
| buf_margin | ≥ 50 | mV | 13.51 | 93.68 | 93.68 | **missed** | extracted | loop_buf |
| pm_buffer_held | ≥ 45 | deg | 57.48 | 60.4 | 62.92 | met | extracted | loop_buf |
| pm_buffer_tracking | ≥ 45 | deg | 80.58 | 82.91 | 84.5 | met | extracted | loop_buf |
| op_margin | ≥ 50 | mV | 51.57 | 64.65 | 64.82 | met | extracted | op_core |
| servo_chop | ≥ -16.2, ≤ -5.4 | mV | -12.47 | -12.47 | -12.47 | met | extracted | servo_chop |
| servo_corner_lo | ≥ 0.35 | Hz | 0.4804 | 0.5395 | 0.5747 | met | extracted | loop_servo |
| servo_corner_hi | ≤ 0.75 | Hz | 0.4914 | 0.553 | 0.5863 | met | extracted | loop_servo |
| servo_recover | ≤ 8 | s | 2.95 | 5.816 | 5.816 | met | extracted | servo_recover |
| cmrr_slow | ≥ 80 | dB | 81.66 | – | 110.1 (20 values) | met | extracted | cmrr |
| pm_gm2 | ≥ 45 | deg | 59.16 | 59.16 | 69.1 | met | schematic | loop_gm2 |
| pm_gm1_cmfb | ≥ 45 | deg | 72.59 | 72.95 | 76.61 | met | schematic | loop_g1cm |
| servo_noise | ≤ 10 | nV/rtHz | 34.24 | 39.77 | 46.41 | **missed** | schematic | servo_noise |
| servo_hold_cm | ≤ 50 | mV | 0.2114 | 0.2297 | 0.2297 | met | extracted | servo_hold_cm |
| pm_gm1_keep | ≥ 45 | deg | 80.36 | 80.72 | 81.45 | met | schematic | loop_g1cm |
| servo_noise_offset | ≤ 20 | nV/rtHz | 384.2 | 426.3 | 571.8 | **missed** | schematic | servo_noise |
| servo_gout | ≤ 0.1 | uS | 0.334 | 0.334 | 1.712 | **missed** | schematic | servo_noise |
| op_margin_servo | ≥ 50 | mV | 50.83 | 312.3 | 603.2 | met | schematic | servo_noise |
| noise_band | ≤ 0.6 | uV | 0.5493 | 0.5554 | 0.5758 | met | model and extracted | model |
| clkgen_srf_width_min | ≥ 9 | us | 11.6 | 12.47 | 13.24 | met | schematic | clkgen |
| clkgen_srf_width_max | ≤ 16 | us | 11.67 | 12.5 | 13.28 | met | schematic | clkgen |
| clkgen_lead | ≥ 100 | ns | 190.1 | 222.1 | 228.9 | met | schematic | clkgen |
| clkgen_gap_min | ≥ 50 | ns | 205.1 | 223.7 | 237.5 | met | schematic | clkgen |
| clkgen_gap_max | ≤ 1000 | ns | 224.5 | 251.7 | 276.2 | met | schematic | clkgen |
| clkgen_edges | ≤ 0 | count | 0 | 0 | 0 | met | schematic | clkgen |
<!-- end of figure table -->

The drawn cells pass their own configurations in the same run (SIGNOFF PASS each; "Drawn cells" below).

Six rows are missed in this run, and each stands in signoff/pending with its reason: servo_noise,
servo_noise_offset and servo_gout (the servo's in-band noise and output conductance), and modes_spike,
gain_offset_shift and buf_margin at slow (the core's headroom at slow). The two stretch rows, noise_stretch and
cmrr_chopped, are missed too; they gate nothing. The flow's fast corner is timed with the
kit's fast Liberty at 1.95 V, 30 mV below the fast corner's supply, and the 5 % derate is taken to cover the
difference.

The CMRR rows are taken with no electrode offset. With electrode offset held by the servo, servo_gm2's output
conductance (row servo_gout, missed) turns input common mode into a differential current that chopping does not
remove, and the running channel's 50 Hz CMRR then fails 80 dB at slow with +50 mV.

## Curves

![Gain against frequency](gain_vs_frequency.png)

The channel gain against frequency from the model at tt, with the servo's high-pass corner near 0.5 Hz
(make model-records, parameters from block simulations of the extracted core and the schematic blocks).

![Input noise spectrum](noise_spectrum.png)

The input-referred noise from the model at tt: the core's floor from .noise with the choppers held, times the
estimated folding of the SRF hold, and the servo's share below 100 Hz (servo_gm2's noise dominates it, the open row
servo_noise), with the output noise over the 40 Hz gain beside it (make model-records on 6548ca7). ngspice has no periodic noise analysis, so the chopped floor is an estimate.

![Channel record](channel_tone.png)

The channel at typical with a 1 mV 40 Hz tone, the input times 10 against OUTP − OUTN over one 40 Hz period
(extracted core, `make`).

![Layout of the core](ina_core_layout.png)

The drawn core (layout/ina_core.py), 542.8 × 222.0 µm. The inputs sit in four interleaved wells in common
centroid, and the RL1 and RL2 units are interdigitated in two rows.

![Drawn signal path](signal_path.png)

The drawn cells of the signal path side by side as they will sit in the macro (layout/signal_path.py; a floorplan
picture, not a routed block). trim_tap sits 2 µm above the core with its 64 tap inputs in one row on its bottom
edge; the core's taps lie inside it, so the tap wires run 20–262 µm and are carried in the benches as an estimate
(ip/tap_wires.sp, 0.2 fF/µm). The servo, clkgen, bias and the wiring between the blocks are not drawn yet.

## Drawn cells

Each drawn cell has its own configuration of kind analog (signoff/CELL.toml): DRC clean in KLayout's and Magic's
decks, LVS matched, extraction (capacitance only), and one row on the cell alone at the three corners. The channel
benches simulate these extractions, their fingers merged by tools/merge_fingers.py.

| cell | size (µm) | area (µm²) | own row, worst corner | limit |
|---|---|---|---|---|
| ina_core | 542.8 × 222.0 | 120,490 | core_gain 10.042 at slow | 9.8–10.2 |
| chopper_in | 21.4 × 22.2 | 475 | chopper_in_ron 1,174 Ω at slow (vcm 0.7 V) | ≤ 2,000 Ω |
| chopper | 21.4 × 17.2 | 368 | chopper_ron 4,845 Ω at slow (1.25 V) | ≤ 10 kΩ |
| trim_tap | 233.9 × 46.1 | 10,774 | trim_tap_codes, wrong codes over all 32 | 0 (0 at every corner) |
| srf_buf | 236.9 × 84.3 | 19,973 | buf_gain_error 0.011 % at slow | ≤ 0.1 % |
| srf_sw | 43.9 × 40.5 | 1,776 | sw_droop 8.9 µV at fast over a 12.5 µs hold | ≤ 20 µV |

The channel holds two srf_buf and two srf_sw, and chopper twice (the demodulator and the feedback chopper), so the
drawn signal path comes to about 176,000 µm² before the wiring between the cells. The figures are from `signoff
run` of each configuration on the tree of the CI run named above.

## Block ports

| block | ports | bias | VDD current (tt) |
|---|---|---|---|
| chopper_in | A, B in (the electrodes); YA, YB out (the core's gates); P1, P1B, P2, P2B phases | none | none (static CMOS; NMOS 8/0.15, PMOS 4/0.15) |
| chopper | A, B in; YA, YB out; P1, P1B, P2, P2B phases (the demodulator and the feedback chopper) | none | none (static CMOS; NMOS 1/0.15, PMOS 2/0.15) |
| ina_core | GP, GN gates; SP, SN RL1 ends (servo current in); FP, FN string ends and FPD, FND feedback drains (joined at the top level); TP0..TP31, TN0..TN31 taps | IBN 1 µA in, IBP 1 µA out, IREF 0.75 µA in | about 16 µA |
| trim_tap | TP0..TP31, TN0..TN31 taps in; OP, ON out; TRIM0..TRIM4 | none | none (static CMOS select logic, PMOS switches) |
| srf_buf | IN, FB (wired to OUT at the top level), OUT | IB 0.25 µA in | 2 × I_top (1.45 to 1.58 µA each) plus 0.125 µA |
| srf_sw | IN, OUT, SRF (high = hold) | none | none |
| servo_gm1 | INP, INN from the outputs; CSP, CSN current out; SEN | IB 0.25 µA in | about 0.7 µA |
| servo_gm2 | CSP, CSN in; IOP, ION current out; SEN | IB 0.25 µA in | about 1.1 µA at Vc = 0 |
| clkgen | CLK8K, RST_N, CHOP_EN, SERVO_EN in; P1, P1B, P2, P2B, SRF, SRFB, SEN out | IB 0.25 µA in | only while its delay capacitors ramp |
| bias | IBIAS in; one current out to each block | 1 µA from the pin | about 4 µA |

The block currents are design values from the operating points in doc/operating-point.md and the block benches.
The whole channel's supply current is the supply row above.

## Limitations

Every figure not met and every part not yet built stands in signoff/pending, which CI prints. The design review
table is doc/design_review.rst and the design failures are in doc/failures.md.
