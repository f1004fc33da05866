# Input-referred noise of the core at 4 kHz, device by device

Written by tools/noise_table.py from the noise bench (schematic core, choppers held, trim_tap at the
typical code, read after the buffers), one .noise point at 4 kHz per corner. Each entry is the rms sum
of the group's contributions referred to the input in nV/rtHz; the groups add in quadrature to the total.
The row noise averages 3 to 5 kHz on the extracted core, so its figure differs a little from the 4 kHz
total here.
Run: tools/noise_table.py on commit 3c4accb (`signoff sim ... noise` at each corner, then the 4 kHz rerun).

| group | tt | slow | fast |
|---|---|---|---|
| input devices MI (flicker + thermal) | 18.1 | 17.6 | 19.4 |
| tail devices NT | 12.8 | 12.4 | 13.8 |
| tail degeneration resistors | 11.3 | 11.3 | 11.7 |
| RL1 | 11.6 | 11.7 | 11.6 |
| source-side sources PS | 8.0 | 7.9 | 7.7 |
| source-side degeneration | 5.1 | 5.5 | 4.6 |
| drain-hold followers NF and sinks NS | 3.8 | 3.1 | 5.4 |
| RL2 and tap strings | 4.2 | 4.2 | 4.2 |
| tail cascodes NC | 1.7 | 1.4 | 1.8 |
| input chopper switches | 2.7 | 5.0 | 2.3 |
| trim selector | 4.0 | 3.8 | 3.3 |
| buffers srf_buf (in the chopped path) | 10.0 | 8.6 | 12.0 |
| everything else | 0.9 | 1.0 | 1.0 |
| **total at 4 kHz** | **31.7** | **31.0** | **33.6** |
