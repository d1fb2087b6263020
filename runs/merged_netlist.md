# Merged netlist against Magic's

Signoff simulates build/merged/zinshm.spice, which layout/merge.tcl writes from Magic's extraction
(build/extracted/zinshm.spice). Magic writes every MOS finger as its own device (199 fingers in
the core). The merge writes each group of fingers that share model, nets, length and width as one
device with m set to the count and the junction areas shared out (17 devices). It splits each wire
capacitor under 0.1 fF between two signal nets into one capacitor of the same value from each of
its nets to gnd (418 of them on the final core), and copies every other line. The devices' total
width and junction areas and every net's capacitance are unchanged, as tests/test_merge.py checks.
The split leaves the matrix with far fewer couplings: on the drawing with the power-down paths, the
mix bench at tt ran 43 s with every coupling kept and 26 s with the split, with the gain 0.007 dB
apart (single ngspice runs on the deck that signoff wrote, not kept).

## The final core

The merged figures are from `signoff run signoff/zinshm.toml` on commit d3907fc, and the finger by
finger figures from

    signoff sim signoff/zinshm.toml mix gain ifresp s22 supply ramp powerdown stability \
        --corner tt,slow_hot_fast_rc -j 3 -D netlist=build/extracted/zinshm.spice --out build/cmp_finger

on the same commit after `make netlist`.

| Row, figure | Corner | Merged | Finger by finger | Difference |
|---|---|---|---|---|
| function, mix.cg_db | tt | 6.2235 | 6.2307 | +0.0072 |
| function, mix.cg_db | slow_hot_fast_rc | 1.4698 | 1.4758 | +0.0060 |
| conversion_gain, gain.cg_min_db | tt | 5.5634 | 5.5712 | +0.0078 |
| conversion_gain, gain.cg_min_db | slow_hot_fast_rc | 1.0388 | 1.0453 | +0.0065 |
| conversion_gain_if_band, ifresp.cg_min_db | tt | 5.4899 | 5.5036 | +0.0137 |
| conversion_gain_if_band, ifresp.cg_min_db | slow_hot_fast_rc | 0.804 | 0.8159 | +0.0119 |
| if_bandwidth, ifresp.droop_db | tt | 0.717 | 0.7105 | -0.0065 |
| if_bandwidth, ifresp.droop_db | slow_hot_fast_rc | 0.6503 | 0.6444 | -0.0059 |
| if_peaking, ifresp.peaking_db | tt | 0.0686 | 0.0695 | +0.0009 |
| if_peaking, ifresp.peaking_db | slow_hot_fast_rc | 0.0579 | 0.0587 | +0.0008 |
| if_return_loss, s22.s22_max_db | tt | -12.834 | -12.837 | -0.0033 |
| if_return_loss, s22.s22_max_db | slow_hot_fast_rc | -14.086 | -14.089 | -0.0029 |
| vce_every_corner, supply.vce_max_v | tt | 1.3443 | 1.3441 | -0.0001 |
| vce_every_corner, supply.vce_max_v | slow_hot_fast_rc | 1.2318 | 1.2317 | -0.0001 |
| lv_mos_voltage, supply.vmos_max_v | tt | 0.9975 | 0.9975 | +0.0000 |
| lv_mos_voltage, supply.vmos_max_v | slow_hot_fast_rc | 0.945 | 0.945 | +0.0000 |
| vce_ramp, ramp.vce_max_v | tt | 1.3231 | 1.3233 | +0.0001 |
| vce_ramp, ramp.vce_max_v | slow_hot_fast_rc | 1.2506 | 1.2508 | +0.0003 |
| lv_mos_voltage_ramp, ramp.vmos_max_v | tt | 1.1425 | 1.1425 | -0.0000 |
| lv_mos_voltage_ramp, ramp.vmos_max_v | slow_hot_fast_rc | 1.1012 | 1.1016 | +0.0003 |
| vce_powerdown_open, powerdown.vce_open_v | tt | 1.2941 | 1.294 | -0.0000 |
| vce_powerdown_open, powerdown.vce_open_v | slow_hot_fast_rc | 1.2022 | 1.2022 | -0.0000 |
| lv_mos_voltage_powerdown_open, powerdown.vmos_open_v | tt | 1.141 | 1.141 | -0.0000 |
| lv_mos_voltage_powerdown_open, powerdown.vmos_open_v | slow_hot_fast_rc | 1.0719 | 1.0719 | -0.0000 |
| vce_powerdown_late, powerdown.vce_late_v | tt | 1.3233 | 1.3237 | +0.0003 |
| vce_powerdown_late, powerdown.vce_late_v | slow_hot_fast_rc | 1.2508 | 1.2509 | +0.0001 |
| lv_mos_voltage_powerdown_late, powerdown.vmos_late_v | tt | 1.1491 | 1.1491 | -0.0000 |
| lv_mos_voltage_powerdown_late, powerdown.vmos_late_v | slow_hot_fast_rc | 1.1008 | 1.1011 | +0.0003 |
| stability, stability.gamma_max_db | tt | -0.54778 | -0.54781 | -0.0000 |
| stability, stability.gamma_max_db | slow_hot_fast_rc | -0.44294 | -0.44041 | +0.0025 |

