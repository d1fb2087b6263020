# Crossings

Each block's shortest bench, run once at the crossings of process, supply and temperature that
the specification's ranges allow and the locked corners leave out. The doubler and the RF pair have
no bench of their own, so the mix bench stands for them, and the supply bench reads every device's
voltage with the LO switched on. The crossings are the own corners of runs/crossings.toml, which
includes signoff/zinshm.toml, and every table below was written by

    tclsh runs/crossings.tcl

which runs `signoff sim runs/crossings.toml BENCH --corner CORNER` for each bench and corner. The
rows that the bench carries are judged at each crossing as at a locked corner.

| Crossing | Process | Passives | HBT | vcc | Temperature |
|---|---|---|---|---|---|
| slow_cold_high | ss | wcs | wcs | 3.0 V | -20 C |
| fast_hot_low | ff | bcs | bcs | 2.7 V | 85 C |
| fast_cold_high | ff | bcs | bcs | 3.0 V | -20 C |
| fast_slow_rc_hot | ff | wcs | bcs | 3.0 V | 85 C |
| fast_slow_rc_cold | ff | wcs | bcs | 3.0 V | -20 C |
| slow_fast_rc_cold | ss | bcs | wcs | 2.7 V | -20 C |

## Schematic, commit 7c33cc5

The cells of commit 7c33cc5 with estimated wire loads. Every row that these benches carry was met
at every crossing, and no block stopped working.

### mix

| Corner | cg_db | Rows |
|---|---|---|
| slow_cold_high | 6.373 | function_tt met, function met |
| fast_hot_low | 6.2517 | function_tt met, function met |
| fast_cold_high | 8.6194 | function_tt met, function met |
| fast_slow_rc_hot | 8.7802 | function_tt met, function met |
| fast_slow_rc_cold | 10.95 | function_tt met, function met |
| slow_fast_rc_cold | 4.1009 | function_tt met, function met |

### supply

| Corner | pdc_mw | vce_max_v | vmos_max_v | Rows |
|---|---|---|---|---|
| slow_cold_high | 55.751 | 1.3299 | 1.05 | power, vce_max, vce_every_corner, lv_mos_voltage met |
| fast_hot_low | 51.192 | 1.1756 | 0.94521 | power, vce_max, vce_every_corner, lv_mos_voltage met |
| fast_cold_high | 59.032 | 1.3445 | 1.0842 | power, vce_max, vce_every_corner, lv_mos_voltage met |
| fast_slow_rc_hot | 58.247 | 1.2461 | 1.1525 | power, vce_max, vce_every_corner, lv_mos_voltage met |
| fast_slow_rc_cold | 58.731 | 1.3731 | 1.05 | power, vce_max, vce_every_corner, lv_mos_voltage met |
| slow_fast_rc_cold | 48.581 | 1.3176 | 0.94501 | power, vce_max, vce_every_corner, lv_mos_voltage met |

The mix and supply tables were run with the first version of runs/crossings.tcl, which printed the
same figures as a list, and are set here as tables.

### block_ifbuf

Run after the block bench's stand-in loads went from 225 to 280 ohm (commit after 7c33cc5, same cells).

| Corner | gain_db | droop_db | cin_ff | s22_max_db | rin_min_ohm | vce_max_v | vce_min_v | mos_max_v | Rows |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | -4.99393 | 0.151397 | 5.00507 | -17.4346 | 380.409 | 1.11894 | 0.79588 | 1.11113 | no row |
| fast_hot_low | -4.46276 | 0.114459 | 4.45405 | -13.4167 | 35.8482 | 0.996536 | 0.656784 | 1.00103 | no row |
| fast_cold_high | -4.26213 | 0.122574 | 4.26454 | -12.444 | 176.827 | 1.10012 | 0.720475 | 1.11251 | no row |
| fast_slow_rc_hot | -4.68163 | 0.11896 | 4.45129 | -15.1211 | 228.942 | 0.969273 | 0.650717 | 1.11143 | no row |
| fast_slow_rc_cold | -4.51368 | 0.110901 | 4.26072 | -14.1 | 327.131 | 1.06001 | 0.727655 | 1.11178 | no row |
| slow_fast_rc_cold | -4.78756 | 0.107981 | 5.0146 | -15.4015 | 183.787 | 1.18183 | 0.799994 | 1.00059 | no row |

### block_bias

| Corner | rf_bias_error | lo_bias_error | vce_max | mos_v_max | Rows |
|---|---|---|---|---|---|
| slow_cold_high | -0.0351274 | 0.0225306 | 0.980077 | 1.04999 | no row |
| fast_hot_low | -0.0470688 | -0.0249668 | 0.963825 | 0.944931 | no row |
| fast_cold_high | -0.0166407 | -0.0176817 | 1.15532 | 1.04992 | no row |
| fast_slow_rc_hot | -0.0343278 | 0.0513722 | 1.04809 | 1.15264 | no row |
| fast_slow_rc_cold | -0.0273517 | 0.0443053 | 0.956522 | 1.04991 | no row |
| slow_fast_rc_cold | -0.0491804 | -0.0511594 | 0.89093 | 0.944996 | no row |

The IF buffer's block bench stands in for the RF pair with its 280 ohm loads, and its S22 is that
of the buffer alone. The worst block S22, -12.4 dB at fast_cold_high, is 2.4 dB inside the
specification's -10 dB. The lowest follower input resistance, 36 ohm at fast_hot_low, stays
positive.
Because that input resistance is lowest at fast_hot_low, the whole mixer's stability bench was run
there once as well (`signoff sim runs/crossings.toml stability --corner fast_hot_low`): -0.36 dB at
worst, at the RF port in differential mode, and -9.58 dB at the IF pins, so the row holds.

## Extracted core, commit 02fb071

The mix and supply benches again, now on the netlist that Magic extracted from the drawn core
(`signoff/zinshm.toml` carries the layout), with `tclsh runs/crossings.tcl mix supply` after
`make layout`. The block benches simulate their blocks' schematics, so they were not run again.
Every row that these benches carry was met at every crossing.

### mix

| Corner | cg_db | Rows |
|---|---|---|
| slow_cold_high | 5.5733 | function_tt met, function met |
| fast_hot_low | 6.1750 | function_tt met, function met |
| fast_cold_high | 8.5842 | function_tt met, function met |
| fast_slow_rc_hot | 8.5101 | function_tt met, function met |
| fast_slow_rc_cold | 10.7482 | function_tt met, function met |
| slow_fast_rc_cold | 3.5328 | function_tt met, function met |

### supply

| Corner | pdc_mw | vce_max_v | vmos_max_v | Rows |
|---|---|---|---|---|
| slow_cold_high | 56.88 | 1.441 | 1.05 | power met, vce_max met, vce_every_corner met, lv_mos_voltage met |
| fast_hot_low | 52.21 | 1.228 | 0.9717 | power met, vce_max met, vce_every_corner met, lv_mos_voltage met |
| fast_cold_high | 60.21 | 1.327 | 1.108 | power met, vce_max met, vce_every_corner met, lv_mos_voltage met |
| fast_slow_rc_hot | 59.23 | 1.327 | 1.208 | power met, vce_max met, vce_every_corner met, lv_mos_voltage met |
| fast_slow_rc_cold | 59.89 | 1.44 | 1.05 | power met, vce_max met, vce_every_corner met, lv_mos_voltage met |
| slow_fast_rc_cold | 49.73 | 1.388 | 0.9726 | power met, vce_max met, vce_every_corner met, lv_mos_voltage met |
