# vce_every_corner

The largest HBT collector-emitter voltage over the supply bench, read from t = 0 while the LO steps
from off to 0 dBm to +5 dBm and the RF then starts at -8 dBm. The project's limit is 1.5 V at every
corner (the locked row holds it at fast_hot).

| Attempt | Commit | Change | Worst, at slow_cold | Lowest corner |
|---|---|---|---|---|
| 1 | fb874e8 | 40 fF collector shunts, 100 ps LO envelope ramps | 1.574 V | 1.329 V |
| 2 | f79f2a9 | collector shunts cut to 20 fF | 1.588 V | 1.339 V |
| 3 | 25433be | collector shunts cut to 10 fF, RF network retuned | 1.593 V | 1.345 V |

The peak is on an IF follower at slow_cold. When the LO steps up, the doubler emitters rise and the
tail surges, which pulls the RF-pair collectors and with them the follower emitters down, while the
follower collectors sit 0.3 V under vcc.

The three runs changed the collector shunt for gain and IF bandwidth, not for this row, so they
show how the peak moves with it. None of them was aimed at the follower itself, which is the next
step: a lower collector feed drop, or a slower LO step on the bench if a real LO source can be shown
to ramp that slowly.
