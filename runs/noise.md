# Noise figure

The best estimate of the SSB noise figure is 16.69 dB at fast_hot, and 17.75 dB at tt, both on
the extracted core. Both come from `signoff sim signoff/zinshm.toml noise --corner CORNER` after
`make layout` on commit bb0e8ec. The stretch row's limit of 16 dB stays out of reach at tt. The RF
pair amplifies its own noise at 2 GHz straight to the IF load, with 13.4 dB more voltage gain than
it converts a 60 GHz signal at its bases. At tt that noise alone is a noise factor of 39.0, and
the RF and image bands add 7.4, so the estimate reaches 16.7 dB before the IF buffer, the loads and
the bench network add anything. 16 dB allows a factor of 39.8. Three attempts, one on the method
and two on the circuit, are recorded below. Only the method correction is recommended for the
product.

Every figure is an estimate. ngspice has no periodic noise analysis, so the noise bench takes
.noise with the LO off, where the tail sink holds the RF pair at its average bias, and combines it
with the conversion gain of a transient (measure/README.md gives the formula).

## Figures by corner

The table gives the estimate at every corner on the extracted core, from the runs named above.
The last column is what the method before commit bb0e8ec gave, computed from the same runs by
counting the RF bands from the IF load. At tt it equals the 24.95 dB that the same command gave on
commit fab8ee8, and at slow_hot it is the 30.8 dB of the last full sign-off.

| Corner | nf_ssb_db | IF term alone | nf_rf_db (collectors) | nf_rf_load_db | Before bb0e8ec |
|---|---|---|---|---|---|
| tt | 17.75 | 17.18 | 5.67 | 21.14 | 24.95 |
| slow_cold | 19.52 | 19.13 | 5.81 | 23.43 | 27.18 |
| slow_hot | 20.18 | 19.83 | 6.03 | 27.45 | 30.82 |
| fast_hot | 16.69 | 15.95 | 5.67 | 19.48 | 23.36 |
| slow_hot_fast_rc | 20.75 | 20.41 | 6.60 | 26.22 | 29.77 |

On the schematic at tt (`--schematic`, same commit) the estimate is 16.92 dB, and 20.47 dB with the
earlier method on commit fab8ee8.

## Where the noise comes from

`python3 runs/noise_runs.py breakdown tt` reruns the noise bench's run folder at tt (extracted,
commit 2990869) with a per-device summary of every .noise result. The table gives each
contribution as a share of the noise factor, so the terms add up to F. The IF term is counted
once, and each RF term twice (RF and image band).

| Source | IF term, 2 GHz | RF term from the collectors | RF term from the IF load |
|---|---|---|---|
| RF-pair HBTs (base resistances, collector shot noise, emitter resistance) | 36.5 | 1.79 | 1.79 |
| RF-pair degeneration, loads and base bias | 4.3 | 0.30 | 0.30 |
| IF buffer (its 1.2 kohm base stoppers alone) | 9.13 (7.43) | 0.02 | 96.6 |
| IF loads, 50 ohm | 0.16 | 0 | 29.9 |
| RF network (bench) | 2.09 | 0.58 | 0.58 |
| RF source | 0.005 | 1.00 | 1.00 |
| Total | 52.2 | 3.69 | 130.1 |

Each RF-pair HBT (Nx=6) gives 18.3 at the IF. Of that, 11.3 is the thermal noise of its base
resistances (rbx 4.7 ohm, rbi 15.0 ohm at zero bias and rbp 3.7 ohm in the kit model), 4.6 its
collector shot noise and 2.4 its 4.75 ohm emitter resistance. The bench balun's secondary shorts rf_p to rf_n at
2 GHz (about 4 ohm), so the base noise drives the junctions in full.

The rppd resistors make noise in .noise. `python3 runs/noise_runs.py resistor tt` gives
4.0714 nV/rtHz for a lone 1000.0 ohm rppd against 4.0715 nV/rtHz of 4kTR, and every rppd of the
core shows up in the breakdown. The sg13_lv MOS and the npn13G2 make noise as well.

## The method and its correction

Before commit bb0e8ec the bench took the RF band's input-referred noise at the IF load, at 60 GHz.
That figure holds every source that reaches the IF load at 60 GHz, divided by the small 60 GHz gain
of the whole chain (0.106 V/V from the source to the load, against 2.17 V/V to the collectors).
97% of it was the IF buffer's own noise and the IF loads' at 60 GHz. That noise never passes
through the switched transconductance, so it never converts to the IF. It inflated each RF term
from 3.69 to 130, and the IF loads were counted a second time.

