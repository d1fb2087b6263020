# Route model runs

Every bench puts the route model of benches/routes.spice between its bench network and the core's
RF and LO pins. `make layout` estimates it from the drawing and writes it to
build/gds/zinshm_routes.spice. On commit 6af00df it gives, for each pin:

| Route | Length | TopMetal1 width | L | M to the other route | L - M | R | R of the base stack |
|---|---|---|---|---|---|---|---|
| rf_p, rf_n | 24.52 um | 1.64 to 7.80 um, 5.6 squares | 12.4 pH | 4.2 pH | 8.2 pH | 1.17 ohm at 61.5 GHz | 0.89 ohm |
| lo_p, lo_n | 34.90 um | 4.00 um, 8.7 squares | 20.6 pH | 9.7 pH | 10.9 pH | 1.04 ohm at 29.75 GHz | 0.70 ohm |

The parameter route_scale scales every element of the model. The runs below are

    signoff sim signoff/zinshm.toml mix gain ifresp stability --corner tt,slow_hot_fast_rc \
        --at route_scale=1e-06,1,1.5 -j 3 --out build/routes_run

on commit 6af00df after `make netlist`, with the bench networks as tuned for the core with its
routes. A scale of 1e-06 leaves the routes out. At that scale the stability bench at tt had not
finished after 30 minutes, so its column holds `signoff sim signoff/zinshm.toml stability --corner
tt --at route_scale=0.01` (0.12 pH and 12 mohm a route) in its place.

| Row | Corner | Routes left out | As drawn | 1.5 times |
|---|---|---|---|---|
| function (mix, RF 60 GHz) | tt | 5.69 dB | 6.04 dB | 5.87 dB |
| function | slow_hot_fast_rc | 1.17 dB | 1.44 dB | 1.30 dB |
| conversion_gain (RF 57 to 66 GHz) | tt | 5.30 dB (57 GHz) | 5.29 dB (66 GHz) | 4.64 dB (66 GHz) |
| conversion_gain | slow_hot_fast_rc | 0.94 dB (57 GHz) | 0.68 dB (66 GHz) | 0.16 dB (66 GHz) |
| conversion_gain_if_band (IF 1 to 7 GHz) | tt | 4.88 dB | 4.50 dB | 3.94 dB |
| conversion_gain_if_band | slow_hot_fast_rc | 0.39 dB | 0.11 dB | -0.34 dB |
| if_bandwidth (droop) | tt | 0.80 dB | 1.53 dB | 1.92 dB |
| if_bandwidth | slow_hot_fast_rc | 0.76 dB | 1.31 dB | 1.64 dB |
| stability | tt | -0.29 dB (scale 0.01) | -0.69 dB | -0.74 dB |
| stability | slow_hot_fast_rc | -0.40 dB | -0.60 dB | -0.62 dB |

Leaving the routes out with the networks tuned for them is not the old design: the networks now
count on the routes' inductance, so the gain at RF 60 GHz is lower without them. With 1.5 times
the estimate, conversion_gain_if_band fails at slow_hot_fast_rc (-0.34 dB) and conversion_gain is
left with 0.16 dB. Taken linearly between the two runs, conversion_gain_if_band reaches 0 dB at about
1.12 times the estimate, so the design holds the locked rows only if the route is no more than
about 12% worse than estimated. The routes' resistance raises the stability margin, because it damps the pins.
