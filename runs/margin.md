# Gain margin with the route model

Once the in-cell RF and LO routes were counted in every bench (benches/routes.spice, with the
values that layout/zinshm.py writes from the drawing), the aim was to hold function,
conversion_gain and conversion_gain_if_band at least 0.5 dB above the specification's 0 dB at every
corner. The project's rows function_margin, conversion_gain_margin and if_band_margin hold that aim.
The first two are met. if_band_margin is missed at slow_hot_fast_rc and slow_hot, and stays in
signoff/pending with its best figure. Every locked row is met.

The figures are from `signoff sim signoff/zinshm.toml mix gain ifresp --corner
slow_hot,slow_hot_fast_rc` on the commit or patch named, after `make netlist`, except attempt 3,
whose figures are from the clean-clone CI run of commit 6af00df, and attempt 4, whose figures are
from `signoff sim signoff/zinshm.toml ifresp --corner slow_hot_fast_rc,slow_hot -j 2` and
`signoff sim signoff/zinshm.toml gain --corner slow_hot_fast_rc`. IF-band is the lowest gain over IF
1 to 7 GHz, always at IF 7 GHz here, and RF band the lowest over RF 57 to 66 GHz, always at 66 GHz.

| Attempt | Design | RF route a side | IF-band, slow_hot_fast_rc | IF-band, slow_hot | RF band, slow_hot_fast_rc | Droop, slow_hot |
|---|---|---|---|---|---|---|
| 1 | commit f375294: TopMetal1 routes 1.64 um wide beside the axis, every tap at the base end, base stacks cut short to keep off the collector taps; networks tuned without routes | 2.15 ohm, 7.9 pH | -1.45 dB | -2.02 dB | -0.81 dB | 3.42 dB |
| 2 | runs/margin_attempt2.patch on commit 4da410d: full-height base stacks, routes widened to 11.5 um beside the axis, LO termination 380 ohm, follower feed 46 ohm, networks tuned again | 1.13 ohm, 7.5 pH | -0.26 dB | -0.31 dB | 0.38 dB | 2.87 dB |
| 3 | commit 6af00df: the wide part of each route stepped 4.2 um away from the axis, LO termination 458 ohm, back-match 16 ohm, networks tuned again | 1.17 ohm, 8.2 pH | 0.11 dB | 0.14 dB | 0.68 dB | 2.77 dB |
| 4 | commit b9d9001: base stacks with full cut arrays from 0.9 um above the degeneration to the collector tap's row and over the HBT's inner end, the neutralization tap moved 2.5 um out along the collector strip, the damping capacitors 0.6 um lower, a Metal1 plate under each base strip; networks unchanged | 0.66 ohm, 7.1 pH | 0.497 dB | 0.53 dB | 1.02 dB | 2.81 dB |

Attempt 1 failed three locked rows. Attempt 2 met the RF band but not the IF band. Attempt 3 meets
every locked row, function_margin (1.44 dB) and conversion_gain_margin (0.68 dB), and misses
if_band_margin by 0.39 dB. Attempt 4 meets if_band_margin at slow_hot and misses it at
slow_hot_fast_rc by 0.003 dB. Only ifresp, gain and stability were run on it, besides `signoff run
signoff/zinshm_core.toml` (SIGNOFF PASS, the mix row at 1.83 dB at slow_hot_fast_rc), so its other
rows are not yet known. Its route model also counts the 0.24 um Metal1 link from each stack to its
base strip, which the model of attempts 1 to 3 left out. That link is 0.46 ohm on the drawing of
attempt 3, whose route is 1.63 ohm when counted the same way.

## What was learned

Scratch reruns of the signoff run folders, with the merged netlist or the bench networks edited and
ngspice run on the deck that signoff wrote, showed where the gain goes. These runs were made
outside the project and are not kept.

- The RF route's resistance dominates. On the netlist of attempt 2, at slow_hot_fast_rc, the IF-band
  gain was -0.27, 0.35 and 0.65 dB with 1.64, 0.8 and 0.4 ohm a side, with the inductance held.
  The LO route's 1.04 ohm costs about 0.01 dB.
