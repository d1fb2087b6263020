# conversion_gain, function and conversion_gain_if_band

The three gain rows share one cause, so their attempts are recorded together. The worst corner of all
three is slow_hot_fast_rc (slow HBTs with fast passives, 2.7 V, 85 C), where the loads are lowest
while the HBTs are slowest. Each limit is 0 dB, and the aim on the schematic was at least 1 dB with
an IF droop of at most 2.3 dB, so that the drawn core has room.

| Attempt | Commit | Change | conversion_gain | function | conversion_gain_if_band | droop, slow_hot |
|---|---|---|---|---|---|---|
| 0 | 9c05859 | first cut, new corner and row | -0.63 dB | -0.34 dB | not printed | 2.67 dB |
| 1 | 6807dab | doubler bypass 2 pF to 0.5 pF, IF back-match 33 to 20 ohm | | 0.72 dB | -0.39 dB at slow_hot | 2.70 dB |
| 2 | 590f822 | two-stage IF buffer (about 5 fF at each collector in place of 16 fF) | | 0.55 dB | -0.09 dB | 1.53 dB |
| 3 | 7c33cc5 | RF pair Nx=8 to 6, loads 225 to 280 ohm, neutralization 7.6 to 9 fF, bypass 0.2 pF | 1.59 dB | 2.14 dB | 1.60 dB | 1.63 dB |

Attempts 0 and 3 are `signoff run signoff/zinshm.toml` on the commit named. The figures of attempts 1
and 2 come from single runs of the mix and ifresp decks at slow_hot_fast_rc (and ifresp at slow_hot
where marked), made with ngspice on the decks that `signoff sim` writes, with the cells of the commit
named. Those runs were made outside the project and are not kept. Attempt 3 met every row with the
aimed margin.

Scratch runs of the mix and ifresp decks on the design of commit 6807dab showed which levers moved the
gain at slow_hot_fast_rc and slow_hot:

| Change alone | mix, slow_hot_fast_rc | ifresp, IF 7 GHz at slow_hot | droop, slow_hot |
|---|---|---|---|
| none | 0.72 dB | -0.39 dB | 2.70 dB |
| loads 225 to 300 ohm | | 0.61 dB | 3.62 dB |
| RF pair Nx=6 | | 0.07 dB | 2.12 dB |
| RF pair Nx=6, loads 260 ohm | 1.38 dB | 0.66 dB | 2.51 dB |
| the same with 9 fF neutralization | 1.72 dB | 0.98 dB | 2.63 dB |
| the same with a 5 mA tail | 1.54 dB | 0.53 dB | 2.63 dB |
| degeneration cut from 2.5 to 0.6 ohm | -2.51 dB | | |

An AC probe of the IF path at slow_hot (differential current into c_p and c_n at the operating
point) put about 72 fF on each collector: about 28 fF of the Nx=8 HBT, 16 fF of the IF buffer's
input, 10 fF of wire estimate, 10 fF of shunt and 8 fF of neutralization.
