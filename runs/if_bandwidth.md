# if_bandwidth

The droop is the largest fall of conversion gain below its IF 2 GHz value, with the LO at 29 GHz and
the RF from 59 to 65 GHz. The limit is 3 dB at every corner.

| Attempt | Commit | Change | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| 1 | fb874e8 | 40 fF shunt at each RF-pair collector | 3.45 | 4.52 | 4.78 | 2.37 |
| 2 | f79f2a9 | shunt cut to 20 fF | 2.72 | 3.62 | 3.89 | 1.83 |
| 3 | 6f1d281 | RF network tuned flat over 57 to 66 GHz at slow_hot, which removes about 1 dB of RF tilt from the sweep | 1.88 | 2.81 | 3.08 | 1.01 |
| 4 | 25433be | shunt cut to 10 fF, met | 1.59 | 2.41 | 2.67 | 0.81 |
| 5 | 7c33cc5 | two-stage IF buffer, RF pair Nx=6 with 280 ohm loads (runs/conversion_gain.md) | 0.57 | 1.40 | 1.63 | 0.32 |

Attempt 4 meets the row with 0.33 dB to spare at slow_hot and costs about 0.6 dB of gain. The IF path itself (RF-pair collector pole, 225 ohm with about 50 fF, and the follower) accounted for
about 3 dB at slow_hot before attempt 4. Raising the pole with lower loads and more current cost more gain than it
gave back in bandwidth: in scratch runs of the mix bench at RF 60 and 65 GHz, 180 ohm at 5 mA and
150 ohm at 6 mA left slow_hot at 0.4 dB and -1.1 dB of gain with 3.2 and 2.8 dB of droop.
