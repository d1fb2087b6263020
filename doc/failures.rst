Design failures
===============

Each entry gives what failed, why, and what was changed. Unless an entry names a signoff run or
runs/, its figures come from single runs of the bench it names, at typical unless it names another
corner, on the design as it
stood before the fix. Those runs were made outside the project and are not kept.

Common mode of the RF pins negative near 10 GHz
   The stability bench at typical read a common-mode reflection of +0.09 dB at the RF pins, with
   the conductance per pin at -0.11 mS near 10.6 GHz. In common mode the RF pair is an emitter
   follower into node x, and the 1 kohm bias resistors alone gave only 1 mS of damping. A
   capacitor from each base to a shared node, with 75 ohm from that node to the bias tap, now damps
   the common mode while the differential signal sees only the two 60 fF capacitors.

LO drive lifting the doubler emitters
   With the LO pins left unterminated, +5 dBm drove node e from 0.31 V to 0.85 V and left the
   doubler with 0.58 V of collector-emitter voltage. The LO pins are now ended in 200 ohm, two
   rppd from each pin to the centre-tapped lo_bias, and the bench balun steps 50 ohm up to it.
   Node e now rises to 0.59 V at typical.

Gain lost to the Miller current of the RF pair
   With the real IF buffer in place of a first estimate, the conversion gain at typical fell from
   3.4 dB to 1.5 dB. The pair's collectors carried as much 60 GHz signal as IF, and the Miller
   current through the base-collector capacitance moved the input impedance from 14 - j47 ohm to
   17 - j38 ohm, away from the network's match. Cross-coupled 7.6 fF capacitors from each collector
   to the opposite base now cancel most of that current, and the RF network was tuned to the new
   input impedance.

2fLO pulses at the collectors
   The tail pulses left 0.14 V of 2fLO ripple on the collectors. It cost gain, and during the LO
   step of the supply bench it took an IF follower to 1.53 V collector-emitter voltage at typical.
   A shunt capacitor from each collector to vcc takes the ripple and the RF down. At 40 fF it gave
   6 dB of gain at typical but a 3.5 dB IF droop. The next entry settles its value.

IF droop at the slow corners
   With 40 fF, then 20 fF, at each collector, the IF droop reached 4.78 dB, then 3.89 dB, at
   slow_hot. Two causes added up: the collector pole (225 ohm with the shunt, the neutralization
   capacitor, the base-collector capacitance and the follower input) and about 1 dB of RF gain tilt
   between 59 and 65 GHz, since the network had been tuned at typical. The RF network is now tuned
   for a flat response from 57 to 66 GHz at slow_hot, and the shunt is 10 fF. The droop is 2.67 dB
   at slow_hot, and the attempts are recorded in runs/if_bandwidth.md.

IF follower input resistance negative
   The cascode sink's drain capacitance, seen through the follower emitter, made the follower input
   resistance negative from about 3 to 40 GHz (-220 ohm at fast_hot). A 360 ohm rppd base stopper
   in series with each follower base keeps it positive at every corner.

A bias loop that would need its own stability proof
   The first rf_bias generator was a feedback loop (a differential pair steering a PMOS mirror).
   It met its targets, but a feedback amplifier needs a stability row of its own, and the gain runs
   showed that rf_bias may move by 0.2 V without a change of conversion gain. It was replaced by a
   divider and a replica diode, which hold rf_bias within 70 mV of vcc/2 plus one RF-pair VBE.

Supply bench LO envelope growing without bound
   The LO amplitude of the supply bench is a pwl() envelope in a B source. Past its last point
   ngspice extrapolates, so the LO amplitude kept rising and the run ended with a time step too
   small and 3.4 V across an HBT. Each envelope now ends in a far point at the final level.

Compression records written to one file
   In the compression and IF response decks, ``write comp$power.raw`` was read by ngspice as the
   variable ``power.raw``, so every transient went to one file and the extractor read a nonsense
   sweep (IP1dB of -39 dBm). The names are now written ``comp{$power}.raw``.

Noise analysis with nothing saved
   The noise deck ran its transient first with a save list, after which ``noise`` saved no data.
   The two noise analyses now run before the save list is set.

The first planted circuit fault is refused, not caught
   With one load resistor tied to the wrong collector, the IF pins take unequal steps when the LO
   starts. The 10 pF DC blocks recover with 1 ns, so the differential IF still drifts after 2 ns
   and the extractor refuses the record as unsettled. signoff counts a refused record as a crash,
   not a catch, so this fault stays listed as a miss, and a second fault (both loads typed ten
   times too short) is caught by the same row.

