# Mixer extractors

The extractors turn the transient records of the mixer benches into figures. A bench deck writes each transient as an ngspice raw file and lists it in `records.txt`. Then `figures.py` reads every record with numpy, takes the tone that the figure needs over windows of whole periods, and prints the figures. The code has three parts: `rawfile.py` reads raw files, `tones.py` holds the tone grid and the phasor, and `figures.py` is the command. `multitone.py` reads the multi-tone runs of the IF sweep with the same functions.

## Running

After its transients, a bench runs this from the repository root:

    python3 measure/figures.py BENCH DIR [--settle 2e-9]

DIR holds `records.txt` and the raw files. When DIR is left out, `$SIGNOFF_DIR` is used. Each figure is printed as a line `name = number`. On any failure you get a single line that begins with `error:` and a non-zero exit, and no figure is printed.

Each line of `records.txt` names one raw file in DIR and its drive:

    rf60.raw frf=60e9 flo=29e9 prf=-30 plo=5

Frequencies are in Hz and powers are available powers in dBm. Every record needs `flo` and `plo`. A mixing record also has `frf` and `prf`, and the LO-only record of the leakage bench has neither. Write the raw file in binary (the ngspice default). ASCII is read too.

## Vectors

A vector is found under either name that ngspice uses, for example `v(ifl_p)` or `ifl_p`, and `i(vrfp)` or `vrfp#branch`.

| Vector | Bench | Meaning |
|---|---|---|
| time | all | time axis, which must increase |
| ifl_p, ifl_n | mixing benches | top nodes of the two 50 ohm IF loads |
| rf_p, rf_n | leakage | the core's RF pins |
| i(vrfp), i(vrfn) | leakage | 0 V probes in series with the RF pins, positive into the pin |

## Figures

The IF is read from the differential voltage vd = v(ifl_p) - v(ifl_n), so a common-mode step on the two loads cancels. With Vd the peak phasor of vd at f_if = frf - 2 flo, the IF power is |Vd|^2 / 200 ohm. Conversion gain is that power over the available RF power.

The 2LO leakage is the differential power at 2 flo that flows out of the RF pins into the bench network, P = -0.5 Re(Vd conj(Id)), with Vd = V(rf_p) - V(rf_n) and Id = (I(vrfp) - I(vrfn)) / 2. A power that is zero or negative is an error.

| Bench | Figures | Definition |
|---|---|---|
| mix | cg_db | conversion gain of the single record |
| gain | cg_min_db, cg_NN_db | lowest gain over the records, and the gain at each RF frequency (NN in GHz, 57.5 written 57p5) |
| compression | ip1db_dbm, cg_ref_db | cg_ref_db is the gain at prf -40 dBm. ip1db_dbm is the prf at which the gain first falls 1 dB below it, searched upward from -40 dBm and interpolated linearly in dB between the two records around the crossing |
| ifresp | droop_db, peaking_db, cg_min_db, cg_ifN_db | with g2 the gain at IF 2 GHz, droop_db is the largest g2 - g and peaking_db the largest g - g2 over the records, and cg_min_db is the lowest g |
| leakage | lo2_rel_db, lo2_dbm | 2LO power out of the pins, in dBm and relative to plo |
| noise | nf_ssb_db, nf_rf_db, nf_rf_load_db, if_noise_dbm_hz | an estimate of the SSB noise figure, from the mixing record and three .noise results (below) |

Records may come in any order. The compression records must share frf and flo, and the ifresp records must share flo. Two records at the same swept value are an error. So is a missing -40 dBm or IF 2 GHz record, and a compression sweep that never drops by 1 dB.

## Windows and settling

Every tone must lie on the 0.5 GHz grid. The figure is taken over the last 2 ns of the record, which holds whole periods of every tone on that grid. The phasor integral is exact for straight lines between the samples, so the uneven ngspice time step costs nothing.

The settle check uses W, the shortest window that holds whole periods of every tone in the record (frf, flo, 2 flo and f_if, or flo and 2 flo for the leakage record). The measured tone is taken over [end - 2W, end - W] and [end - W, end], and the record is refused if the two differ by more than 0.05 dB. The IF power is compared for the mixing benches and the 2LO power for leakage.

