# Crossing corners

The sign-off corners lock process, supply, temperature and passives together (slow is ss, 1.62 V, 0 C with res
and cap high, and fast is ff, 1.98 V, 70 C with res and cap low). Before those corners count as closed, we ran
the shortest bench of each block once, outside CI, at corners that cross them. The corners are defined in
benches/crossings.toml, which includes signoff/gimchopina.toml and only adds them:

| corner | process | VDD (V) | temp (C) | res, cap | what it crosses |
|---|---|---|---|---|---|
| x_ss_hv_cold | ss | 1.98 | 0 | high | slow devices, cold, high supply |
| x_ss_lv_hot | ss | 1.62 | 70 | high | slow devices, hot, low supply |
| x_ff_lv_hot | ff | 1.62 | 70 | low | fast devices, hot, low supply |
| x_ff_rc_high | ff | 1.98 | 70 | high | fast devices against high passives |
| x_ss_rc_low | ss | 1.62 | 0 | low | slow devices against low passives |

Every corner keeps vcm = 0.7 V, ibias = 1 uA and fclk = 8 kHz. Each run was one simulation with one thread:

    signoff sim benches/crossings.toml BENCH --corner NAME -j 1 --out build/crossings/BENCH_NAME

cmrr was run with `--samples 0`, so it is the held channel without mismatch. The figures come from the schematic
leaves with the core (ina_core) simulated from its extraction (build/extracted/ina_core_merged.spice). All 55 runs
completed, and none was voided by a simulator error.

## Results

A miss is marked MISS. The loop_servo cell gives the phase margin and then the range of the unity-gain frequency
over electrode offsets of 0 and +-50 mV. The clkgen cell gives the shortest and longest SRF pulse.

| bench (figure, limit) | x_ss_hv_cold | x_ss_lv_hot | x_ff_lv_hot | x_ff_rc_high | x_ss_rc_low |
|---|---|---|---|---|---|
| noise (vn, <= 40 nV/rtHz) | 30.8 | 35.0 | 34.4 | 34.6 | 31.2 |
| loop_core (pm, >= 45 deg) | 71.2 | 73.4 | 75.1 | 71.8 | 74.5 |
| loop_cmfb (pm, >= 45 deg) | 58.7 | 61.8 | 56.9 | 59.5 | 55.8 |
| op_core (op_margin, >= 50 mV) | 63.7 | 69.1 | 75.7 | **16.8 MISS** | **45.9 MISS** (39.1 before the pair change) |
| loop_buf (pm, >= 45 deg) | 59.3 | 61.0 | 61.5 | 66.5 | 52.8 |
| loop_g1cm (pm, >= 45 deg) | 87.9 | 88.0 | 87.8 | 87.8 | 88.2 |
| loop_gm2 (pm, >= 45 deg) | 69.8 | 71.3 | 68.9 | 71.0 | 70.0 |
| loop_servo (pm >= 45 deg, fu 0.35 to 0.75 Hz) | 90.1, 0.534-0.550 | 90.1, 0.439-0.463 | 90.1, 0.441-0.471 | 90.1, 0.445-0.464 | 90.0, 0.520-0.544 |
| clkgen (SRF width, 9 to 16 us) | 15.10-15.15 | 12.75-12.78 | 10.02-10.07 | 14.62-14.69 | 10.54-10.57 |
| cmrr, held, no mismatch (>= 80 dB) | 143.1 | 142.7 | 144.8 | 142.8 | 144.5 |
| startup (t, <= 500 us) | 83.6 | 81.3 | 75.4 | 81.6 | 76.8 |

The other clkgen rows hold at every crossing, with a lead of at least 158 ns, non-overlap gaps from 167 to 344 ns
and no edge errors. The cmrr figure is the nominal channel, so it is far above the mismatch-limited rows (cmrr
and cmrr_slow, 20 samples) and does not stand in for them. signoff also printed the stretch row noise_stretch
(28 nV/rtHz) as missed, but that row is stated at tt only and is not judged here.

## Misses and what was done

- op_core at x_ff_rc_high (16.8 mV, open). The core's tail devices XNTP and XNTN have 17.1 and 16.8 mV of margin.
  With res high the tail's res_high_po degeneration drops more, so the CMFB drives VCM up to 0.814 V (0.741 V at
  x_ff_lv_hot) while Y+ stays at 0.325 V, and the tail is left with too little Vds. A wider tail (W = 48 µm) gave
  32 mV here but took the CMFB pair at x_ss_rc_low to 30 mV, and less degeneration (0.11 V) gave 67 mV here but
  13 mV there: the tail's Vds and the CMFB pair's Vds pull VCM in opposite directions, so sizes alone cannot close
  both. The device stays saturated (the margin is over Vds(sat)), so the block works. It stands in signoff/pending
  (crossing-tail-margin) until VCM's level is freed from the pair's, for example by a level shift at the CMFB output.
- op_core at x_ss_rc_low (39.1 mV, improved to 45.9 mV, open). The CMFB amplifier's input device XNCA, whose drain
  is VCM, had 39.1 mV. With res low the tail needs less gate drive, so VCM falls to 0.784 V while the gate of XNCA
  follows the common mode of F at 1.30 V. A narrower pair raises its Vgs: W/L = 0.42/8 gave 50.7 mV but cost the
  cmrr_slow row 4.5 dB (77.9 dB, worst of 20, below its 80), so the pair is W/L = 0.5/4: 45.9 mV here, cmrr_slow
  82.4 dB and pm_cmfb 55.2 / 53.4 / 54.3 deg (tt / slow / fast, extracted core). It stands in signoff/pending with
  the tail's margin above, which has the same cause.
- clkgen at x_ff_lv_hot (8.92 us in the first run, not a miss of the circuit). The clkgen bench ran at the channel
  benches' 2 us largest step, which places the end of the SRF pulse only to within ~1 us. With a 50 ns step (the
  bench as it now stands) the widths above come out 10.0 to 15.2 us at every crossing, and the locked corners give
  12.46-12.49 (tt), 13.24-13.28 (slow) and 11.58-11.66 us (fast).

The rows above were run on commit 2efe1f4. The CMFB pair change was then checked with op_core at x_ss_rc_low and
with loop_cmfb and cmrr (20 samples) at the locked corners, and the clkgen row was rerun with the 50 ns step at all
five crossings. The other benches were not rerun after that change, except loop_core, loop_cmfb and loop_buf,
whose rows above come from `signoff sim` on commit 92c0115, with the signal path's cells extracted, srf_buf's 3.2 pF input capacitor
in place and loop_buf driving the buffer from trim_tap in the static channel.