Follower VCE when the LO is switched straight on
   With the LO switched from off to +5 dBm in one 100 ps step, node e rose by about 0.25 V and the
   2 pF doubler bypass drew about 0.5 pC through the RF-pair loads. c_p and c_n dipped by up to
   0.8 V while the follower collectors, held by their decoupling, did not, and an IF follower
   reached 1.54 V at fast_hot and 1.72 V at slow_cold. The bypass is now 0.2 pF, which costs 0.05 dB
   of gain, and the follower collector feed drops 0.5 V. runs/vce_every_corner.md has the attempts.

Gain at slow HBTs with fast passives and at IF 7 GHz
   The first cut gave -0.63 dB over RF 57 to 66 GHz at slow_hot_fast_rc and -1.58 dB at IF 7 GHz
   at slow_hot. Each collector carried about 72 fF against 243 ohm, which put the IF pole near
   9 GHz, and the 33 ohm back-match with the follower's own 16 ohm lost 6 dB into 50 ohm. The
   back-match is now 19.5 ohm (S22 -13.3 dB at fast_hot), a two-stage buffer adds about 5 fF at
   each collector, and the RF pair is Nx=6 with 280 ohm loads. runs/conversion_gain.md has the
   attempts.

A single follower cannot reach 8 fF
   With its sink capacitance removed, an Nx=4 follower with an ideal sink and no stopper still put
   14.4 fF on its base at slow_hot, most of it the HBT's own base-collector capacitance. Nx=2 gave
   9.6 fF and lost 0.8 dB of gain. A small Nx=2 input follower now drives the Nx=4 output follower
   through a bypassed level shift.

Input follower negative inside the IF band
   With a 4 kohm level shift and a 300 to 800 ohm stopper, the input resistance at c_p was -169 ohm
   at 3.4 GHz at fast_hot, because the input follower drives a high-resistance node loaded by about
   30 fF. The stopper is now 1.2 kohm, which gives +119 ohm at fast_hot and a buffer droop of
   0.21 dB at slow_hot.

Level-shift capacitor too small
   A 0.94 pF bypass across the level shift lost 0.1 dB at 2 GHz against the output follower's input
   of about 12 fF. It is now 2.4 pF.

Short cascode near triode
   A 100 um by 0.13 um cascode held its 5 mA sink at 0.219 V drain to source against a 0.200 V
   saturation voltage at slow_cold, because the short device's threshold is high. Both cascodes now
   use 0.3 um.

cas_g lagging a fast supply ramp
   The cas_g divider had about 47 kohm Thevenin resistance against about 15 pF of cascode gates and
   MIM. On a 100 ns ramp to 3.0 V at fast_hot, cas_g was still at 0.72 V at 200 ns, and the IF
   cascodes saw 1.73 V and the lo_bias cascode 1.95 V drain to source. The divider units were cut
   to 555 ohm (2.5 kohm Thevenin) at the same 7/20 ratio, for about 0.7 mW more at typical.

lo_bias held near 0 V during a fast ramp at slow_cold
   Once cas_g was fast, the lo_bias follower still reached 1.68 V collector to emitter at slow_cold.
   Its base capacitor returned to gnd, and the lo_bias mirror stays below threshold until vcc is
   about 1.6 V at -20 C, so lo_top and lo_bias stayed low while the follower collector rose with
   vcc. The capacitor now returns to vcc, so lo_top rises with the supply.

Extracted core too slow to simulate
   Magic extracts one MOS device for each drawn finger, so the first drawing of the core, with 5 um
   fingers, gave 417 sg13_lv devices. The mix bench then took 112 s at typical and 13 minutes at
   slow_hot_fast_rc, against 21 and 24 s with the same fingers merged, which would have put a whole
   sign-off run past CI's time. The sinks were then drawn with 15 to 25 um fingers (92 devices).

Mirrored currents a third too high with wide fingers
   With the sinks at 15 to 25 um fingers and the reference diode at 5 um, the kit's MOS model gave
   each sink about a third more than its ratio to the 100 uA reference, and the whole mixer drew
   71 mW in place of 54 mW at typical. Every current-setting NMOS, the reference included, now has
   10 um fingers in the schematic and the layout alike, and the core extracts to 194 MOS devices.

