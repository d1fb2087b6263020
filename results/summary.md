# Sweep summary

Written by `python3 runs/sweep_summary.py` from the files named below, after each sweep.
Every figure is taken on the extracted core.

## lo_sweep.csv

`tclsh runs/sweeps.tcl lo` on commit 4ec4348 with uncommitted changes, 2026-12-22 18:55 UTC, 9.3 min of wall time, 0 of 52 points failed.

| Figure | tt | slow_hot_fast_rc |
|---|---|---|
| Gain at LO -2 dBm, IF 2 GHz | 3.54 dB | -1.91 dB |
| Gain at LO +5 dBm, IF 2 GHz | 6.04 dB | 1.44 dB |
| Gain at LO +10 dBm, IF 2 GHz | 6.62 dB | 2.31 dB |
| Peak gain, IF 2 GHz | 6.67 dB at LO +9 dBm | 2.31 dB at LO +10 dBm, the top of the sweep |
| Least LO power for 0 dB, IF 2 GHz | -2 dBm or less | +2 dBm |
| Gain at LO -2 dBm, IF 7 GHz | 2.01 dB | -3.23 dB |
| Gain at LO +5 dBm, IF 7 GHz | 4.50 dB | 0.12 dB |
| Gain at LO +10 dBm, IF 7 GHz | 5.04 dB | 0.96 dB |
| Peak gain, IF 7 GHz | 5.11 dB at LO +9 dBm | 0.96 dB at LO +10 dBm, the top of the sweep |
| Least LO power for 0 dB, IF 7 GHz | -2 dBm or less | +5 dBm |

## if_sweep.csv

`tclsh runs/sweeps.tcl if` on commit fe8a0b7, 2026-12-22 19:13 UTC, 3.5 min of wall time, 2 of 82 points failed.

| Figure | tt | slow_hot_fast_rc |
|---|---|---|
| Gain at IF 2 GHz | 6.04 dB | 1.44 dB |
| Gain at IF 0.5 GHz | 5.41 dB | failed |
| Upper 3 dB point | 9.34 GHz | 9.72 GHz |
| Droop, IF 1 to 7 GHz | 1.54 dB | 1.33 dB |
| Peaking, IF 1 to 7 GHz | 0.00 dB | 0.00 dB |

- group 1 at tt: strongest free bin (0.25 GHz) 63.0 dB below the weakest line
- group 2 at tt: strongest free bin (3.5 GHz) 62.2 dB below the weakest line
- group 3 at tt: strongest free bin (6.75 GHz) 61.5 dB below the weakest line
- group 1 at slow_hot_fast_rc: strongest free bin (0.25 GHz) 65.5 dB below the weakest line
- group 2 at slow_hot_fast_rc: strongest free bin (0.5 GHz) 65.4 dB below the weakest line
- group 3 at slow_hot_fast_rc: strongest free bin (2.75 GHz) 63.6 dB below the weakest line
- IF 2 GHz at tt: multi-tone -0.003 dB from the single tone (agrees)
- IF 6 GHz at tt: multi-tone -0.007 dB from the single tone (agrees)
- IF 2 GHz at slow_hot_fast_rc: multi-tone -0.003 dB from the single tone (agrees)
- IF 6 GHz at slow_hot_fast_rc: multi-tone -0.008 dB from the single tone (agrees)

## rf_sweep.csv

`tclsh runs/sweeps.tcl rf` on commit 4ec4348 with uncommitted changes, 2026-12-22 18:55 UTC, 4.8 min of wall time, 0 of 20 points failed.

| Figure | tt | slow_hot_fast_rc |
|---|---|---|
| Lowest gain, RF 57 to 66 GHz | 5.29 dB at 66 GHz | 0.68 dB at 66 GHz |
| Highest gain, RF 57 to 66 GHz | 6.04 dB at 59 GHz | 1.47 dB at 59 GHz |

## compression_sweep.csv

`tclsh runs/sweeps.tcl compression` on commit fe8a0b7, 2026-12-22 19:13 UTC, 4.5 min of wall time, 0 of 24 points failed.

| Figure | tt | slow_hot_fast_rc |
|---|---|---|
| Gain at RF -40 dBm | 6.03 dB | 1.44 dB |
| IP1dB | -9.9 dBm | -8.3 dBm |