Both check windows and the 2 ns figure window must start after the settling time, 2 ns unless you set `--settle`. The table gives the shortest record at the default.

| LO | RF | W | Shortest record |
|---|---|---|---|
| 29 GHz | 60 GHz | 1 ns | 4 ns |
| 27.5 GHz | 57 GHz | 2 ns | 6 ns |
| 30.5 GHz | 63 GHz | 2 ns | 6 ns |
| 32 GHz | 66 GHz | 0.5 ns | 4 ns |
| 29 GHz | none | 34.5 ps | 4 ns |

## Refused inputs

A raw file is refused, with its name and the fault, when it is truncated, has data beyond its declared points, has a garbled header (a missing or non-numeric count, or a variable list that does not match the count), holds complex or non-finite values, or has a time axis that does not increase. A missing vector, a missing `records.txt` and a malformed record line are refused as well. A partial record is never used.

## Tests

The tests use unittest and numpy. Run them from the repository root:

    python3 -m unittest discover -s tests -v

They write synthetic records with an uneven time step into a temporary folder and run `figures.py` on them. One test runs ngspice on `tests/cases/measure_sines.sp`, a deck of sine sources into resistors, and reads the raw files that ngspice writes, so ngspice must be on the path.

## Noise estimate

ngspice has no periodic noise analysis, so the noise bench gives an estimate. Besides its mixing
record, it writes three results of .noise at the operating point, where the RF pair sits at its
average bias:

| File | Vector | Taken |
|---|---|---|
| noise_if.raw | onoise_spectrum | at the IF, across the differential load |
| noise_rf_collectors.raw | inoise_spectrum | at the RF, output across the RF-pair collectors (c_p, c_n), referred to the RF source |
| noise_rf_load.raw | inoise_spectrum | at the RF, output across the differential load, referred to the RF source |

With G the conversion gain, k T at the corner's temperature (`--temp` in Celsius, or
`$SIGNOFF_TEMP`), the 50 ohm source and the 100 ohm load, the estimate is

    F_rf  = inoise_collectors^2 / (4 k T 50)
    F_ssb = (onoise^2 / 100) / (G k T) + 2 F_rf

The first term is the noise that reaches the IF load directly, and the second counts the RF and
image bands, each converted with the same gain. The RF bands are referred from the collectors
because only noise that reaches the RF pair at 60 GHz is converted by its switched
transconductance. The IF buffer and the IF loads make noise at 60 GHz as well, but it reaches the
load at 60 GHz and never appears at the IF, so it must not be referred through the small 60 GHz
gain of the whole chain. The load-referred figure is printed as nf_rf_load_db, so that you can see
how much it would add. A collector-referred density more than 1% above the load-referred one means
the files are swapped and is refused. All three results must be taken at the record's IF and RF
frequencies.

## Multi-tone records

The IF sweep (results/README.md) drives 13 RF tones in one run. Its deck lists one record a tone in
`records.txt`, all naming the same raw file and sharing flo, plo and prf. Run

    python3 measure/multitone.py DIR [--settle 2e-9]

The tones sit on a 0.25 GHz grid, so `multitone.py` sets the grid to 0.25 GHz and the figure window
to 4 ns before it calls the functions of `figures.py`. Every line passes the same settle check as a
single-tone record, over windows that hold whole periods of every tone in the run.

| Figure | Definition |
|---|---|
| cg_ifN_db | conversion gain of the line at IF N GHz (8.25 written 8p25), the line's IF power over the tone's available power |
| im_margin_db | the weakest line's IF power over that of the strongest bin that holds no line, every 0.25 GHz up to 12 GHz |
| im_bin_ghz | where that bin is |

A line that fails gets its own error line, `error: IF N GHz: reason`, and the other lines are still
printed. When im_margin_db is below 40 dB no line is printed, because a line may then carry as much
intermodulation as the free bins. Either way the exit status is non-zero.
