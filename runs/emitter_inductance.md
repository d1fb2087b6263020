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
