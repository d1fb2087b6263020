# Sweeps

The files here hold the conversion gain of the extracted core against LO power, IF, RF and RF
power, at tt and at slow_hot_fast_rc, the corner where the conversion gain rows are lowest. They are
too long for CI and feed the datasheet's plots. Each sweep is run by `runs/sweeps.tcl`, which calls
`signoff sim runs/sweeps.toml` with three jobs unless you give it another count, so every point runs in its own folder on the netlist
that Magic extracted from build/gds/zinshm.gds with its MOS fingers merged, with the route model of
benches/routes.spice at the pins, and then collects the figures that the benches' extractors
printed.

| File | Swept | Held | Bench | Command |
|---|---|---|---|---|
| lo_sweep.csv | LO available power, -2 to +10 dBm in 1 dB steps | RF -30 dBm at 60 GHz (LO 29 GHz, IF 2 GHz), 57 GHz (LO 27.5 GHz, IF 2 GHz), 66 GHz (LO 32 GHz, IF 2 GHz) and 65 GHz (LO 29 GHz, IF 7 GHz) | sweep_point, 5 ns, and sweep_rf, 6 ns, at RF 57 GHz | `make lo-sweep` |
| if_sweep.csv | IF 0.5 to 10 GHz in 0.25 GHz steps (RF 58.5 to 68 GHz) | LO 29 GHz at +5 dBm | sweep_if, 10 ns, and sweep_point | `make if-sweep` |
| rf_sweep.csv | RF 57 to 66 GHz in 1 GHz steps | RF -30 dBm, LO (RF - 2 GHz) / 2 at +5 dBm | sweep_rf, 6 ns | `make rf-sweep` |
| compression_sweep.csv | RF available power, -40, -30, -24, then -20 to -4 dBm in 2 dB steps | RF 60 GHz, LO 29 GHz at +5 dBm | sweep_point, 5 ns | `make compression-sweep` |
| summary.md | the main figures of each file, per corner | | written by runs/sweep_summary.py | every target |

Every sweep file has a run record beside it with the same name and the extension .txt. It gives
the command, each `signoff sim` call, the commit (with a warning when tracked files outside results/
differed from it), the date, the netlist, the tool versions, the wall time, the number of failed
points and the notes of the run.

## Format

The sweep files are plain CSV with one column line and one row for every point, so you can read
them with `numpy.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding=None)`.

| Column | Meaning |
|---|---|
| corner | tt or slow_hot_fast_rc |
| frf_ghz | RF tone |
| flo_ghz | LO |
| prf_dbm | available power of the RF tone from 50 ohm |
| plo_dbm | available LO power from 50 ohm |
| if_ghz | frf - 2 flo |
| tones | RF tones in the run, 13 for the multi-tone runs of the IF sweep and 1 otherwise |
| cg_db | conversion gain, the IF power in the 100 ohm differential load over the available RF power, empty when the point failed |
| status | ok, or FAILED followed by the reason |

A point that fails keeps its row. It fails when ngspice stops, when the record does not settle
(the IF power of the last two whole-period windows differs by more than 0.05 dB), when the run did
not drive what the sweep asked for, or when its netlist is not the extracted core.

## LO sweep

Each LO curve sits where a gain row is lowest: RF 60 GHz at IF 2 GHz for the function row, the two
ends of the RF band (RF 57 and 66 GHz at IF 2 GHz) for the RF-band row, and RF 65 GHz at IF 7 GHz
for the IF-band row. At slow_hot_fast_rc and +5 dBm the RF band is lowest at 57 GHz
(rf_sweep.csv). RF 57 GHz runs on sweep_rf, because its LO of 27.5 GHz needs 2 ns windows, which
the 5 ns of sweep_point cannot hold after the settling. The summary gives, for each curve, the least
LO power from which every point up to +10 dBm holds 0 dB and 1.5 dB (the margin rows' floor). A
failed point ends that search, because nothing is known of the gain there.

## IF sweep

A 0.25 GHz grid needs 4 ns windows and 10 ns records, so the IF sweep drives 13 RF tones at once,
0.25 GHz apart at -40 dBm each, and reads one IF line for each tone. Small-signal conversion is
linear in the RF, so each line gives the gain at its own IF. Three runs at each corner cover 0.5 to
3.5, 3.75 to 6.75 and 7 to 10 GHz. The tones have Schroeder phases to keep the peak drive low.

Two checks guard the method, and their results are notes in if_sweep.txt:

- Every 0.25 GHz bin up to 12 GHz that holds no line collects the intermodulation of the run. The
  strongest must be at least 40 dB below the weakest line, which bounds the error of a line at 0.09 dB.
  Otherwise the run's lines are not given.
- The single-tone runs at IF 2 and 6 GHz (-30 dBm, rows with tones 1) must agree with the lines
  within 0.1 dB. Otherwise every line of that corner is marked FAILED.

## Running

Every target draws the core first (`make layout`), and rewrites its files and summary.md.

    make lo-sweep
    make if-sweep
    make rf-sweep
    make compression-sweep

`make sweeps` runs all four one after another, and goes on after a sweep with failed points. A
target exits non-zero when any point failed, and the file still lists every point. Each target
keeps three ngspice processes busy, so never run two at once. On a shared machine you can set the
count with SWEEP_JOBS (`make sweeps SWEEP_JOBS=2`) or with `-j` on the script
(`tclsh runs/sweeps.tcl lo -j 2`), and the run record gives it in each `signoff sim` call. The wall time of each sweep is in its
run record, and it grows when other jobs share the machine. The run folders, with their decks, logs and raw files, are under
build/sweeps/SWEEP/spec/BENCH/, and none of them is committed.

After a change to the design, rerun the sweeps on a clean commit and commit the files here, so the
run records name that commit.

The sweeps of this version ran with six jobs (`make sweeps SWEEP_JOBS=6`), and every record names
commit 19c376c.
