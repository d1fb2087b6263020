# Gain margin with the route model

The project's own rows hold the gain rows above the specification's 0 dB at every corner, on the
extracted core with its route model: function_margin, conversion_gain_margin and if_band_margin at
1.5 dB with the LO at +5 dBm, the same three at 0 dB with the LO at +3 dBm, the IF droop at 2 dB at
most, IP1dB at -15 dBm at least and power at 60 mW at most at tt. The aim was first 0.5 dB (attempts
1 to 3) and is now 1.5 dB (attempts 4 to 7). After attempt 7 every LO +3 dBm, droop, IP1dB and power
row is met, and function_margin, conversion_gain_margin and if_band_margin are missed at
slow_hot_fast_rc, by 0.03, 0.46 and 0.70 dB. They stay in signoff/pending with their best figures,
which for the last two are those of attempt 6 (1.12 and 1.10 dB) on a design that the crossings
later showed unstable. Every locked row is met.

IF band is the lowest gain over IF 1 to 7 GHz, at IF 7 GHz (RF 65 GHz) in every attempt, RF band
the lowest over RF 57 to 66 GHz, and droop the IF droop at slow_hot. The figures of attempts 1 and 2
are from `signoff sim signoff/zinshm.toml mix gain ifresp --corner slow_hot,slow_hot_fast_rc` on the
commit or patch named, after `make netlist`. Attempt 3 is from the clean-clone CI run of commit
6af00df. Attempt 4 is from `signoff sim signoff/zinshm.toml ifresp --corner
slow_hot_fast_rc,slow_hot -j 2` and `signoff sim signoff/zinshm.toml gain --corner
slow_hot_fast_rc` on its commit. Attempt 5 is from scratch runs of the signoff run folders of its
commit, with the RF network of the tune described below written into the decks (not kept).
Attempts 6 and 7 are from `signoff run signoff/zinshm.toml` on commits dad6516 and d3907fc.

| Attempt | Design | RF route a side | IF band, slow_hot_fast_rc | IF band, slow_hot | RF band, slow_hot_fast_rc | Droop, slow_hot |
|---|---|---|---|---|---|---|
| 1 | commit f375294: TopMetal1 routes 1.64 um wide beside the axis, every tap at the base end, base stacks cut short to keep off the collector taps; networks tuned without routes | 2.15 ohm, 7.9 pH | -1.45 dB | -2.02 dB | -0.81 dB | 3.42 dB |
| 2 | runs/margin_attempt2.patch on commit 4da410d: full-height base stacks, routes widened to 11.5 um beside the axis, LO termination 380 ohm, follower feed 46 ohm, networks tuned again | 1.13 ohm, 7.5 pH | -0.26 dB | -0.31 dB | 0.38 dB | 2.87 dB |
| 3 | commit 6af00df: the wide part of each route stepped 4.2 um away from the axis, LO termination 458 ohm, back-match 16 ohm, networks tuned again | 1.17 ohm, 8.2 pH | 0.11 dB | 0.14 dB | 0.68 dB (66 GHz) | 2.77 dB |
| 4 | commit b9d9001: base stacks with full cut arrays from 0.9 um above the degeneration to the collector tap's row and over the HBT's inner end, the neutralization tap moved 2.5 um out along the collector strip, the damping capacitors 0.6 um lower, a Metal1 plate under each base strip; networks unchanged | 0.66 ohm, 7.1 pH | 0.50 dB | 0.53 dB | 1.02 dB (66 GHz) | 2.81 dB |
| 5 | commit ba4aaca: RF pair of five emitters in place of six, 330 ohm loads, 10 fF neutralization, 600 ohm follower stoppers, 55 ohm follower feed; RF network tuned again with the droop held under 1.95 dB | 0.67 ohm, 7.1 pH | 0.99 dB | 1.61 dB | 0.99 dB (57 GHz) | 1.98 dB |
| 6 | commit dad6516: attempt 5 with the power-down paths, 50 fF common-mode damping capacitors and the base stacks' Metal4 under the load ties; RF network tuned again with the droop held under 1.93 dB at slow_hot and slow_cold | 0.68 ohm, 7.1 pH | 1.10 dB | 1.80 dB | 1.12 dB (57 GHz) | 1.96 dB |
| 7 | commit d3907fc: attempt 6 with 8 fF neutralization for stability at the crossings of fast HBTs with slow passives, the bias cas_g capacitor returned to vcc and a 58 ohm follower feed; RF network tuned again as for attempt 6 | 0.68 ohm, 7.1 pH | 0.80 dB | 1.44 dB | 1.04 dB (57 GHz) | 1.93 dB |

Attempts 1 and 2 failed locked rows, and attempt 3 met every locked row and the 0.5 dB aim for two of
the three rows. Attempt 4 raised every gain figure by about 0.4 dB with the networks of attempt 3,
but left the droop at 2.81 dB, and a network that brings the droop to 2 dB takes the gain back
down. Attempt 5 changed the core for a flatter IF, and attempt 6 took capacitance off the RF bases.
At attempt 6 function_margin is met (1.68 dB at slow_hot_fast_rc). Attempt 7 gave up about 0.3 dB of
that for stability at the crossings (doc/failures.rst), and function_margin falls to 1.47 dB.