Conversion gain lost to capacitance at node x and the RF emitters
   The first drawing lost 2.2 dB of conversion gain at slow_hot_fast_rc against the schematic, and
   the function row failed there (-0.14 dB). Removing single parasitics from the extracted netlist
   showed the cost: 0.62 dB for the 13 fF from node x to gnd, 0.58 dB for the 9.6 fF from x to the
   doubler emitters, and 0.89 dB for the 9.5 fF from each RF emitter to gnd, because node x
   carries the 2fLO tail pulses. The redraw splits the degeneration around each RF HBT and keeps
   the doubler emitter wiring away from x (2.6 fF), which brought x to gnd to 23 fF and each
   emitter to 7.8 fF, and the loads went from 280 to 300 ohm.

Layout slips found by DRC and LVS
   On the way to a clean core, DRC found vias off the 5 nm grid, resistor heads and tap implants too
   close together, TopMetal1 tap pads too close to capacitor plates and a wide Metal3 strap too close
   to the doubler emitters. LVS found lo_bias and nbias shorted to supply nets by via stacks that
   landed on their runs, the follower collector feed shorted to both input-follower emitters where
   Metal4 lines crossed, an rf_bias capacitor left open, and the doubler emitter node in two pieces.
   Each was mended in layout/zinshm.py.

Conversion gain of the drawn core at slow_hot_fast_rc
   Even with less capacitance at node x, the extracted core gave only 0.5 dB on the mix bench at
   slow_hot_fast_rc and about 0.2 dB at IF 7 GHz, against 1.6 dB on the schematic without wire
   loads, because the drawn pins and emitters changed the RF input against the bench network. The
   LO termination went from 200 to 283 ohm with the bench balun stepping up to it, which gave about
   0.45 dB at every IF point, and the RF balun secondary was tuned to the extracted core (93.6 to
   105.5 pH). The doubler bypass went to 0.1 pF, because the larger LO swing raised the follower VCE
   at slow_cold to 1.51 V with 0.2 pF.

lo_bias follower and mirror with a reference that ramps with vcc
   With the reference current ramped from 0 together with vcc in 100 ns, the lo_bias follower
   reached 1.67 V collector to emitter, XMLO 1.38 V drain to source and the lo_bias cascode 1.34 V
   at fast_hot, and the cascode 1.33 V at slow_cold. nbias charges the sink gates from the
   reference alone and was still 56 mV under its final value at fast_hot when the ramp ended, so
   the mirror currents were well below their final values, and the resistor drops that held these
   devices shrank with them. The follower feed is now a diode-connected HBT with 0.2 V of rppd, and the
   cascode drain hangs one diode under lo_gate in place of the 0.8 V resistor. Both diodes still
   drop 0.57 V or more at 1 uA. XMLO held 1.26 V even at its final current, and slow_cold leaves no
   headroom for a diode in its path, so both mirror sources now sit on rppd with 0.34 V across each,
   and the well sits on XMLO's source. lo_bias moved by 1.7 mV or less at every corner in the
   block_bias bench, and the block draws at most 2 uA more. The figures before the fix come from
   ``signoff sim signoff/zinshm.toml ramp --corner fast_hot --schematic`` and the same at
   slow_cold, at commit c2b36d2. At commit d8fc41f the ramp bench on the extracted core gives
   1.25 V for the follower and 1.18 V for XMLO at fast_hot, where the worst figures are now
   1.37 V (doubler) and 1.18 V (XMLO).

Model compression fitted too low on the curve
   The first model bench fitted the third-order term from the gain change at -14 dBm, where the
   extracted core at typical had dropped only 0.14 dB, and the cubic put the 1 dB point at
   -5.6 dBm against -11.1 dBm from the compression bench. The gain of the core holds flatter than a
   cubic and then falls faster, so the fit now takes the drive at -11 dBm, inside the spread of the
   measured 1 dB points (-9.2 to -12.1 dBm). At fast_hot the fit then gives -12.8 dBm against
   -12.1 dBm. Both figures come from ``signoff sim signoff/zinshm.toml model`` at commit 12bdb15
   and before it.

Model IF pole drawn as a sampled filter
   The first model ran the IF through a one-pole filter sampled on its 5 ps grid, and at IF 10 GHz
   its gain stood 0.035 dB off the pole's equation, which the model testbench's 0.02 dB tolerance
   refused. The model now applies H = 1 / (1 + j fif / fp) to the IF tone's amplitude and phase.

