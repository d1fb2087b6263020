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