## The 1.5 dB aim

The lowest gain and the IF droop trade against each other through the RF network. A network that
tilts the RF response up towards 65 GHz hides the IF path's own droop but loses gain at RF 57 GHz.
Tuned for the highest worst-case gain with the droop held at 2 dB, the network alone took the
design of attempt 3 from 0.11 to -0.24 dB over the IF band at slow_hot_fast_rc, so the whole of the
margin above must come from the core. At slow_hot, the IF path alone, fed by an AC current at the
RF-pair collectors, lost 2.98 dB from IF 2 to 7 GHz on attempt 3: 2.21 dB at the collector node,
0.38 dB in the follower stoppers, 0.30 dB in the input followers and 0.09 dB after them.

Each lever below was tried on a scratch copy of the merged netlist of commit 51169fb, with the RF
route's resistance set to 0.5 ohm as a stand-in for attempt 4. The transients ran from the signoff
run folders of the ifresp bench at slow_hot_fast_rc and slow_hot and of the gain bench at
slow_hot_fast_rc (RF 57 and 66 GHz). Then the RF network (the balun's primary and secondary, the
series line and the shunt coil, each with a Q of 10) was tuned for the highest worst-case gain with
the droop at slow_hot held at 2 dB. The tune predicts each network's effect from an AC run at the
operating point (the RF pair's differential emitter voltage against the source, which follows the
transients within 0.03 dB), and the transients were run again with the tuned network. The figures
are those last transients. The runs and their scripts were made outside the project and are not
kept.

| Core change (from attempt 3, route at 0.5 ohm) | IF band | RF band | Droop, slow_hot |
|---|---|---|---|
| none (route at 1.17 ohm) | -0.24 dB | 0.15 dB | 2.02 dB |
| none | 0.45 dB | 0.68 dB | 2.03 dB |
| loads 350 ohm (route at 1.17 ohm) | -0.41 dB | -0.25 dB | 2.06 dB |
| no collector shunt (route at 1.17 ohm) | -0.46 dB | -0.25 dB | 1.98 dB |
| collector shunts 5 fF | 0.33 dB | 0.77 dB | 2.02 dB |
| degeneration halved (route at 1.17 ohm) | -0.85 dB | -0.40 dB | 2.03 dB |
| degeneration 3.75 ohm | 0.28 dB | 0.49 dB | 2.02 dB |
| input followers Nx=1 | 0.31 dB | 0.61 dB | 2.03 dB |
| base bias resistors 2 kohm | 0.53 dB | 0.68 dB | 2.03 dB |
| and LO termination 700 ohm, LO balun scaled | 0.41 dB | 0.69 dB | 2.03 dB |
| and RF pair Nx=3 | -0.32 dB | -0.31 dB | 1.99 dB |
| and RF pair Nx=4 | 0.56 dB | 0.56 dB | 2.00 dB |
| and RF pair Nx=5 | 0.73 dB | 0.73 dB | 2.02 dB |
| and Nx=5, 10 fF neutralization | 0.86 dB | 0.85 dB | 2.02 dB |
| and Nx=5, 330 ohm loads | 0.96 dB | 0.95 dB | 2.03 dB |
| and Nx=5, 330 ohm, 10 fF | 1.04 dB | 1.02 dB | 2.03 dB |
| and Nx=5, 330 ohm, 10 fF, 600 ohm stoppers | 1.29 dB | 1.28 dB | 2.03 dB |
| the same with 12 fF neutralization | 1.39 dB | 1.36 dB | 2.03 dB |
| the same with 1 kohm bias resistors and 55 ohm feed, the design of attempt 5 | 1.21 dB | 1.21 dB | 2.03 dB |

The base bias resistors went back to 1 kohm and the neutralization stayed at 10 fF, because 2 kohm
and 12 fF each took the RF pins' reflection to within 0.2 dB of 0 dB at some corner (doc/failures.rst).
The crossings of fast HBTs with slow passives later showed that even 10 fF leaves the RF pins
unstable there, and attempt 7 cut it to 8 fF.
On the drawn core of attempt 5, the common-mode damping capacitors cut from 60 to 50 fF gave 0.18 dB
and 40 fF gave 0.36 dB, but 40 fF took the common-mode reflection to -0.25 dB at slow_hot_fast_rc
against -0.42 dB with 50 fF, and the damper cannot be moved from 75 ohm to recover it without
losing gain or damping. A 2 mA input follower gave 0.04 dB for 1.4 mW and was not taken.

## What was learned for the 0.5 dB aim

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

The levers left would change the floorplan (the RF pair turned so that its base strip faces open
space, or base contacts at both ends of each strip) or the IF path (a collector node with less than
the 55 fF per side that it has at slow_hot, of which the collector shunt, the neutralization, the
input follower behind its stopper and the wiring take about 10 fF each).