Every gain row is within 0.014 dB, the droop within 0.007 dB, every voltage within 0.4 mV and the
stability within 0.003 dB of Magic's own netlist. The compression, noise, leakage and model benches
were not run finger by finger on this commit; their last comparison is the one below, on commit
6af00df, before the couplings were split.

## The drawing of commit 6af00df

The runs below compare every row at tt and slow_hot_fast_rc on commit 6af00df after `make
netlist`:

    signoff sim signoff/zinshm.toml mix gain compression ifresp s22 supply ramp stability noise model \
        --corner tt,slow_hot_fast_rc -j 3 --out build/cmp_merged
    signoff sim signoff/zinshm.toml mix gain compression ifresp s22 supply ramp stability noise model \
        --corner tt,slow_hot_fast_rc -j 3 -D netlist=build/extracted/zinshm.spice --out build/cmp_finger

| Row, figure | Corner | Merged | Finger by finger | Difference |
|---|---|---|---|---|
| function, mix.cg_db | tt | 6.0403 | 6.0403 | +0 |
| function, mix.cg_db | slow_hot_fast_rc | 1.4409 | 1.4409 | +0 |
| conversion_gain, gain.cg_min_db | tt | 5.2894 | 5.2894 | +0 |
| conversion_gain, gain.cg_min_db | slow_hot_fast_rc | 0.6766 | 0.6766 | +0 |
| conversion_gain_if_band, ifresp.cg_min_db | tt | 4.5019 | 4.5019 | +0 |
| conversion_gain_if_band, ifresp.cg_min_db | slow_hot_fast_rc | 0.1142 | 0.1142 | +0 |
| if_bandwidth, ifresp.droop_db | tt | 1.5271 | 1.5271 | +0 |
| if_bandwidth, ifresp.droop_db | slow_hot_fast_rc | 1.314 | 1.314 | +0 |
| if_peaking, ifresp.peaking_db | tt | 0 | 0 | +0 |
| if_peaking, ifresp.peaking_db | slow_hot_fast_rc | 0 | 0 | +0 |
| ip1db, compression.ip1db_dbm | tt | -9.8898 | -9.8898 | +0 |
| ip1db, compression.ip1db_dbm | slow_hot_fast_rc | -8.3438 | -8.3438 | +0 |
| if_return_loss, s22.s22_max_db | tt | -12.878 | -12.878 | +0 |
| if_return_loss, s22.s22_max_db | slow_hot_fast_rc | -14.102 | -14.102 | +0 |
| power, supply.pdc_mw | tt | 54.997 | 54.997 | +0 |
| power, supply.pdc_mw | slow_hot_fast_rc | 49.704 | 49.704 | +0 |
| vce_max and vce_every_corner, supply.vce_max_v | tt | 1.3604 | 1.3604 | +0 |
| vce_max and vce_every_corner, supply.vce_max_v | slow_hot_fast_rc | 1.2923 | 1.2923 | +0 |
| lv_mos_voltage, supply.vmos_max_v | tt | 0.99752 | 0.99752 | +0 |
| lv_mos_voltage, supply.vmos_max_v | slow_hot_fast_rc | 0.94513 | 0.94513 | +0 |
| vce_ramp, ramp.vce_max_v | tt | 1.2674 | 1.2677 | -0.0003 |
| vce_ramp, ramp.vce_max_v | slow_hot_fast_rc | 1.2334 | 1.2335 | -0.0001 |
| lv_mos_voltage_ramp, ramp.vmos_max_v | tt | 0.9975 | 0.9975 | +0 |
| lv_mos_voltage_ramp, ramp.vmos_max_v | slow_hot_fast_rc | 1.099 | 1.099 | +0 |
| stability, stability.gamma_max_db | tt | -0.69369 | -0.69369 | +0 |
| stability, stability.gamma_max_db | slow_hot_fast_rc | -0.60494 | -0.60494 | +0 |
| noise_figure, noise.nf_ssb_db | tt | 18.416 | 18.416 | +0 |
| noise_figure, noise.nf_ssb_db | slow_hot_fast_rc | 21.292 | 21.292 | +0 |
| model_agreement, model.cg_error_db | tt | 0.0133 | 0.0133 | +0 |
| model_agreement, model.cg_error_db | slow_hot_fast_rc | 0.0081 | 0.0081 | +0 |
| model_gain, model.cg_model_db | tt | 6.027 | 6.027 | +0 |
| model_gain, model.cg_model_db | slow_hot_fast_rc | 1.4328 | 1.4328 | +0 |

