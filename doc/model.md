# Behavioural model

The model (model/) describes the chopped channel as a product of block transfers and the DC servo as its slow
loop, in Python on numpy and scipy. Every block figure is simulated at the corner where the model is used, on the
netlists that the sign-off configuration gives (the core extracted, the other blocks schematic). Only the bench
parts are read from the channel harness (benches/inc/harness.sp: C_S = 1 µF, its 1 GΩ leakage, the 10 kΩ
electrodes), and the trim code from trim/typical_code.spice.

The command bench `model` (`python3 -m model.bench`) runs the block decks, fits the model, and simulates the
whole chopped channel on transistors in the same run, under the conditions of benches/channel.sp. Where bench
channel of the same sign-off run has already finished at that corner on the same netlist and corner header, it
reads that record instead of simulating the same 27 ms again (model/bench.py, channel_bench_record; figure
channel_record_shared = 1). It prints the model's gain, the transistors' gain and `gain_diff_pct` for row
model_agreement, with the model's other figures under their own names. `python3 -m model.bench --blocks-only` (bench `model_blocks`) stops after the fit, and
both write the parameter set to `model_params.json` in their run folder. A failed simulation, a log with an
ngspice error, or a record that cannot be read ends the bench with exit code 1 and no figure.

## Block simulations