- Two thirds of the RF route's resistance is the base stack: Via1 to Via4 are 9 ohm a cut, and the
  stack has 3 by 4.45 um to itself between the emitter's Metal3, the collector tap and the axis.
  Metal1 to TopMetal1 in that area is 0.89 ohm. Shortening the stack to keep it off the collector
  tap lowers the base-to-own-collector capacitance (0.58 against 1.2 fF) but raises the stack to
  1.37 ohm, which costs more.
- The capacitance between rf_p and rf_n costs the most of the drawing's own parasitics. Setting it
  from 3.7 fF back to the 0.54 fF of the old Metal3 routes gave 0.4 dB more over the IF band at
  slow_hot_fast_rc, the base-to-own-collector capacitance 0.2 dB, and the capacitance to ground or
  to vcc almost nothing. Stepping the wide part of each route away from the axis took it to 2.9 fF.
- The bench networks can take out the routes' inductance but not their loss. A search over the RF
  balun's primary and secondary, the series line and the shunt coil, holding the IF droop at
  slow_hot under 2.8 dB, with the 16 ohm back-match in place, took the worst IF-band gain on the
  drawing of attempt 3 to 0.05 dB, from -0.85 dB with the networks of attempt 1. The droop at slow_hot, at 3 dB at most, limits how far the network can tilt the RF
  response up towards 65 GHz.
- Raising the LO termination from 283 to 380 and 458 ohm gave about 0.3 and 0.1 dB more, with the
  follower feed raised to 46 ohm so that the IF followers stay at 1.45 V at slow_cold. Lowering the
  back-match from 19.5 to 16 ohm gave about 0.4 dB at every IF, with the IF return loss at -11.5 dB
  at fast_hot against -10 dB.
- On the first merged netlist, with stand-in route values, a tail current 10 and 20% higher gave
  0.05 and -0.01 dB over the IF band at slow_hot_fast_rc, so the pair's gain is held by the LO
  swing at the doubler and not by the tail current.

Attempt 4 was found on scratch copies of the drawing, each built and run with `signoff sim
signoff/zinshm.toml ifresp --corner slow_hot_fast_rc` (not kept).

- Capacitance at the base costs nearly as much as resistance, because the fixed bench networks are
  tuned to the base's present capacitance, and more of it pulls the input resonance down from
  66 GHz. A stack that also ran Metal1 and Metal2 plates under the emitter and Metal4 to TopMetal1
  over the HBT came to 0.90 ohm a side with the base strip counted, but it added 12 fF at each base
  and the IF-band gain fell to -0.38 dB. With the neutralization tap at 6.4 um, a stack that stops
  0.9 um above the degeneration gave 0.428 dB, against 0.416 dB at 0.6 um and 0.397 dB at 1.2 um.
- Moving the neutralization tap from 5.6 to 8.1 um lowered the base-to-own-collector capacitance
  from 1.19 to 0.90 fF and let the stack's TopMetal1 take five columns of TopVia1 instead of two. At
  8.95 um, the stack's Metal5 reaches over the collector strip, that capacitance rises to 1.01 fF and
  the IF-band gain falls from 0.50 to 0.46 dB.
- The PCell's base strip, 11.2 by 0.24 um of Metal1 fed at its inner end, is 1.72 ohm at DC and
  2.17 ohm at 61.5 GHz as the mean drop to its six fingers, and the route model does not see it. The
  Metal1 plate under it takes that to 0.35 ohm and adds 0.6 fF at each base. The benches see only
  the capacitance, and the plate cost 0.004 dB of IF-band gain at slow_hot_fast_rc and 0.02 dB at
  slow_hot. A strip fed at both ends would be 0.55 ohm. The kit's model may already hold part of the
  strip in its base resistance, which was not checked.
- The lower route resistance damps the RF pins less. `signoff sim signoff/zinshm.toml stability
  --corner tt,slow_cold,slow_hot,fast_hot,slow_hot_fast_rc -j 2` gives -0.49 dB at slow_cold on
  attempt 4, against -0.60 dB at slow_hot_fast_rc on commit 51169fb (the drawing of attempt 3).

The levers left would change the floorplan: the RF pair turned so that its base strip faces open
space, or base contacts at both ends of each strip.
