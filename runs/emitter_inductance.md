# Emitter inductance

The extraction gives capacitance only, so the inductance of the drawn path from each RF-pair
emitter through its degeneration to node x is not in the netlist that the rows judge. This run adds
it by hand at the worst corner.

## Drawn paths

Each RF HBT (Nx=6) has its four 20 um by 0.5 um degeneration bars in two stacks, one below and one
above it, each stack ordered x row, bar, ep row, bar, x row. layout/zinshm.py prints the path from
the emitter strip through its ep row to the middle of an x row: 5.46 um for the two bars below and
5.92 um for the two above, on both sides, with the metal 11.1 um wide at the emitter and 20 um at
the bars. The architecture's aim of under 5 um is missed by up to 0.92 um. Only a band about 2.3 um
tall above and below the HBT's active ring lies within 5 um of the emitter, and that holds one bar
on each side, not the two that each stack needs.

## Inductance

The partial self-inductance of a flat strip, L = 2e-7 l (ln(2l/(w+t)) + 0.5 + (w+t)/(3l)) H with
l, w and t in metres (Grover's formula for a rectangular bar), gives 1.39 pH for the 5.92 um path
and 1.25 pH for the 5.46 um path at w = 11.1 um and t = 0.5 um. The formula is meant for bars longer
than they are wide, so it is an estimate. The four paths of each emitter run in parallel, so the
emitter sees between a quarter of that (paths uncoupled) and all of it (paths fully coupled). As an
upper bound the run also takes the design review's thin-wire rate of about 0.8 pH/um for the longest
path alone, 4.7 pH.

## Run

    python3 runs/emitter_inductance.py BENCH slow_hot_fast_rc PICOHENRY

copies the run folder that `make test` left for BENCH at slow_hot_fast_rc, the worst corner of
every gain row, puts an inductor between each RF-pair emitter and the rest of its net in that run's
extracted core, reruns the deck with ngspice and reads the figures with measure/figures.py. It was
run on the build of commit 02fb071, right after the `make test` whose figures the README gives.
The 0 pH run repeats that figure exactly, which shows that the copy simulates what signoff did.

| Bench, figure | 0 pH (signoff run) | 1.4 pH | 4.7 pH |
|---|---|---|---|
| mix, cg_db (function) | 1.621 dB | 1.586 dB | 1.498 dB |
| gain, cg_min_db (conversion_gain) | 1.339 dB | | 1.234 dB |
| ifresp, cg_min_db (conversion_gain_if_band) | 0.540 dB | | 0.408 dB |
| ifresp, droop_db | 1.081 dB | | 1.090 dB |

Even the 4.7 pH bound costs at most 0.13 dB, and every gain row stays met at slow_hot_fast_rc, the
least being 0.41 dB at IF 7 GHz. The rows that the README gives do not carry this inductance.