The decks are in benches/model/. Each is included after `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

| deck | circuit | figures taken |
|---|---|---|
| clkgen.sp | clkgen from the bias block, loaded by the three choppers and both srf_sw; 0.8 ms at a 10 ns step | clock rate, SRF width t_h, duty error |
| core.sp | the static channel of inc/core_loads.sp (choppers held in phase 1, trim_tap at the typical code, buffers, demodulator, srf_sw, 10 pF), servo absent | core gain at every tap, buffer gain, input capacitance, −3 dB bandwidth, R_T, DC transfer, noise floor, output noise |
| servo.sp | servo_gm1 with its pins joined by a source, and servo_gm2 behind the held feedback chopper, each fed by a bias block at the levels found by core.sp; then servo_gm2 at the Vc that cancels ±50 mV of electrode offset, found in the deck by a secant search on operating points for the current per side G₀ · 50 mV / R_T (passed from the core deck as i2_50) | Gm1, Gm2, their DC curves, Gm1's input noise, Gm2's output noise; at ±50 mV: V_c, Gm2's small-signal gain and its output noise |
| channel.sp | the whole channel, chopping on, C_S preset, 1 mV at 40 Hz through 10 kΩ; 27 ms, outputs, sources, SRF and P1 saved | transistor gain over one 40 Hz period after 2 ms, refused when an SRF pulse or a P1 toggle in that period is missing or doubled (model/measure.py clock_check) |

The DC transfer comes from a 1 V/s ramp of the input from −100 to +100 mV in a transient, because every DC
point of the static channel needs gmin stepping (about 3 s each). The ramp runs with Gear integration, since the
trapezoidal rule left a ±16 µV ringing between steps.

## Channel gain at 40 Hz

The gain from the electrodes to the outputs is

G = G_core · a_in · G_buf · H_hold · H_hp · (1 − r_spike)

- G_core is the selected tap over the gates at 40 Hz. It is 1 + 2 R_tap/RL1 reduced by the core's finite loop
  gain. We read it from the .ac run rather than build it from the unit count and a loop gain (10.0168 at tt,
  against 10.0236 from the unit count).
- a_in = 1 − 2R_e/(R_sc + 2R_e) · exp(−t_h/(2R_e C_in)) with R_sc = 1/(4 f_chop C_in). The chopper reverses the
  charge on the input capacitance twice a period, so averaged over time the input is a resistance R_sc. The charge
  moves within 2R_e C_in (about 4 ns) of each edge, inside the hold, so nothing of that divider reaches the held
  output. C_in is Im(Y)/ω of the electrodes' differential admittance at f_chop (0.20 pF, bootstrapped by the core's
  loop), which gives R_sc ≈ 300 MΩ.
- G_buf is the outputs over the selected taps: both srf_buf, the held demodulator and the tracking srf_sw.
- H_hold = 1 − d + d (1 − e^{−jωt_h})/(jωt_h) with d = t_h f_clk is the spike-removal hold, a track-and-hold
  at 8 kHz. At 40 Hz it costs 1.5·10⁻⁷ in amplitude and 0.009° of phase.
- H_hp = 1/(1 + T) with T = Gm1 Gm2 R_T R_L/(1 + jω R_L C_S) is the servo's high-pass. Its corner is
  f_c = Gm1 Gm2 R_T/(2π C_S), and at 40 Hz it turns the output by 0.72° and takes 0.016 % from the real part.
- r_spike = 4 f_chop τ e^{−t_h/τ} is the unsettled part of the step after each chopping edge, averaged over the
  half period, with τ = 1/(2π f_−3dB) of the static channel.

The bench compares the real part of G with the transistors' signed gain, which is what the channel bench reads.

## Other figures

- Gain after trim. The tap gains of all 32 codes come from the same .ac run, so the model gives the channel gain
  of every code and the error at the typical code (`gain_err_pct`). The successive-approximation search is in
  model/trim.py.
- Residual offset. With the servo open, the core's own offset leaves the demodulator as a square wave of
  ±G·V_os. It averages out unless the two halves are shown for unequal times, so the residual input offset is
  |V_os δ| + d |ΔV_hold|/G, where δ is the duty error (phase lengths and the holds at their starts, from the
  clkgen record) and ΔV_hold is the difference of the held steps of the two srf_sw. At nominal ΔV_hold is zero.
  The clkgen record places single edges to a few ns, so δ (below 1·10⁻⁴ at every corner) is an upper estimate.
- Spike residue is r_spike above.
- Servo acquisition. The slow loop is integrated with the chopped DC transfer F (odd part of the ramp) and the DC
  curves of both Gm stages:

  v_out = F(v_in − R_T I₂(V_c)/G₀),  C_S dV_c/dt = I₁(v_out) − V_c/R_L

  From ±50 mV with C_S at 0 V the output is clipped near 0.3 V, Gm1 sits at its limit and C_S slews at
  I_lim/C_S until the output enters Gm1's linear range, then settles with 1/(2π f_c).
- Noise. The input-referred density is the sum of three parts, in quadrature:
  - the core's floor, the mean over 3 to 5 kHz of the static channel's .noise (the noise row's measure), times an
    estimate of the SRF hold's folding, F = √((1 − d) + 2 d² B/f_clk), where B is the output noise variance over
    the 3 to 5 kHz density at OUTP−OUTN. The tracked part keeps the white density, and the held samples of the
    full variance make a sampled-and-held record. ngspice has no periodic noise analysis, so this is an estimate.
  - servo_gm2's output noise per side times R_T over G₀. Both choppers act on it, so it stays in the band.
  - servo_gm1's input noise times |T| over G₀. Below the corner the loop passes it to the output while the
    signal gain falls.

  Input-referred densities rise without bound below the corner, where the signal gain falls, so they do not
  integrate to what the output shows. The output-referred form (channel.noise_out) shapes each source as it
  reaches OUTP−OUTN: the core's folded floor through the channel's high-pass, G₀/(1 + T); servo_gm2's current
  through R_T/(1 + T); servo_gm1's input noise through T/(1 + T). channel.noise_band integrates the chosen sources
  of that form over a band (in log f, 2000 points) and divides by |G(40 Hz)|, which gives the in-band noise in
  µV rms referred to the input as a tone at 40 Hz would be. A band outside the frequencies at which the servo's
  noise was simulated (0.04 Hz to 5 kHz) is refused. The model bench prints noise_band (0.5–150 Hz, all sources),
  noise_band_eeg (0.5–100 Hz), noise_band_gm1 and noise_band_gm2 (each alone, 0.5–150 Hz), at no electrode
  offset and, with the suffixes _p50 and _m50, at ±50 mV, where T and servo_gm2's noise are taken at the Vc that
  the servo deck solves for that offset (R_T and the core are taken at zero offset).

## Agreement with the transistors

Bench `model` at each corner (`signoff sim` with `--corner`, on the working tree of commit 4b26b45), the core
extracted, the other blocks schematic. The wall time is that of one corner on the shared 8-core machine.

| corner | model | transistors | difference (%) | wall time (min) |
|---|---|---|---|---|
| tt | 10.0149 | 10.0132 | 0.017 | 11.5 |
| slow | 10.0392 | 10.0367 | 0.025 | 10.5 |
| fast | 10.0048 | 10.0042 | 0.006 | 10.4 |

Block figures of the `model_blocks` runs named in model/records/:

| figure | tt | slow | fast |
|---|---|---|---|
| core gain at code 16 | 10.0168 | 10.0415 | 10.0065 |
| buffer gain | 0.99995 | 0.99993 | 0.99995 |
| input capacitance (pF) | 0.203 | 0.207 | 0.202 |
| static channel −3 dB (kHz) | 166 | 175 | 150 |
| SRF width (µs) | 12.47 | 13.36 | 11.55 |
| R_T (kΩ) | 90.0 | 100.8 | 78.8 |
| Gm1 (µS) | 2.54 | 2.58 | 2.38 |
| Gm2 (µS) | 13.7 | 12.3 | 15.1 |
| servo corner (Hz) | 0.498 | 0.510 | 0.450 |
| Gm1 limit (nA) | 55.7 | 51.2 | 61.9 |
| noise floor, held (nV/√Hz) | 31.8 | 31.2 | 33.8 |
| folding factor (estimate) | 1.161 | 1.201 | 1.119 |
| gain error at code 16 (%) | 0.149 | 0.392 | 0.048 |

The servo corners agree with row servo_corner_lo of the loop_servo bench (0.498, 0.511 and 0.451 Hz at tt, slow
and fast, `signoff sim` runs of loop_servo on the servo_gm2 of commit 36dc01a), and V_c at +50 mV (0.388 V at tt) with doc/operating-point.md.

## Records

`make model-records` runs bench `model_blocks` at tt, slow and fast and then
`python3 -m model.records`, which writes model/records/ and the two datasheet plots. Each record names its
parameter runs and the commit they were made on, and the figures below come from those runs. The generator
refuses to run (exit 1, before any simulation: `make model-records` calls `python3 -m model.records
--check-tree` first) while `git status` shows uncommitted changes to tracked files under ip/, model/, benches/,
signoff/, layout/, tools/ or trim/ (model/records/ itself excepted), so that the commit it names is the tree it
ran on. The records in model/records/ and the two plots were regenerated by `make model-records` on commit 6548ca7.
The figures quoted in the paragraphs below were read from the earlier records, made on a tree that had local
changes over commit 36dc01a, and have not been re-read from the regenerated ones.

Linearity (model/records/linearity.txt). The gain change from 1 to 20 mV, read as DC levels like the
linearity row, is 0.021 %, 0.005 % and 0.073 % (tt, slow, fast), far inside the 2 % of the specification. The
chopped DC gain falls by 5 % at 31, 34 and 28 mV, about where the signal current in RL1 reaches the
common-mode current of the RL2 halves (about 2.8 µA) and one voltage-feedback device runs out of current.

Acquisition (model/records/acquisition.txt):

| corner | settle to 1 mV (s) | settle to 0.1 mV (s) | closed form, 1 mV (s) |
|---|---|---|---|
| tt | 8.07 | 8.83 | 7.65 |
| slow | 8.84 | 9.67 | 8.14 |
| fast | 7.55 | 8.35 | 7.22 |

Both polarities give the same times. Most of it is slewing at Gm1's limit of 51 to 62 nA into 1 µF.

Noise (model/records/spectrum.txt, doc/noise_spectrum.png). The record's density columns are input-referred,
and a last column, out_over_g40, is the output-referred total over |G(40 Hz)|; its summary adds noise_band over
0.5–150 and 0.5–100 Hz (both written after the records below were made). The chopped floor with the folding estimate is
37.0, 37.4 and 37.9 nV/√Hz. In the band, servo_gm2 dominates with about 400 nV/√Hz at 10 Hz and 3.1 µV rms
from 0.5 to 150 Hz at every corner, which is the open servo_noise row. servo_gm1 rises above it below about
0.3 Hz.

ECG (model/records/ecg.txt). A typed-in PQRST beat of 1 mV R at 60 bpm on +50 mV of electrode offset, from
C_S at 0 V, through the tt model for 30 s. The baseline is within 0.1 mV of its end after 9.1 s. It ends 0.40 mV
below the isoelectric level times the gain, because the servo also removes the mean of the ECG. The R wave
comes out at 9.79 V/V and the ST level at R + 0.1 s moves by −23 µV at the input, both the effect of the 0.5 Hz
high-pass (a first-order high-pass alone gives 0.976 of the gain and −23 µV).

doc/gain_vs_frequency.png shows the model's gain against frequency at tt with the servo corner, and
doc/noise_spectrum.png the input noise with its parts.

## What the model leaves out

- Mismatch. The corner runs have none, so the residual offset is a function of the block offsets rather than a
  figure of a sample. The model_trim bench takes the gains per seed.
- The chopped transfer is the odd part of a static ramp with the choppers held. Charge injection of the input
  chopper and the held step of srf_sw act as offsets, not as gain.
- The noise of the clocked channel is an estimate from .noise, as above.
