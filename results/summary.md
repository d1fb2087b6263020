# Sweep summary

Written by `python3 runs/sweep_summary.py` from the files named below, after each sweep.
Every figure is taken on the extracted core.

## lo_sweep.csv

`tclsh runs/sweeps.tcl lo -j 6` on commit 19c376c, 2026-12-24 04:14 UTC, 10.8 min of wall time, 0 of 104 points failed.

| Figure | tt | slow_hot_fast_rc |
|---|---|---|
| Gain at LO -2 dBm, RF 57 GHz, IF 2 GHz | 3.22 dB | -2.12 dB |
| Gain at LO +3 dBm, RF 57 GHz, IF 2 GHz | 5.10 dB | 0.41 dB |
| Gain at LO +5 dBm, RF 57 GHz, IF 2 GHz | 5.55 dB | 1.03 dB |
| Gain at LO +10 dBm, RF 57 GHz, IF 2 GHz | 5.88 dB | 1.67 dB |
| Peak gain, RF 57 GHz, IF 2 GHz | 6.05 dB at LO +9 dBm | 1.73 dB at LO +9 dBm |
| Least LO power for 0 dB, RF 57 GHz, IF 2 GHz | -2 dBm or less | +2 dBm |
| Least LO power for 1.5 dB, RF 57 GHz, IF 2 GHz | -2 dBm or less | +8 dBm |
| Gain at LO -2 dBm, RF 60 GHz, IF 2 GHz | 3.76 dB | -1.88 dB |
| Gain at LO +3 dBm, RF 60 GHz, IF 2 GHz | 5.74 dB | 0.80 dB |
| Gain at LO +5 dBm, RF 60 GHz, IF 2 GHz | 6.22 dB | 1.47 dB |
| Gain at LO +10 dBm, RF 60 GHz, IF 2 GHz | 6.70 dB | 2.28 dB |
| Peak gain, RF 60 GHz, IF 2 GHz | 6.78 dB at LO +9 dBm | 2.28 dB at LO +10 dBm, the top of the sweep |
| Least LO power for 0 dB, RF 60 GHz, IF 2 GHz | -2 dBm or less | +2 dBm |
| Least LO power for 1.5 dB, RF 60 GHz, IF 2 GHz | -2 dBm or less | +6 dBm |
| Gain at LO -2 dBm, RF 65 GHz, IF 7 GHz | 3.09 dB | -2.50 dB |
| Gain at LO +3 dBm, RF 65 GHz, IF 7 GHz | 5.04 dB | 0.15 dB |
| Gain at LO +5 dBm, RF 65 GHz, IF 7 GHz | 5.50 dB | 0.81 dB |
| Gain at LO +10 dBm, RF 65 GHz, IF 7 GHz | 5.88 dB | 1.56 dB |
| Peak gain, RF 65 GHz, IF 7 GHz | 5.99 dB at LO +9 dBm | 1.56 dB at LO +10 dBm, the top of the sweep |
| Least LO power for 0 dB, RF 65 GHz, IF 7 GHz | -2 dBm or less | +3 dBm |
| Least LO power for 1.5 dB, RF 65 GHz, IF 7 GHz | -2 dBm or less | +9 dBm |
| Gain at LO -2 dBm, RF 66 GHz, IF 2 GHz | 3.73 dB | -2.28 dB |
| Gain at LO +3 dBm, RF 66 GHz, IF 2 GHz | 5.99 dB | 0.78 dB |
| Gain at LO +5 dBm, RF 66 GHz, IF 2 GHz | 6.55 dB | 1.55 dB |
| Gain at LO +10 dBm, RF 66 GHz, IF 2 GHz | 7.30 dB | 2.64 dB |
| Peak gain, RF 66 GHz, IF 2 GHz | 7.30 dB at LO +10 dBm, the top of the sweep | 2.64 dB at LO +10 dBm, the top of the sweep |
| Least LO power for 0 dB, RF 66 GHz, IF 2 GHz | -2 dBm or less | +2 dBm |
| Least LO power for 1.5 dB, RF 66 GHz, IF 2 GHz | -2 dBm or less | +5 dBm |

## if_sweep.csv

`tclsh runs/sweeps.tcl if -j 6` on commit 19c376c, 2026-12-24 04:24 UTC, 1.6 min of wall time, 4 of 82 points failed.

| Figure | tt | slow_hot_fast_rc |
|---|---|---|
| Gain at IF 2 GHz | 6.23 dB | 1.47 dB |
| Gain at IF 0.5 GHz | failed | failed |
| Upper 3 dB point | above 10 GHz | above 10 GHz |
| Droop, IF 1 to 7 GHz | 0.72 dB | 0.66 dB |
| Peaking, IF 1 to 7 GHz | 0.06 dB | 0.05 dB |

- group 1 at tt: strongest free bin (0.25 GHz) 62.0 dB below the weakest line
- group 2 at tt: strongest free bin (7.25 GHz) 60.8 dB below the weakest line
- group 3 at tt: strongest free bin (6.75 GHz) 59.6 dB below the weakest line
- group 1 at slow_hot_fast_rc: strongest free bin (0.25 GHz) 64.6 dB below the weakest line
- group 2 at slow_hot_fast_rc: strongest free bin (0.5 GHz) 65.4 dB below the weakest line
- group 3 at slow_hot_fast_rc: strongest free bin (2.75 GHz) 63.9 dB below the weakest line
- IF 2 GHz at tt: multi-tone +0.005 dB from the single tone (agrees)
- IF 6 GHz at tt: multi-tone +0.006 dB from the single tone (agrees)
- IF 2 GHz at slow_hot_fast_rc: multi-tone +0.001 dB from the single tone (agrees)
- IF 6 GHz at slow_hot_fast_rc: multi-tone -0.001 dB from the single tone (agrees)

## rf_sweep.csv

`tclsh runs/sweeps.tcl rf -j 6` on commit 19c376c, 2026-12-24 04:26 UTC, 2.4 min of wall time, 0 of 20 points failed.

| Figure | tt | slow_hot_fast_rc |
|---|---|---|
| Lowest gain, RF 57 to 66 GHz | 5.55 dB at 57 GHz | 1.03 dB at 57 GHz |
| Highest gain, RF 57 to 66 GHz | 6.62 dB at 64 GHz | 1.66 dB at 63 GHz |

## compression_sweep.csv

`tclsh runs/sweeps.tcl compression -j 6` on commit 19c376c, 2026-12-24 04:28 UTC, 2.1 min of wall time, 0 of 24 points failed.

| Figure | tt | slow_hot_fast_rc |
|---|---|---|
| Gain at RF -40 dBm | 6.21 dB | 1.47 dB |
| IP1dB | -9.5 dBm | -7.7 dBm |

