# Crossings

Each block's shortest bench runs once, outside CI, at the crossings of process, supply and
temperature that the specification's ranges allow and the locked corners leave out. The doubler and
the RF pair have no bench of their own, so the mix bench stands for them. The supply bench reads
every device's voltage with the LO switched on, the ramp bench while vcc and the reference rise from
0 in 100 ns, and the power-down bench with the reference pin open, fed by the bench's 1 Mohm alone,
and stepped on after vcc. The stability bench runs at the crossings as well. The crossings are the
own corners of runs/crossings.toml, which includes signoff/zinshm.toml.

| Crossing | Process | Passives | HBT | vcc | Temperature |
|---|---|---|---|---|---|
| slow_cold_high | ss | wcs | wcs | 3.0 V | -20 C |
| fast_hot_low | ff | bcs | bcs | 2.7 V | 85 C |
| fast_cold_high | ff | bcs | bcs | 3.0 V | -20 C |
| fast_slow_rc_hot | ff | wcs | bcs | 3.0 V | 85 C |
| fast_slow_rc_cold | ff | wcs | bcs | 3.0 V | -20 C |
| slow_fast_rc_cold | ss | bcs | wcs | 2.7 V | -20 C |

You run them with

    make crossings

which rebuilds the merged netlist and writes the tables to build/crossings.md with `tclsh
runs/crossings.tcl`. For each bench and crossing the script runs `signoff sim -j 1
runs/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH/CORNER`, one ngspice run at a
time, and prints the bench's figures with the verdict of every row that the bench feeds. `tclsh
runs/crossings.tcl BENCH ...` runs some benches alone. A run that fails shows as FAILED with
signoff's reason, and a figure that a run did not print shows as missing. Either of them, or a
missed row, makes the script name it on stderr and exit 1, so `make crossings` ends in an error once
its tables are written.

With `--corner`, signoff also judges a row that the specification holds at named corners alone
(function_tt, power and power_margin at tt, vce_max at fast_hot) at the crossing. The script marks
its verdict "held at ... alone", and such a verdict is not counted as a miss. The block benches
simulate their blocks' schematics, and every other bench simulates the merged netlist of the drawn
core with its route model.

## Final core

Every table below except stability comes from `make crossings` on commit 1ef3d29, run on 2026-12-23
with signoff 1.6c, which took 7.5 minutes. The stability table comes from `tclsh runs/crossings.tcl
stability` on commit 8a85901, which adds that bench to the script and leaves the circuit and layout
of 1ef3d29 as they are.

### Misses

Six verdicts are missed, all at the two crossings of fast transistors with slow passives.

| Row | Figure | Crossing | Value | Limit | Over by |
|---|---|---|---|---|---|
| vce_every_corner | supply.vce_max_v | fast_slow_rc_cold | 1.5082 V | at most 1.5 V | 8.2 mV |
| lv_mos_voltage_powerdown_open | powerdown.vmos_open_v | fast_slow_rc_hot | 1.3302 V | at most 1.32 V | 10.2 mV |
| lv_mos_voltage_powerdown_leak | powerdown.vmos_leak_v | fast_slow_rc_hot | 1.3298 V | at most 1.32 V | 9.8 mV |
| lv_mos_voltage_powerdown_late | powerdown.vmos_late_v | fast_slow_rc_hot | 1.3298 V | at most 1.32 V | 9.8 mV |
| stability | stability.gamma_max_db | fast_slow_rc_hot | 0.160 dB | at most 0 dB | 0.16 dB |
| stability | stability.gamma_max_db | fast_slow_rc_cold | 0.533 dB | at most 0 dB | 0.53 dB |

The causes below were read from each run's own deck (run.sp in its folder under build/crossings/),
run again with ngspice and each device's term printed apart. The changes named with a figure were
tried the same way on a copy of that deck and its netlist, and the mix figures at slow_hot_fast_rc
on a copy of the deck of `signoff sim signoff/zinshm.toml mix --corner slow_hot_fast_rc`. None of
them is in the circuit.

**vce_every_corner at fast_slow_rc_cold.** The input followers of the IF buffer (XQ1P and XQ1N)
reach 1.508 V from col to e1 at 1.13 ns, while the LO turns on. Node e rises with the LO, and its
charge pulls c_p and c_n down by up to 0.65 V through the 330 ohm loads. Node e1 follows them down,
while col rises from 2.20 to 2.44 V because the followers draw less current through XRCF while their
bases fall. Once the LO has settled, the same followers hold 1.25 V with swing. The slow passives
give the largest loads and XRCF that a fast corner sees. An ideal 2.4 pF added from col to gnd,
which doubles XCCF, gave 1.416 V.

**lv_mos_voltage_powerdown_open, _leak and _late at fast_slow_rc_hot.** The input followers'
cascodes (XMC1P and XMC1N) hold 1.330 V from drain to source at 100 ns, the end of the supply ramp,
with the reference absent. The late copy reaches the same before its reference arrives. With the
sinks off, d1 sits at e1 (2.297 V). Hot, the leaking input sinks (XMS1P and XMS1N) pull s1 below the
level that XRPA1P and XRPB1P aim for, to just under cas_g, so s1 follows cas_g (0.967 V), and cas_g
lags the ramp at 0.989 V against its final 1.050 V. Once cas_g has settled the cascodes hold 1.255
V. At fast_slow_rc_cold s1 stays above cas_g (1.12 V at 100 ns) and the same devices reach 1.069 V.
An ideal capacitor from cas_g to vcc, which lets cas_g follow the ramp, gave 1.318 V at 1.1 pF and
1.293 V at 2.2 pF. A stiffer divider at s1 is no lever, because halving XRPA1P and XRPA1N lifts s1
so far that the input sinks' drains reach 1.976 V.

**stability at fast_slow_rc_hot and fast_slow_rc_cold.** The core's differential input resistance at
the RF pins turns negative from 7.1 to 44.7 GHz at fast_slow_rc_cold (-21.8 ohm at 10 GHz), and from
9.5 to 26.6 GHz at fast_slow_rc_hot. The reflection peaks at 15.9 GHz and 15.0 GHz. The MIM corner
sets it: at fast_slow_rc_cold the deck gives 0.044 dB with cap_typ and -0.46 dB with cap_bcs in
place of cap_wcs, and 0.47 dB with res_typ in place of res_wcs. The cross-coupled neutralization
capacitors (XC4 and XC5, 10 fF) are at their largest with the slow MIM, while the base-collector
capacitance that they cancel is that of the fast HBTs, so the pair is over-neutralized. Both
capacitors drawn at 2.45 um (about 9 fF) gave -0.10 dB at fast_slow_rc_cold, but took the mix bench
at slow_hot_fast_rc from 1.68 dB to 1.40 dB, under function_margin's 1.5 dB. A neutralization that
tracks the HBT, such as the base-collector junction of a dummy npn13G2 with its emitter on its base,
keeps the ratio at every corner, but it was not tried.

### mix

| Corner | cg_db | Rows |
|---|---|---|
| slow_cold_high | 5.8913 | function_tt met (held at tt alone), function met, function_margin met |
| fast_hot_low | 6.3219 | function_tt met (held at tt alone), function met, function_margin met |
| fast_cold_high | 8.3995 | function_tt met (held at tt alone), function met, function_margin met |
| fast_slow_rc_hot | 9.1545 | function_tt met (held at tt alone), function met, function_margin met |
| fast_slow_rc_cold | 11.176 | function_tt met (held at tt alone), function met, function_margin met |
| slow_fast_rc_cold | 3.3674 | function_tt met (held at tt alone), function met, function_margin met |

### supply

| Corner | pdc_mw | vce_max_v | vmos_max_v | doubler_vbc_max_v | Rows |
|---|---|---|---|---|---|
| slow_cold_high | 56.283 | 1.4473 | 1.05 | 0.32942 | power met (held at tt alone), vce_max met (held at fast_hot alone), vce_every_corner met, lv_mos_voltage met, power_margin met (held at tt alone) |
| fast_hot_low | 52.1 | 1.2808 | 0.94499 | 0.32708 | power met (held at tt alone), vce_max met (held at fast_hot alone), vce_every_corner met, lv_mos_voltage met, power_margin met (held at tt alone) |
| fast_cold_high | 60.002 | 1.3814 | 1.05 | 0.25795 | power met (held at tt alone), vce_max met (held at fast_hot alone), vce_every_corner met, lv_mos_voltage met, power_margin missed (held at tt alone) |
| fast_slow_rc_hot | 59.009 | 1.3785 | 1.05 | 0.31121 | power met (held at tt alone), vce_max met (held at fast_hot alone), vce_every_corner met, lv_mos_voltage met, power_margin met (held at tt alone) |
| fast_slow_rc_cold | 59.342 | 1.5082 | 1.05 | 0.39623 | power met (held at tt alone), vce_max missed (held at fast_hot alone), vce_every_corner missed, lv_mos_voltage met, power_margin met (held at tt alone) |
| slow_fast_rc_cold | 49.366 | 1.356 | 0.945 | 0.36327 | power met (held at tt alone), vce_max met (held at fast_hot alone), vce_every_corner met, lv_mos_voltage met, power_margin met (held at tt alone) |

Two verdicts here fall on rows that the specification holds at one corner alone. The power at
fast_cold_high, 60.002 mW, is over the 60 mW of power_margin (tt), and vce_max (fast_hot) reads the
same 1.5082 V as vce_every_corner at fast_slow_rc_cold.

### ramp

| Corner | vce_max_v | vmos_max_v | cas_g_v | iref_dc_v | rf_p_dc_v | rf_n_dc_v | lo_p_dc_v | lo_n_dc_v | if_p_dc_v | if_n_dc_v | Rows |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 1.3993 | 1.2281 | 1.05 | 0.51997 | 2.3835 | 2.3835 | 1.1349 | 1.1349 | 1.4127 | 1.4127 | vce_ramp met, lv_mos_voltage_ramp met |
| fast_hot_low | 1.247 | 1.0319 | 0.94498 | 0.43101 | 2.1151 | 2.1151 | 1.0019 | 1.0019 | 1.3222 | 1.3222 | vce_ramp met, lv_mos_voltage_ramp met |
| fast_cold_high | 1.4124 | 1.2148 | 1.05 | 0.4314 | 2.3872 | 2.3872 | 1.091 | 1.091 | 1.5195 | 1.5195 | vce_ramp met, lv_mos_voltage_ramp met |
| fast_slow_rc_hot | 1.3747 | 1.2025 | 1.05 | 0.43272 | 2.2797 | 2.2797 | 1.0664 | 1.0664 | 1.5578 | 1.5578 | vce_ramp met, lv_mos_voltage_ramp met |
| fast_slow_rc_cold | 1.3897 | 1.1978 | 1.05 | 0.43268 | 2.3822 | 2.3822 | 1.1426 | 1.1426 | 1.4663 | 1.4663 | vce_ramp met, lv_mos_voltage_ramp met |
| slow_fast_rc_cold | 1.281 | 1.1083 | 0.94499 | 0.51835 | 2.2187 | 2.2187 | 1.0753 | 1.0753 | 1.1761 | 1.1761 | vce_ramp met, lv_mos_voltage_ramp met |

The ramp's largest sg13_lv voltage is 1.228 V at slow_cold_high (slow, 3.0 V, -20 C), 92 mV under
the specification's 1.32 V.

### powerdown

| Corner | vce_open_v | vmos_open_v | vce_leak_v | vmos_leak_v | vce_late_v | vmos_late_v | Rows |
|---|---|---|---|---|---|---|---|
| slow_cold_high | 1.3827 | 1.2071 | 1.3827 | 1.2071 | 1.3994 | 1.2296 | vce_powerdown_open met, lv_mos_voltage_powerdown_open met, vce_powerdown_leak met, lv_mos_voltage_powerdown_leak met, vce_powerdown_late met, lv_mos_voltage_powerdown_late met |
| fast_hot_low | 1.2066 | 1.0996 | 1.2088 | 1.0995 | 1.247 | 1.0995 | vce_powerdown_open met, lv_mos_voltage_powerdown_open met, vce_powerdown_leak met, lv_mos_voltage_powerdown_leak met, vce_powerdown_late met, lv_mos_voltage_powerdown_late met |
| fast_cold_high | 1.3708 | 1.2052 | 1.3708 | 1.2052 | 1.4124 | 1.2172 | vce_powerdown_open met, lv_mos_voltage_powerdown_open met, vce_powerdown_leak met, lv_mos_voltage_powerdown_leak met, vce_powerdown_late met, lv_mos_voltage_powerdown_late met |
| fast_slow_rc_hot | 1.3487 | 1.3302 | 1.3515 | 1.3298 | 1.3744 | 1.3298 | vce_powerdown_open met, lv_mos_voltage_powerdown_open missed, vce_powerdown_leak met, lv_mos_voltage_powerdown_leak missed, vce_powerdown_late met, lv_mos_voltage_powerdown_late missed |
| fast_slow_rc_cold | 1.3822 | 1.2047 | 1.3823 | 1.2046 | 1.3887 | 1.2167 | vce_powerdown_open met, lv_mos_voltage_powerdown_open met, vce_powerdown_leak met, lv_mos_voltage_powerdown_leak met, vce_powerdown_late met, lv_mos_voltage_powerdown_late met |
| slow_fast_rc_cold | 1.2393 | 1.087 | 1.2392 | 1.087 | 1.281 | 1.1087 | vce_powerdown_open met, lv_mos_voltage_powerdown_open met, vce_powerdown_leak met, lv_mos_voltage_powerdown_leak met, vce_powerdown_late met, lv_mos_voltage_powerdown_late met |

### stability

| Corner | gamma_rf_diff_db | gamma_rf_cm_db | gamma_lo_diff_db | gamma_lo_cm_db | gamma_if_p_db | gamma_if_n_db | gamma_max_db | Rows |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high | -0.47621 | -0.69736 | -2.6018 | -1.2378 | -10.84 | -12.531 | -0.47621 | stability met |
| fast_hot_low | -0.50433 | -0.52397 | -2.1811 | -2.335 | -9.5406 | -10.538 | -0.50433 | stability met |
| fast_cold_high | -0.4657 | -0.67296 | -2.06 | -1.6191 | -9.43 | -10.26 | -0.4657 | stability met |
| fast_slow_rc_hot | 0.16014 | -0.69433 | -2.1415 | -1.5417 | -10.312 | -11.634 | 0.16014 | stability missed |
| fast_slow_rc_cold | 0.53343 | -0.70205 | -2.0164 | -1.1119 | -10.23 | -11.345 | 0.53343 | stability missed |
| slow_fast_rc_cold | -0.59035 | -0.47852 | -2.6306 | -1.8764 | -10.117 | -11.401 | -0.47852 | stability met |

### block_ifbuf

| Corner | gain_db | droop_db | cin_ff | s22_max_db | gamma_max_db | rin_min_ohm | vce_max_v | vce_min_v | mos_max_v | Rows |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | -4.5427 | 0.11524 | 4.9866 | -14.017 | -13.42 | -175.53 | 0.85488 | 0.47797 | 1.1121 | no row |
| fast_hot_low | -4.0485 | 0.12147 | 4.4306 | -11.169 | -10.905 | -445.35 | 0.80525 | 0.41568 | 1.0027 | no row |
| fast_cold_high | -3.8299 | 0.13398 | 4.1264 | -10.326 | -10.051 | -317.5 | 0.88232 | 0.44284 | 1.1144 | no row |
| fast_slow_rc_hot | -4.2299 | 0.11368 | 4.5889 | -12.317 | -11.86 | -312.74 | 0.72335 | 0.36063 | 1.1125 | no row |
| fast_slow_rc_cold | -4.0445 | 0.12157 | 4.1717 | -11.452 | -10.988 | -269.97 | 0.79028 | 0.39992 | 1.1132 | no row |
| slow_fast_rc_cold | -4.3737 | 0.11582 | 4.9236 | -12.733 | -12.387 | -286.62 | 0.97812 | 0.54072 | 1.0019 | no row |

The IF buffer's block bench stands in for the RF pair with 280 ohm loads, and its S22 is that of the
buffer alone. The worst, -10.3 dB at fast_cold_high, is 0.3 dB inside the specification's -10 dB.
The lowest input resistance at c_p, the follower stopper included, is negative at every crossing, as
it is at the locked corners (-307 ohm at tt and -381 ohm at fast_hot from `signoff sim
signoff/zinshm.toml block_ifbuf --corner tt,fast_hot,slow_hot_fast_rc` on commit 1ef3d29). At tt it
is negative from 1.1 to 11.2 GHz, in series with about 5 fF, so its parallel equivalent is some
hundreds of kohm beside the 330 ohm loads. The whole mixer's stability bench, which judges it,
holds at fast_hot_low (-0.50 dB), where it is lowest.

### block_bias

| Corner | rf_bias_error | lo_bias_error | vce_max | mos_v_max | Rows |
|---|---|---|---|---|---|
| slow_cold_high | -0.035127 | -0.048116 | 0.87672 | 1.05 | no row |
| fast_hot_low | -0.047069 | -0.072154 | 0.76874 | 0.94493 | no row |
| fast_cold_high | -0.016641 | -0.074617 | 0.86172 | 1.0499 | no row |
| fast_slow_rc_hot | -0.034328 | -0.0074078 | 0.94842 | 1.0498 | no row |
| fast_slow_rc_cold | -0.027352 | -0.023002 | 0.86171 | 1.0499 | no row |
| slow_fast_rc_cold | -0.04918 | -0.10799 | 0.8753 | 0.945 | no row |

The errors are in volts. lo_bias sits 108 mV under its target at slow_fast_rc_cold, where the mix
bench still gives 3.37 dB.

## Earlier runs

The crossings ran first on the schematic of commit 7c33cc5 and then on the extracted core of commit
02fb071, with the mix, supply and block benches alone. Every row that those benches carried was met.
The design has since changed its LO termination, follower feed, back-match, RF pair (Nx=5, 330 ohm
loads, 10 fF neutralization) and power-down paths. On 02fb071 the largest VCE in the supply bench
was 1.44 V at fast_slow_rc_cold, against 1.508 V now. On the schematic the stability bench ran at
fast_hot_low alone (-0.36 dB), because the block bench's input resistance was lowest there.