Every row agrees to the last printed digit, but for the ramp bench's HBT voltage, which differs by
0.3 mV, inside the ramp bench's own settling bound of 1 mV. The merged runs took about a third of
the time: the mix bench at tt ran 25 s on the merged netlist and 76 s finger by finger (ngspice
alone, one thread, on the drawing of commit 12c95da). The clean-clone CI run took 13.5 minutes on
8 cores, against 37.9 minutes finger by finger on commit 12c95da.

## Leakage samples on commit 6af00df

    signoff sim signoff/zinshm.toml leakage --samples 20 -j 4 --out build/cmp_merged_leak
    signoff sim signoff/zinshm.toml leakage --samples 20 -j 4 -D netlist=build/extracted/zinshm.spice --out build/cmp_finger_leak

The fixed seeds draw the mismatch of other devices once the fingers are merged, so the 20 samples
are a new set and are judged afresh. In the kit's MOS mismatch model the
threshold and mobility draws of a MOS device scale with 1/sqrt(m l w), so a merged device has the
spread of its fingers together in both. Its width and length draws are shared by all its fingers,
which spreads it a little more than independent fingers would.

| Netlist | Worst sample | Best sample | Spread (sigma) |
|---|---|---|---|
| merged (signed off) | -41.3 dB, sample 3 | -69.8 dB | 8.96 dB |
| finger by finger | -45.1 dB, sample 10 | -71.3 dB | 8.52 dB |

Both sets hold the limit of -30 dB with more than 11 dB to spare.

## The first merge

The first merge set ng to the finger count and the width to the sum. PSP then treats the group as
one multi-finger transistor with its own junction and stress geometry, and the mix bench at tt gave
6.2477 dB against 6.3039 dB finger by finger on the drawing of commit 12c95da, 0.056 dB apart,
most of it from the 40-finger tail sink at node e. The merge now uses m, which gives the same
figure as Magic's fingers (doc/failures.rst).