Degeneration fault drawn into the doubler
   The model fault was first typed as bars ten times too long (l=5u). The layout script grows the
   bar stacks with their length, and the longer stacks ran into the doubler, so the faulted core
   shorted lo_p and lo_n to gnd in LVS and would have been caught for the wrong reason. The fault
   is now typed as bars 2 um wide in place of 20 um, which is the same tenfold resistance, and the
   layout script draws the node-x rows across the whole band whatever the bar width. The faulted
   core then matches its own faulted schematic in LVS, and the model bench at tt gives -3.30 dB
   of model gain.

Planted faults broken by each other's layout builds
   In the first full run with three layout faults (make signoff on commit c00853d), two fault
   builds stopped in the kit's PCell library with a missing /tmp/via_stack_code_pre.py and
   /tmp/ptap1_code_pre.py, and signoff counted both as builds that failed, not as catches. The
   library writes each preprocessed PCell module under a fixed name in the temporary folder and
   deletes it after loading, so KLayout runs that start together remove each other's files. Each
   `make layout` now gives KLayout its own temporary folder.

Noise estimate counting noise that never converts
   The noise estimate referred the RF and image bands from the IF load, so the IF buffer's and the
   IF loads' own noise at 60 GHz, which stays at 60 GHz, was counted as RF noise. It gave 24.95 dB
   at tt and 30.8 dB at slow_hot on the extracted core. The bands are now referred from the RF-pair
   collectors, which gives 17.75 dB at tt and 20.75 dB at slow_hot_fast_rc (``signoff sim
   signoff/zinshm.toml noise`` at commit bb0e8ec, and make test at commit c00b611). runs/noise.md
   gives the breakdown and the attempts at the stretch row.

Merged MOS fingers moving the gain
   The first merge of Magic's netlist wrote each group of parallel fingers as one device with the
   summed width and ng set to the finger count. The mix bench at tt then gave 6.2477 dB against
   6.3039 dB finger by finger, and keeping only the 40 tail fingers apart moved it to 6.3163 dB,
   so most of the difference sat at node e. PSP takes an ng device as one multi-finger transistor with its
   own junction and stress geometry, which is not what the drawing holds. The merge now writes
   the finger width with m set to the count and the junction areas shared out, and the mix bench
   gives 6.3039 dB again (``signoff sim signoff/zinshm.toml mix --corner tt`` on both netlists).

Layout fault that cannot reach a merged netlist
   With every fault built by ``make netlist``, the Qr2 emitter-count fault stopped in
   ``signoff extract``, which refuses a layout that does not match its schematic, so the build
   failed instead of the fault being caught. That fault builds with ``make layout`` alone, since
   lvs reads the GDS and needs no merged netlist. The two circuit faults build with
   ``make netlist``, so they reach the netlist that is simulated.

TopMetal1 notch at the collector taps
   Two overlapping TopMetal1 boxes at each collector tap left inside corners 1.18 um apart, which
   the kit's width check (TM1.a) measures across. One box now spans the whole tap pad and the
   neutralization capacitor's plate.

Neutralization strap shorting a planted fault
   The first strap from rf_n to its neutralization capacitor ran on Metal4 through the row where
   the load ties cross the axis. The clean core passed, but the load-on-wrong-collector fault then
   shorted rf_n to c_p in LVS and DRC. Metal4 now stays off that row, and rf_n rises on Metal5
   above it before it drops to Metal4.

Tail ground stacks in the way of the LO routes
   The tail sink's two inner substrate columns had TopMetal1 pads at 3.7 um either side of the
   axis, which left 2.2 um for both LO routes. Those columns now reach gnd through the tail's Metal1
   source bars and keep their substrate taps.

Base stacks coupling to their own collectors
   The first drawing of the TopMetal1 routes put a full via stack beside each collector tap, and
   the mix bench lost 0.16 to 0.18 dB at the slow corners without any route model, from the added
   base-to-own-collector capacitance. Shortening the stacks won most of it back on the mix bench
   but raised each RF route's via resistance from 0.89 to 1.37 ohm. Once the route model was in
   the benches, the resistance cost far more than the coupling, so the stacks are tall again.

Gain rows failing once the routes were counted
   With the TopMetal1 routes as first drawn (2.15 ohm and 7.9 pH a side in differential mode, commit
   f375294) and the bench networks tuned for the core without routes, the IF-band gain fell to
   -1.45 dB at slow_hot_fast_rc and -2.02 dB at slow_hot, the droop at slow_hot reached 3.42 dB, and
   the gain at RF 66 GHz fell to -0.81 dB (``signoff sim signoff/zinshm.toml mix gain ifresp`` at
   both corners). The via stacks and the routes' coupling to each other were the causes.
   runs/margin.md gives the three attempts that followed.

