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

Every table below comes from `tclsh runs/crossings.tcl` on commit d3907fc after `make netlist`,
run on 2026-12-23 with signoff 1.6c. Every row that a bench feeds is met at every crossing. The
script's own tables follow as it wrote them.

### mix

| Corner | cg_db | Rows |
|---|---|---|
| slow_cold_high | 5.4331 | function_tt met (held at tt alone), function met, function_margin met |
| fast_hot_low | 6.1355 | function_tt met (held at tt alone), function met, function_margin met |
| fast_cold_high | 8.1694 | function_tt met (held at tt alone), function met, function_margin met |
| fast_slow_rc_hot | 8.7187 | function_tt met (held at tt alone), function met, function_margin met |
| fast_slow_rc_cold | 10.63 | function_tt met (held at tt alone), function met, function_margin met |
| slow_fast_rc_cold | 3.1319 | function_tt met (held at tt alone), function met, function_margin met |

### supply

| Corner | pdc_mw | vce_max_v | vmos_max_v | doubler_vbc_max_v | Rows |
|---|---|---|---|---|---|
| slow_cold_high | 56.274 | 1.4167 | 1.05 | 0.32389 | power met (held at tt alone), vce_max met (held at fast_hot alone), vce_every_corner met, lv_mos_voltage met, power_margin met (held at tt alone) |
| fast_hot_low | 52.094 | 1.254 | 0.94499 | 0.32332 | power met (held at tt alone), vce_max met (held at fast_hot alone), vce_every_corner met, lv_mos_voltage met, power_margin met (held at tt alone) |
| fast_cold_high | 59.995 | 1.3541 | 1.05 | 0.25389 | power met (held at tt alone), vce_max met (held at fast_hot alone), vce_every_corner met, lv_mos_voltage met, power_margin met (held at tt alone) |
| fast_slow_rc_hot | 59 | 1.3453 | 1.05 | 0.30525 | power met (held at tt alone), vce_max met (held at fast_hot alone), vce_every_corner met, lv_mos_voltage met, power_margin met (held at tt alone) |
| fast_slow_rc_cold | 59.332 | 1.4758 | 1.05 | 0.38953 | power met (held at tt alone), vce_max met (held at fast_hot alone), vce_every_corner met, lv_mos_voltage met, power_margin met (held at tt alone) |
| slow_fast_rc_cold | 49.36 | 1.3316 | 0.945 | 0.35985 | power met (held at tt alone), vce_max met (held at fast_hot alone), vce_every_corner met, lv_mos_voltage met, power_margin met (held at tt alone) |

### ramp

| Corner | vce_max_v | vmos_max_v | cas_g_v | iref_dc_v | rf_p_dc_v | rf_n_dc_v | lo_p_dc_v | lo_n_dc_v | if_p_dc_v | if_n_dc_v | Rows |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 1.3989 | 1.2269 | 1.05 | 0.51997 | 2.3835 | 2.3835 | 1.1349 | 1.1349 | 1.4123 | 1.4123 | vce_ramp met, lv_mos_voltage_ramp met |
| fast_hot_low | 1.2471 | 1.0317 | 0.94498 | 0.43101 | 2.1151 | 2.1151 | 1.0019 | 1.0019 | 1.3218 | 1.3218 | vce_ramp met, lv_mos_voltage_ramp met |
| fast_cold_high | 1.4125 | 1.2138 | 1.05 | 0.4314 | 2.3872 | 2.3872 | 1.091 | 1.091 | 1.5191 | 1.5191 | vce_ramp met, lv_mos_voltage_ramp met |
| fast_slow_rc_hot | 1.3729 | 1.2021 | 1.05 | 0.43272 | 2.2797 | 2.2797 | 1.0664 | 1.0664 | 1.5573 | 1.5573 | vce_ramp met, lv_mos_voltage_ramp met |
| fast_slow_rc_cold | 1.3865 | 1.1938 | 1.05 | 0.43268 | 2.3822 | 2.3822 | 1.1426 | 1.1426 | 1.4658 | 1.4658 | vce_ramp met, lv_mos_voltage_ramp met |
| slow_fast_rc_cold | 1.2788 | 1.1081 | 0.94499 | 0.51835 | 2.2187 | 2.2187 | 1.0753 | 1.0753 | 1.1758 | 1.1758 | vce_ramp met, lv_mos_voltage_ramp met |

### powerdown

| Corner | vce_open_v | vmos_open_v | vce_leak_v | vmos_leak_v | vce_late_v | vmos_late_v | Rows |
|---|---|---|---|---|---|---|---|
| slow_cold_high | 1.3848 | 1.2069 | 1.3848 | 1.2069 | 1.3994 | 1.2295 | vce_powerdown_open met, lv_mos_voltage_powerdown_open met, vce_powerdown_leak met, lv_mos_voltage_powerdown_leak met, vce_powerdown_late met, lv_mos_voltage_powerdown_late met |
| fast_hot_low | 1.2082 | 1.0873 | 1.2104 | 1.0871 | 1.247 | 1.0871 | vce_powerdown_open met, lv_mos_voltage_powerdown_open met, vce_powerdown_leak met, lv_mos_voltage_powerdown_leak met, vce_powerdown_late met, lv_mos_voltage_powerdown_late met |
| fast_cold_high | 1.3721 | 1.205 | 1.3722 | 1.205 | 1.4128 | 1.2171 | vce_powerdown_open met, lv_mos_voltage_powerdown_open met, vce_powerdown_leak met, lv_mos_voltage_powerdown_leak met, vce_powerdown_late met, lv_mos_voltage_powerdown_late met |
| fast_slow_rc_hot | 1.351 | 1.2911 | 1.3537 | 1.2906 | 1.3745 | 1.2906 | vce_powerdown_open met, lv_mos_voltage_powerdown_open met, vce_powerdown_leak met, lv_mos_voltage_powerdown_leak met, vce_powerdown_late met, lv_mos_voltage_powerdown_late met |
| fast_slow_rc_cold | 1.384 | 1.2044 | 1.3841 | 1.2044 | 1.3887 | 1.2166 | vce_powerdown_open met, lv_mos_voltage_powerdown_open met, vce_powerdown_leak met, lv_mos_voltage_powerdown_leak met, vce_powerdown_late met, lv_mos_voltage_powerdown_late met |
| slow_fast_rc_cold | 1.2408 | 1.0868 | 1.2408 | 1.0868 | 1.2788 | 1.1086 | vce_powerdown_open met, lv_mos_voltage_powerdown_open met, vce_powerdown_leak met, lv_mos_voltage_powerdown_leak met, vce_powerdown_late met, lv_mos_voltage_powerdown_late met |

