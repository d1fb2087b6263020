# Sweep summary

Written by `python3 runs/sweep_summary.py` from the files named below, after each sweep.
Every figure is taken on the extracted core.

## lo_sweep.csv

`tclsh runs/sweeps.tcl lo -j 2` on commit 6343349, 2026-12-23 01:10 UTC, 24.9 min of wall time, 0 of 104 points failed.

| Figure | tt | slow_hot_fast_rc |
|---|---|---|
| Gain at LO -2 dBm, RF 57 GHz, IF 2 GHz | 3.38 dB | -2.02 dB |
| Gain at LO +3 dBm, RF 57 GHz, IF 2 GHz | 5.25 dB | 0.49 dB |
| Gain at LO +5 dBm, RF 57 GHz, IF 2 GHz | 5.71 dB | 1.12 dB |
| Gain at LO +10 dBm, RF 57 GHz, IF 2 GHz | 6.06 dB | 1.77 dB |
| Peak gain, RF 57 GHz, IF 2 GHz | 6.22 dB at LO +9 dBm | 1.83 dB at LO +9 dBm |
| Least LO power for 0 dB, RF 57 GHz, IF 2 GHz | -2 dBm or less | +2 dBm |
| Least LO power for 1.5 dB, RF 57 GHz, IF 2 GHz | -2 dBm or less | +7 dBm |
| Gain at LO -2 dBm, RF 60 GHz, IF 2 GHz | 4.11 dB | -1.65 dB |
| Gain at LO +3 dBm, RF 60 GHz, IF 2 GHz | 6.08 dB | 1.02 dB |
| Gain at LO +5 dBm, RF 60 GHz, IF 2 GHz | 6.57 dB | 1.69 dB |
| Gain at LO +10 dBm, RF 60 GHz, IF 2 GHz | 7.07 dB | 2.51 dB |
| Peak gain, RF 60 GHz, IF 2 GHz | 7.14 dB at LO +9 dBm | 2.51 dB at LO +10 dBm, the top of the sweep |
| Least LO power for 0 dB, RF 60 GHz, IF 2 GHz | -2 dBm or less | +1 dBm |
| Least LO power for 1.5 dB, RF 60 GHz, IF 2 GHz | -2 dBm or less | +5 dBm |
| Gain at LO -2 dBm, RF 65 GHz, IF 7 GHz | 3.59 dB | -2.19 dB |
| Gain at LO +3 dBm, RF 65 GHz, IF 7 GHz | 5.52 dB | 0.45 dB |
| Gain at LO +5 dBm, RF 65 GHz, IF 7 GHz | 5.98 dB | 1.10 dB |
| Gain at LO +10 dBm, RF 65 GHz, IF 7 GHz | 6.39 dB | 1.86 dB |
| Peak gain, RF 65 GHz, IF 7 GHz | 6.48 dB at LO +9 dBm | 1.86 dB at LO +10 dBm, the top of the sweep |
| Least LO power for 0 dB, RF 65 GHz, IF 7 GHz | -2 dBm or less | +2 dBm |
| Least LO power for 1.5 dB, RF 65 GHz, IF 7 GHz | -2 dBm or less | +7 dBm |
| Gain at LO -2 dBm, RF 66 GHz, IF 2 GHz | 4.40 dB | -1.84 dB |
| Gain at LO +3 dBm, RF 66 GHz, IF 2 GHz | 6.65 dB | 1.21 dB |
| Gain at LO +5 dBm, RF 66 GHz, IF 2 GHz | 7.21 dB | 1.98 dB |
| Gain at LO +10 dBm, RF 66 GHz, IF 2 GHz | 7.98 dB | 3.09 dB |
| Peak gain, RF 66 GHz, IF 2 GHz | 7.98 dB at LO +10 dBm, the top of the sweep | 3.09 dB at LO +10 dBm, the top of the sweep |
| Least LO power for 0 dB, RF 66 GHz, IF 2 GHz | -2 dBm or less | +1 dBm |
| Least LO power for 1.5 dB, RF 66 GHz, IF 2 GHz | -2 dBm or less | +4 dBm |

## if_sweep.csv

`tclsh runs/sweeps.tcl if -j 2` on commit c6372cd, 2026-12-23 00:49 UTC, 3.9 min of wall time, 4 of 82 points failed.

| Figure | tt | slow_hot_fast_rc |
|---|---|---|
| Gain at IF 2 GHz | 6.57 dB | 1.69 dB |
| Gain at IF 0.5 GHz | failed | failed |
| Upper 3 dB point | above 10 GHz | above 10 GHz |
| Droop, IF 1 to 7 GHz | 0.58 dB | 0.58 dB |
| Peaking, IF 1 to 7 GHz | 0.11 dB | 0.08 dB |

- group 1 at tt: strongest free bin (0.25 GHz) 62.2 dB below the weakest line
- group 2 at tt: strongest free bin (7.25 GHz) 60.6 dB below the weakest line
- group 3 at tt: strongest free bin (6.75 GHz) 59.0 dB below the weakest line
- group 1 at slow_hot_fast_rc: strongest free bin (0.25 GHz) 64.8 dB below the weakest line
- group 2 at slow_hot_fast_rc: strongest free bin (0.5 GHz) 65.1 dB below the weakest line
- group 3 at slow_hot_fast_rc: strongest free bin (2.75 GHz) 63.3 dB below the weakest line
- IF 2 GHz at tt: multi-tone +0.003 dB from the single tone (agrees)
- IF 6 GHz at tt: multi-tone +0.003 dB from the single tone (agrees)
- IF 2 GHz at slow_hot_fast_rc: multi-tone +0.000 dB from the single tone (agrees)
- IF 6 GHz at slow_hot_fast_rc: multi-tone -0.002 dB from the single tone (agrees)

## rf_sweep.csv

`tclsh runs/sweeps.tcl rf -j 2` on commit c6372cd, 2026-12-23 00:53 UTC, 5.6 min of wall time, 0 of 20 points failed.

| Figure | tt | slow_hot_fast_rc |
|---|---|---|
| Lowest gain, RF 57 to 66 GHz | 5.71 dB at 57 GHz | 1.12 dB at 57 GHz |
| Highest gain, RF 57 to 66 GHz | 7.24 dB at 65 GHz | 2.04 dB at 64 GHz |

## compression_sweep.csv

`tclsh runs/sweeps.tcl compression -j 2` on commit c6372cd, 2026-12-23 00:59 UTC, 5.5 min of wall time, 0 of 24 points failed.

| Figure | tt | slow_hot_fast_rc |
|---|---|---|
| Gain at RF -40 dBm | 6.56 dB | 1.68 dB |
| IP1dB | -10.0 dBm | -8.0 dBm |