Wide RF routes coupling across the axis
   Widening both RF routes to 11.5 um beside the axis cut their bar resistance from 0.78 to 0.25
   ohm, but raised the capacitance between rf_p and rf_n from 2.9 to 3.7 fF, and setting that
   capacitance alone back to 0.54 fF in the extracted netlist gave 0.4 dB more gain over the IF
   band at slow_hot_fast_rc (scratch reruns of the signoff run folders with the netlist edited,
   not kept). The wide part of each route now steps 4.2 um away from the axis, which leaves 2.9 fF.

Larger LO swing lifting the IF followers
   Raising the LO termination from 283 to 380 ohm took the IF input followers to 1.50 V
   collector-emitter voltage at slow_cold, because node e rises further when the LO starts and
   c_p and c_n dip further. The follower collector feed now drops 0.57 V instead of 0.5 V (46 in
   place of 42 ohm), and with the termination at 458 ohm the supply bench gives 1.45 V at slow_cold.

Reference absent or late
   With the reference source at 0 and vcc at 3.0 V at fast_hot, an IF input cascode reached 1.78 V
   drain to source and the lo_bias follower 1.73 V collector to emitter, and with the pin open node
   e, the follower sink sources and the lo_bias sink were held only by leakage. A reference swept
   slowly from 0 to 100 uA showed more: at fast_hot XMLO passed 1.32 V below about 40 uA, the doubler
   passed 1.5 V below about 20 uA and the input cascodes 1.32 V below about 30 uA, because every drop
   that keeps these devices in their limits scales with the mirror currents. Bleeds alone could not
   hold XMLO, which needs more than half the stack current. A detector beside the reference diode now
   keeps the lo_bias stack running and holds the IF sinks off below about half the reference, each IF
   cascode stack is divided at its cascode source, and node e, e1 and the lo_bias follower sink have
   bleeds. The power-down bench gives 1.41 V and 1.28 V at worst (``signoff sim signoff/zinshm.toml
   powerdown`` at every corner, commit 66f26d3).

IF sinks rising with the tail
   With the detector clamping nbias itself through 25 kohm, the IF sinks came up together with the
   tail when the reference was stepped on, while c_p and c_n were still near vcc, and an input
   cascode reached 1.40 V drain to source at fast_hot. With the bench's 1 Mohm alone, the 25 kohm
   held nbias at 63 mV, and the input sinks' leakage pulled s1 down far enough for 1.44 V. The IF
   sinks now take their gates from nbias through XRSG, and XQPG holds those gates at gnd, so the
   sinks are fully off in power-down and follow the tail by about 120 ns when the reference arrives.

Switched dividers after the detector lets go
   The first dividers had their lower resistors switched off with the detector. After the detector
   let go, the upper resistor pulled s1 up to d1 while the IF sinks were still coming up behind
   XRSG, and an input sink reached 1.86 V drain to source at fast_hot. The dividers are now passive.

Follower left without current
   With only the dividers across the input stacks, the level shift fed about 45 uA into e1, the
   input follower turned off and e1 rose to 2.57 V at fast_hot, 1.51 V above cas_g. Each input
   follower now has a 16.5 kohm bleed from e1 to gnd.

Tail kick no longer held by the IF sink gates
   Once the IF sink gates hung behind XRSG, nbias lost about three quarters of its gate capacitance,
   the tail's kick when the LO starts moved nbias by 14 mV in place of 4 mV, and the supply bench's
   largest VCE at slow_cold rose from 1.437 V to 1.460 V on the schematic. XMCB, 1200 um2 of gate
   on nbias, brings it back to 1.437 V.

Divider capacitance on the IF path
   The first input dividers ran from d1, and their rppd capacitance sat on the input follower's load.
   The IF-band gain at IF 7 GHz at slow_hot_fast_rc fell from 0.11 to -0.0003 dB on the extracted
   core, under the locked 0 dB (``signoff sim signoff/zinshm.toml ifresp --corner
   slow_hot_fast_rc``). The input dividers now run from col, which carries no IF, and the row gives
   0.0745 dB at commit 66f26d3. The e1 bleeds, the output dividers and the IF sinks' delay behind
   XRSG still cost about 0.04 dB there.

Less degeneration, less gain
   Halving the RF pair's degeneration to 1.25 ohm a side lowered the lowest gain over IF 1 to 7 GHz
   at slow_hot_fast_rc from 0.11 to -0.46 dB, and to -0.85 dB with the RF network tuned again. At
   60 GHz the pair's input is mostly capacitive, and less degeneration lowers the real part that the
   route's resistance and the network's Q load. Raising it to 3.75 ohm cost 0.2 dB as well, so
   2.5 ohm was kept.

