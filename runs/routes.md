# Route model runs

Every bench puts the route model of benches/routes.spice between its bench network and the core's
RF and LO pins. `make layout` estimates it from the drawing and writes it to
build/gds/zinshm_routes.spice. On commit d3907fc it gives, for each pin:

| Route | Length | TopMetal1 width | L | M to the other route | L - M | R | R of the base stack |
|---|---|---|---|---|---|---|---|
| rf_p, rf_n | 24.71 um | 4.39 to 7.80 um, 3.9 squares | 11.3 pH | 4.2 pH | 7.1 pH | 0.68 ohm at 61.5 GHz | 0.48 ohm |
| lo_p, lo_n | 34.90 um | 4.00 um, 8.7 squares | 20.6 pH | 9.7 pH | 10.9 pH | 1.04 ohm at 29.75 GHz | 0.70 ohm |

The RF base stack is solved as a network of its cuts and plates up to the start of the PCell's
base strip. The parameter route_scale scales every element of the model. The runs below are

    signoff sim signoff/zinshm.toml mix gain ifresp stability --corner tt,slow_hot_fast_rc \
        --at route_scale=0.01,1,1.5 -j 3 --out build/routes_run

on commit d3907fc after `make netlist`, with the bench networks as tuned for the core with its
routes. A scale of 0.01 (0.11 pH and 7 mohm a route) stands in for the routes left out, because at
1e-06 the stability bench at tt had not finished after 30 minutes on an earlier drawing.

| Row | Corner | Routes at 0.01 | As drawn | 1.5 times |
|---|---|---|---|---|
| function (mix, RF 60 GHz) | tt | 5.20 dB | 6.22 dB | 6.56 dB |
| function | slow_hot_fast_rc | 0.65 dB | 1.47 dB | 1.73 dB |
| conversion_gain (RF 57 to 66 GHz) | tt | 4.48 dB (57 GHz) | 5.56 dB (57 GHz) | 6.02 dB (57 GHz) |
| conversion_gain | slow_hot_fast_rc | 0.16 dB (57 GHz) | 1.04 dB (57 GHz) | 1.40 dB (57 GHz) |
| conversion_gain_if_band (IF 1 to 7 GHz) | tt | 4.88 dB (IF 1 GHz) | 5.49 dB (IF 7 GHz) | 5.42 dB (IF 7 GHz) |
| conversion_gain_if_band | slow_hot_fast_rc | 0.33 dB | 0.80 dB (IF 7 GHz) | 0.77 dB (IF 7 GHz) |
| if_bandwidth (droop) | tt | 0.31 dB | 0.72 dB | 1.13 dB |
| if_bandwidth | slow_hot_fast_rc | 0.30 dB | 0.65 dB | 0.95 dB |
| stability | tt | -0.31 dB | -0.55 dB | -0.66 dB |
| stability | slow_hot_fast_rc | -0.42 dB | -0.44 dB | -0.45 dB |

With the route model at 1.5 times the estimate every locked gain row holds at slow_hot_fast_rc, the
IF band with 0.77 dB, and the IF-band gain moves by only 0.03 dB between the estimate and 1.5 times
it. The bench networks count on the routes' inductance, so the gain at the band centre rises with
the routes and falls without them: nearly leaving the routes out is not the design without routes,
whose network would be tuned otherwise. The routes' resistance damps the pins, so stability improves
with them. The droop grows with the routes, by 0.4 dB at tt at 1.5 times, because the routes tilt the
RF response down towards 65 GHz, so a route worse than estimated costs the droop row before any gain
row (1.93 dB at slow_hot as drawn, not run here at 1.5 times).
