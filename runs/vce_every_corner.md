# vce_every_corner

The largest HBT collector-emitter voltage over the supply bench, read from t = 0 while the LO steps
up and the RF then starts at -8 dBm. Attempts 1 to 3 stepped the LO from off to 0 dBm to +5 dBm.
From attempt 4 on, the bench ramps the LO envelope from off to +5 dBm over 100 ps. The project's limit is 1.5 V at every
corner (the locked row holds it at fast_hot).

| Attempt | Commit | Change | Worst, at slow_cold | Lowest corner |
|---|---|---|---|---|
| 1 | fb874e8 | 40 fF collector shunts, 100 ps LO envelope ramps | 1.574 V | 1.329 V |
| 2 | f79f2a9 | collector shunts cut to 20 fF | 1.588 V | 1.339 V |
| 3 | 25433be | collector shunts cut to 10 fF, RF network retuned | 1.593 V | 1.345 V |
| 4 | 9c05859 | the LO switched straight to +5 dBm, no design change | 1.723 V | 1.532 V |
| 5 | 6807dab | doubler bypass 2 pF to 0.5 pF | 1.509 V | |
| 6 | 590f822 | follower collector feed drops 0.5 V in place of 0.3 V, two-stage IF buffer | 1.381 V | |
| 7 | 7c33cc5 | bypass 0.2 pF, RF pair Nx=6 with 280 ohm loads, met | 1.345 V | 1.220 V |

The peak is on an IF follower at slow_cold. When the LO steps up, the doubler emitters rise and the
tail surges, which pulls the RF-pair collectors and with them the follower emitters down, while the
follower collectors sit 0.3 V under vcc.

The first three runs changed the collector shunt for gain and IF bandwidth, not for this row, so
they show how the peak moves with it. Attempts 5 to 7 were aimed at the row. The bypass charge that
the doubler draws through the RF-pair loads when the LO starts sets the dip, so a smaller bypass
shrinks it, and a larger drop in the follower collector feed lowers the follower's VCE before the
dip. Attempts 4 and 7 are `signoff run signoff/zinshm.toml` on the commit named. Attempts 5 and 6 are
single runs of the supply deck at slow_cold with the cells of the commit named, made with ngspice on
the deck that `signoff sim` writes, outside the project and not kept.