Collector shunt taken out
   Without the 10 fF shunts the IF droop at slow_hot_fast_rc fell from 1.31 to 0.98 dB, but the
   gain at IF 2 GHz fell by 0.9 dB, half of it at the input through the pair's Miller current and
   half at the collector. With the network tuned for equal droop it was still 0.2 dB worse, so the
   shunts stay.

Bias resistors at 2 kohm
   Doubling the RF base bias resistors to 2 kohm gave 0.06 dB more gain, but the common-mode
   reflection at the RF pins rose from -0.68 to -0.36 dB at slow_hot and to -0.20 dB at
   slow_hot_fast_rc, because the bias resistors damp the common mode near 10 GHz. They stay at
   1 kohm.

Neutralization at 12 fF
   With the five-emitter pair, 12 fF of neutralization gave 0.1 dB more than 10 fF at the worst
   corner, but the differential reflection at the RF pins rose to -0.05 dB at slow_cold. 10 fF
   gives -0.46 dB there.

Neutralization against fast HBTs
   At the crossings of fast HBTs with slow passives (runs/crossings.md) the RF pins' differential
   reflection reached +0.53 dB at -20 C and +0.16 dB at 85 C with 10 fF, negative input resistance
   from 7 to 45 GHz. The MIM is at its largest there while the HBT's own base-collector capacitance
   is at its smallest, so the pair is over-neutralized. 9 fF gave -0.10 dB and 8 fF -0.44 dB at the
   cold crossing. A dummy npn13G2 of five emitters in place of the MIM, whose junction tracks the
   pair, was stable alone (-0.47 dB), but any MIM beside it was not, so it gives no more gain than
   8 fF of MIM. The neutralization is now 8 fF, which cost about 0.3 dB of the worst-corner gain.

Follower VCE after the LO start at a crossing
   At fast HBTs with slow passives and -20 C, an input follower reached 1.508 V just after the LO
   came on, because node e pulls c_p and c_n down through the loads while col rises as the feed's
   current falls. The feed went from 55 to 58 ohm, which gives 1.476 V there and 1.430 V at
   slow_cold.

Cascodes at the end of the ramp with the reference absent
   At fast HBTs with slow passives and 85 C, the IF input cascodes reached 1.330 V drain to source
   at the end of the 100 ns ramp with the pin open, because the leaking sinks pulled s1 under
   cas_g while cas_g still lagged the ramp. The bias block's 1.4 pF on cas_g now returns to vcc in
   place of gnd, so cas_g rises with the supply. It gives 1.291 V there.

Follower VCE with 330 ohm loads
   The larger load drop lowers c_p and c_n, and with them the follower emitters, while the follower
   collectors stay where their feed puts them. The supply bench at slow_cold read 1.565 V. The
   collector feed went from 46 to 55 ohm, which gives 1.48 V on a scratch netlist before the
   power-down paths.

Common-mode damper away from 75 ohm
   With 40 fF damping capacitors, a 37 ohm damper took the RF common-mode reflection to -0.02 dB
   at slow_hot_fast_rc, and a 160 ohm damper held it at -0.56 dB but cost about 1 dB of gain, since
   the common-mode path also ends the 2fLO at the bases. With 40 fF and 75 ohm the reflection was
   -0.25 dB. The design keeps 75 ohm with 50 fF, which gives -0.42 dB.

Damping capacitor top plate
   At 5.75 um the kit's MIM PCell draws its TopMetal1 plate 0.355 um inside the MIM, and the RF
   route's TopMetal1 then sat 0.49 um from the uncovered MIM edge (MIM.e). The TopMetal1 link from
   each damping capacitor now starts at the MIM's own edge.

Wide-metal spacing and a far substrate tie
   A check of the kit's rules outside the project found three faults that the DRC decks run by
   signoff did not report. The degeneration's Metal3 and the damping capacitors' Metal5 plates sat
   0.22 um and 0.21 um from the base stacks, where Mn.e asks 0.24 um beside lines wider than 0.39
   um. The degeneration's Metal3 now stops 0.24 um short of the stack and the damping capacitors sit
   0.03 um lower. The middle of the nbias hold device, 51.5 um wide, lay 26 um from the ptap columns
   on its sides, beyond the 20 um of LU.b. Ptap rows now run along its top and bottom edges as well.