### stability

| Corner | gamma_rf_diff_db | gamma_rf_cm_db | gamma_lo_diff_db | gamma_lo_cm_db | gamma_if_p_db | gamma_if_n_db | gamma_max_db | Rows |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high | -0.53543 | -0.70066 | -2.6018 | -1.161 | -10.839 | -12.53 | -0.53543 | stability met |
| fast_hot_low | -0.54678 | -0.56628 | -2.1811 | -2.2677 | -9.5413 | -10.539 | -0.54678 | stability met |
| fast_cold_high | -0.51821 | -0.71813 | -2.06 | -1.5328 | -9.4301 | -10.259 | -0.51821 | stability met |
| fast_slow_rc_hot | -0.46614 | -0.69496 | -2.1415 | -1.4657 | -10.314 | -11.638 | -0.46614 | stability met |
| fast_slow_rc_cold | -0.43651 | -0.70266 | -2.0164 | -1.0211 | -10.23 | -11.345 | -0.43651 | stability met |
| slow_fast_rc_cold | -0.63187 | -0.51443 | -2.6306 | -1.802 | -10.117 | -11.401 | -0.51443 | stability met |

### block_ifbuf

| Corner | gain_db | droop_db | cin_ff | s22_max_db | gamma_max_db | rin_min_ohm | vce_max_v | vce_min_v | mos_max_v | Rows |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | -4.5424 | 0.11588 | 5.0394 | -14.044 | -13.425 | -164.65 | 0.81339 | 0.43755 | 1.1121 | no row |
| fast_hot_low | -4.0481 | 0.12145 | 4.5009 | -11.187 | -10.912 | -423.98 | 0.77173 | 0.3835 | 1.0026 | no row |
| fast_cold_high | -3.8291 | 0.13394 | 4.1569 | -10.339 | -10.051 | -308.43 | 0.84719 | 0.40828 | 1.1143 | no row |
| fast_slow_rc_hot | -4.2304 | 0.11358 | 4.7427 | -12.351 | -11.878 | -268.52 | 0.68066 | 0.3224 | 1.1125 | no row |
| fast_slow_rc_cold | -4.0437 | 0.12152 | 4.2174 | -11.468 | -10.989 | -256.52 | 0.74703 | 0.35832 | 1.1132 | no row |
| slow_fast_rc_cold | -4.3733 | 0.11577 | 4.9554 | -12.754 | -12.388 | -279.55 | 0.94544 | 0.50856 | 1.0019 | no row |

### block_bias

| Corner | rf_bias_error | lo_bias_error | vce_max | mos_v_max | Rows |
|---|---|---|---|---|---|
| slow_cold_high | -0.035127 | -0.048116 | 0.87672 | 1.05 | no row |
| fast_hot_low | -0.047069 | -0.072154 | 0.76874 | 0.94493 | no row |
| fast_cold_high | -0.016641 | -0.074617 | 0.86172 | 1.0499 | no row |
| fast_slow_rc_hot | -0.034328 | -0.0074078 | 0.94842 | 1.0498 | no row |
| fast_slow_rc_cold | -0.027352 | -0.023002 | 0.86171 | 1.0499 | no row |
| slow_fast_rc_cold | -0.04918 | -0.10799 | 0.8753 | 0.945 | no row |

## First run on the new core

The first run, `make crossings` on commit 1ef3d29 (the stability table from `tclsh
runs/crossings.tcl stability` on commit 8a85901, with the same circuit), had 10 fF of
neutralization, the bias cas_g capacitor returned to gnd and a 55 ohm follower feed. Six verdicts
were missed, all at the two crossings of fast transistors with slow passives. Commit 3de384a mended
each of them (doc/failures.rst), and the run above has them all met.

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
keeps the ratio at every corner. Tried afterwards on the deck of this run, a dummy of five emitters alone
gave -0.47 dB at fast_slow_rc_cold, but no more gain than 8 fF of MIM, which the design now uses
(doc/failures.rst).

## Earlier runs

The crossings ran first on the schematic of commit 7c33cc5 and then on the extracted core of commit
02fb071, with the mix, supply and block benches alone. Every row that those benches carried was met.
The design has since changed its LO termination, follower feed, back-match, RF pair (Nx=5, 330 ohm
loads, 10 fF neutralization) and power-down paths. On 02fb071 the largest VCE in the supply bench
was 1.44 V at fast_slow_rc_cold, against 1.508 V now. On the schematic the stability bench ran at
fast_hot_low alone (-0.36 dB), because the block bench's input resistance was lowest there.