The bench now refers the RF bands from the RF-pair collectors (c_p, c_n), and the extractor reads
that result. The load-referred figure is still written and printed as nf_rf_load_db, and a
collector-referred density above it is refused as a swap. Nothing that converts is left out. The
breakdown's .noise across rf_p and rf_n puts the IF buffer's noise sent back to the RF pins at
1.4e-4 of the RF source's, and the IF loads' at 5e-9. The collectors still carry the RF-pair loads,
the pair's collector shot noise and what the buffer injects into c_p, which mostly do not convert
either, so the RF term leans high by up to about 0.5 of 3.69. The IF term keeps the IF loads' own
noise (0.16), which a strict definition would leave out.

Two other doubts were checked and hold. The IF term uses the RF pair at its LO-off average bias.
`python3 runs/noise_runs.py feedthrough tt` drives 1 mV at 1.5 GHz in series with the balun
secondary and finds 7.376 V/V from the pins to the IF load with the LO at +5 dBm against 7.379 V/V
with it off, so the average bias is the right operating point for the IF term. The RF and image
bands are taken as converting with the same gain. The bands near 4fLO (114 and 118 GHz), which the
pair can convert through the second harmonic of its transconductance, are left out as before and
were not estimated.

## What 16 dB needs

The same feedthrough run gives 7.35 V/V from the RF pins to the IF load at 2 GHz (AC, LO off) and
1.58 V/V of conversion from the pins at 60 GHz (the transient's 6.30 dB over 0.926 V/V from the
source to the pins). The pair passes its IF-band input noise 13.4 dB (21.7 in power) above the
converted signal, because its output is not commutated. Its average transconductance carries
anything at its input near 2 GHz to the IF, while the signal is converted only by the 2fLO
coefficient and is rolled off by the pair at 60 GHz. Referred to the pins, the RF-pair HBTs and
their degeneration make 77 ohm of differential noise resistance at 2 GHz, against 43 ohm for the
source's own noise at the pins at 60 GHz. Their share of F is therefore 77/43 x 21.7 = 39.

| Term at tt, extracted | Noise factor |
|---|---|
| RF and image bands, source included | 7.4 |
| RF-pair HBTs and degeneration at the IF | 39.0 |
| IF buffer, RF-pair loads and bias, IF loads and RF network at the IF | 13.2 |
| Total (17.75 dB) | 59.6 |
| Allowed by 16 dB | 39.8 |

With the buffer and the networks unchanged, 16 dB needs the pair's IF-band share to fall from 39 to
about 19, which is half its noise resistance at the same ratio of feedthrough to conversion, or
3 dB less feedthrough relative to conversion. With a noiseless IF buffer and bench network the
pair alone still leaves 16.7 dB. The levers within the architecture move that balance by tenths of
a decibel (attempts 2 and 3 and the scan below). Removing the feedthrough needs an output that
cancels the pair's average transconductance, for example a second pair whose tail is pulsed in
antiphase at 2fLO. That takes an LO in quadrature, which the specification does not provide.

## Attempts

All three attempts were run at tt on the extracted core. Attempt 1 is committed. Attempts 2 and 3
edit the extracted netlist in a copy of a run folder that `signoff sim` wrote on commit bb0e8ec and
rerun its deck with `python3 runs/noise_runs.py rerun BENCH CORNER CHANGE` (commit 2990869). The
cells and the layout script are unchanged. The wiring capacitance stays that of the drawn core,
which is a good model for the edited resistors and the switched-off sink fingers.

| Attempt | Change | NF at tt | Conversion gain at tt | Binding rows | Verdict |
|---|---|---|---|---|---|
| none | | 24.95 dB (method before bb0e8ec) | 6.30 dB | | |
| 1 | RF bands referred from the RF-pair collectors | 17.75 dB | 6.30 dB | none touched | recommended |
| 2 | IF-buffer base stoppers 1.2 kohm to 800 ohm | 17.53 dB | 6.32 dB | all met, but the buffer's input resistance goes negative | rejected |
| 3 | tail sink 4 mA to 3 mA (30 of 40 fingers) | 17.46 dB | 5.67 dB | conversion_gain_if_band lost at slow_hot_fast_rc | rejected |

### Attempt 1, method

