# Input-referred noise of the core at 4 kHz, device by device

Written by tools/noise_table.py from the noise bench (schematic, choppers held, trim_tap at the typical
code, buffers as load), one .noise point at 4 kHz per corner. Each entry is the rms sum of the group's
contributions referred to the input in nV/rtHz; the groups add in quadrature to the total. The row
noise averages 3 to 5 kHz, so its figure differs a little from the 4 kHz total here.
Run: tools/noise_table.py on commit f0df756 (`signoff sim ... noise` at each corner, then the 4 kHz rerun).

| group | tt | slow | fast |
|---|---|---|---|
| input devices MI (flicker + thermal) | 22.0 | 21.1 | 23.1 |
| tail devices NT | 15.2 | 14.1 | 16.9 |
| tail degeneration resistors | 13.5 | 12.8 | 14.3 |
| RL1 | 11.6 | 11.7 | 11.6 |
| source-side sources PS | 8.0 | 8.1 | 7.7 |
| source-side degeneration | 5.1 | 5.5 | 4.6 |
| drain-hold followers NF and sinks NS | 5.9 | 4.2 | 8.7 |
| RL2 and tap strings | 4.2 | 4.2 | 4.2 |
| tail cascodes NC | 1.8 | 1.4 | 2.0 |
| input chopper switches | 5.8 | 12.0 | 4.7 |
| trim selector | 4.8 | 4.4 | 2.9 |
| buffers (load) | 0.1 | 10.8 | 0.0 |
| everything else | 1.1 | 0.9 | 1.4 |
| **total at 4 kHz** | **35.2** | **36.8** | **37.0** |