The RF bands are referred from the collectors instead of the IF load, for the reason given above.
The change is in benches/noise.sp and measure/figures.py, with the test
test_rf_band_from_collectors in tests/test_measure.py, which fails on the earlier extractor. No
circuit changes, so no row other than noise_figure moves.

### Attempt 2, IF-buffer base stoppers

The stoppers are the largest noise source outside the RF pair (7.4 of the IF term). At 800 ohm the
estimate falls by 0.22 dB and the gain rises by 0.02 dB. The stability row does not see the change
(table below), because the 300 ohm RF-pair loads dominate the collector node. The buffer's own
criterion does. block_ifbuf at fast_hot on the schematic (`signoff sim signoff/zinshm.toml
block_ifbuf --corner fast_hot --schematic`, with XRBP and XRBN edited in a copy of its deck) gives
a least input resistance at c_p of +79 ohm at 1.2 kohm, -114 ohm at about 1 kohm (l=3.5 um) and
-278 ohm at 800 ohm. The input resistance crosses zero between 1 and 1.2 kohm, so the stopper
already sits near its least value, and cutting it weakens the design.

### Attempt 3, tail current

A 3 mA tail pulses harder against its average, which raises the 2fLO coefficient of the pair's
transconductance against its average, and lowers the collector shot noise. The IF term falls from
52.2 to 48.1, but the conversion gain falls by 0.64 dB at tt, and the estimate improves by only
0.29 dB. At slow_hot_fast_rc the lowest gain over the IF band falls from 0.54 dB to -0.06 dB (IF
7 GHz), which loses conversion_gain_if_band.

### Rows checked for attempts 2 and 3

Each figure comes from `signoff sim signoff/zinshm.toml BENCH --corner CORNER` on commit bb0e8ec
(the baseline) and from `python3 runs/noise_runs.py rerun BENCH CORNER CHANGE` on its run folder.

| Bench, figure, corner | Baseline | stopper_800 | tail_3ma |
|---|---|---|---|
| noise, nf_ssb_db, tt | 17.75 dB | 17.53 dB | 17.46 dB |
| noise, cg_db, tt | 6.304 dB | 6.323 dB | 5.668 dB |
| ifresp, cg_min_db, slow_hot_fast_rc | 0.540 dB | | -0.063 dB |
| ifresp, droop_db, slow_hot_fast_rc | 1.081 dB | | 0.967 dB |
| gain, cg_min_db, slow_hot_fast_rc | 1.339 dB | | 0.586 dB |
| compression, ip1db_dbm, fast_hot | -12.07 dBm | | -14.28 dBm |
| s22, s22_max_db, fast_hot | -13.23 dB | -13.15 dB | -13.24 dB |
| stability, gamma_max_db, tt | -0.342 dB | -0.342 dB | -0.325 dB |
| stability, gamma_max_db, slow_cold | -0.331 dB | -0.331 dB | -0.320 dB |
| stability, gamma_max_db, slow_hot | -0.368 dB | -0.368 dB | -0.352 dB |
| stability, gamma_max_db, fast_hot | -0.339 dB | -0.340 dB | -0.316 dB |
| stability, gamma_max_db, slow_hot_fast_rc | -0.485 dB | -0.485 dB | -0.464 dB |
| supply, vce_max_v, fast_hot | 1.351 V | 1.351 V | 1.356 V |
| supply, pdc_mw, fast_hot | 59.66 mW | 59.67 mW | 56.21 mW |

The IF response was not rerun for attempt 2, whose stoppers can only widen the buffer's band, and
the power row at tt was not rerun for either, since neither raises a current.

### Scan of the RF-pair levers

The same rerun at tt gave these figures for the RF pair's size and for combinations. Nx=8 is
modelled on the wiring drawn for Nx=6, so it leaves out the larger device's extra wiring.

| Changes | nf_ssb_db | cg_db |
|---|---|---|
| rfpair_nx8 | 17.77 dB | 6.05 dB |
| tail_3ma rfpair_nx8 | 17.41 dB | 5.44 dB |
| stopper_800 tail_3ma rfpair_nx8 | 17.10 dB | 5.50 dB |

Nx=8 lowers the base resistances by a quarter but loses 0.26 dB of conversion gain to the larger
device at 60 GHz, so the estimate does not move. All three changes together reach 17.10 dB at tt
and still miss the row by 1.1 dB, while two of them break a binding row or the buffer's criterion.
