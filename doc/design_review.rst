Design review
=============

The plan was reviewed before any design work by reading the specification, the plan and the kit's
model files and working cases by hand. The table keeps each failing case, the fix taken into the
plan or the design, and the row, test or run that covers it. The row on emitter wiring came from a
second reading of the plan, taken after the first cut of the circuit existed. The seven rows after it
came from a review of that first circuit, which ran single benches on the schematic to show each case.
The four after those came while the model, the sweeps and the noise estimate were built on the drawn
core. The last fifteen came from a review of the drawn core, its extracted netlist and CI, and from a
review of the plan beyond the specification (the route model, the merged netlist, the model's LO
term, the quadrature pair and the low-power mode). The ten after those came from a review of the
routed core, its waveforms and single benches at other LO powers, route scales and emitter
inductances, and from a reading of the plan's section on margin by design. Rows that belong to the
quadrature pair or the low-power mode say so, since neither is built yet.

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With 10 to 25 ohm of degeneration and the HBT's own emitter resistance counted, the 2fLO term of the pair's transconductance gives too little core gain, and the chain lands below 0 dB at typical.
     - serious
     - Gain built from the 2fLO Fourier term of G(t) = 1/(Rtot + 2VT/I(t)). The design uses 2.5 ohm of rppd plus 3.6 ohm of the Nx=8 HBT, a pulsed tail and 225 ohm loads.
     - function_tt, conversion_gain, ip1db
   * - With the LO off or starting, a small tail current leaves the RF pair and the doubler sharing the whole supply, so one of them passes 1.5 V at fast_hot.
     - serious
     - The doubler emitters share a mirror-fed sg13_lv_nmos sink with a MIM bypass, so the DC levels do not depend on the LO. The supply bench steps the LO from off to 0 dBm to +5 dBm and reads VCE from t = 0.
     - vce_max, vce_every_corner
   * - One rppd in series with a follower sink cannot hold the sg13_lv limit at fast_hot and saturation at slow_cold.
     - serious
     - Cascoded sinks, with 52 ohm between each emitter and its cascode drain.
     - lv_mos_voltage
   * - Summing the two IF pins' powers counts the common-mode step that the LO start leaves on the DC blocks, which biases the compression reference and fails the settle check.
     - serious
     - The IF is read from the differential load voltage.
     - extractor test of an equal common-mode step on both pins, compression and ifresp
   * - Leakage read at the RF source hides about 1.5 dB of network loss.
     - serious
     - The 2LO figure is the differential power flowing out of rf_p and rf_n, from their voltage and current.
     - lo2_leakage, extractor test of a known power and of a reversed current
   * - The follower collector-emitter voltage with swing and 2fLO ripple reaches about 1.6 V at slow_cold.
     - serious
     - A decoupled 30 ohm collector feed that drops 0.3 V, a 10 fF shunt at each RF-pair collector against the 2fLO ripple, and a supply bench with 100 ps LO envelope ramps. The row is still open at slow_cold (1.59 V in the signoff run of commit 25433be).
     - vce_every_corner, listed open
   * - The headroom table's levels contradicted its own degeneration and bias law, and followed literally put Qs at 1.52 V at fast_hot.
     - serious
     - Node x is held at vcc/2 by the RF base bias (vcc/2 plus one replica VBE), which balances Qr and Qs at every corner.
     - supply bench figures, vce_max
   * - In common mode the RF pair is an emitter follower into node x, and its base shows negative conductance that large bias resistors do not damp.
     - serious
     - A 60 fF capacitor from each base to a node that 75 ohm returns to the bias tap, seen by the common mode only. The LO pins are damped by their 200 ohm centre-tapped termination.
     - stability
   * - Once the core is drawn, a circuit fault patched into the schematic alone changes nothing that is judged.
     - serious
     - Each circuit fault patches the schematic, and will patch the layout script alike with a build step that redraws the core.
     - the fault entries, listed open for the layout
   * - A response that peaks between the measured IF points is missed.
     - minor
     - The IF response bench steps the IF from 1 to 7 GHz in 1 GHz steps.
     - if_peaking
   * - Stability and noise at a raised LO-off current need an ideal source.
     - minor
     - Resolved by the tail sink, so the operating point carries the full DC currents.
     - stability, noise
   * - The kit model's own vce_max is no guard, since ngspice checks it only with a warning option.
     - minor
     - VCE is measured from t = 0 over the whole supply run.
     - vce_max, vce_every_corner
   * - Half-windows of 1 ns hold no whole number of LO periods at 27.5 and 30.5 GHz, which fails the settle check.
     - minor
     - The settle check compares consecutive windows that each hold whole periods of every tone, and those benches run 6 ns.
     - extractor test of the settle check at LO 27.5 GHz
   * - The CPU count left out the planted faults and the model bench.
     - minor
     - Counted again with each fault rerunning only its row.
     - CI wall time in each closing note
   * - The doubler-to-emitter wires may be 30 um long. At about 0.8 pH/um that is 24 pH in series with each RF emitter, which extraction (capacitance only) does not see.
     - serious
     - Shown on the mix bench at typical, on the design of commit fb874e8, with an inductor added in series with each RF emitter in a copy of the RF pair: 5.95, 5.79, 5.42 and 4.87 dB of conversion gain at 0, 4, 12 and 24 pH. The drawn paths are 5.46 and 5.92 um on wide metal, 0.92 um over the aim of 5 um, because each RF HBT needs two stacks of two bars. With 4.7 pH added in each emitter of the extracted core (a bound, the thin-wire rate for the longest path) every gain row still holds at slow_hot_fast_rc, the least being 0.41 dB.
     - runs/emitter_inductance.md
   * - Slow HBTs with fast passives (rppd and MIM at bcs), 2.7 V and 85 C lower the loads to about 204 ohm, and the conversion gain over RF 57 to 66 GHz falls to -0.63 dB (mix bench -0.34 dB) on the schematic.
     - serious
     - That crossing is now the locked corner slow_hot_fast_rc. The RF pair went to Nx=6 with 280 ohm loads and 9 fF neutralization, and the IF buffer's back-match to 19.5 ohm. The signoff run of commit 7c33cc5 gave 1.59 dB there (runs/conversion_gain.md).
     - every row at slow_hot_fast_rc
   * - At slow_hot the gain fell to -1.58 dB at IF 7 GHz while every row then locked passed, because the gain row is taken at IF 2 GHz and the droop row only relative to it.
     - serious
     - A row on the lowest gain over IF 1 to 7 GHz. The collector pole was raised by a smaller RF pair and a two-stage IF buffer that adds about 5 fF at each collector in place of about 16 fF. The signoff run of commit 7c33cc5 gave 1.60 dB at worst (slow_hot_fast_rc).
     - conversion_gain_if_band
   * - With the wire loads doubled and 4 pH in each RF emitter, the IF droop at slow_hot rose from 2.67 to 3.28 dB, so the drawn core would fail if_bandwidth.
     - serious
     - The droop at slow_hot fell to 1.63 dB on the schematic (signoff run of commit 7c33cc5), leaving 1.4 dB for the drawn collectors.
     - if_bandwidth and conversion_gain_if_band on the extracted core
   * - Stepping the LO from off straight to +5 dBm, the 2 pF doubler bypass drew about 0.5 pC through the RF-pair loads, c_p and c_n dipped by 0.8 V, and an IF follower reached 1.54 V at fast_hot and 1.72 V at slow_cold.
     - serious
     - The supply bench ramps the LO envelope from off to +5 dBm over 100 ps. The bypass is now 0.2 pF (0.05 dB of gain) and the follower collector feed drops 0.5 V. The signoff run of commit 7c33cc5 gave 1.30 V at fast_hot and 1.35 V at slow_cold.
     - vce_max, vce_every_corner
   * - The gain still rose 0.25 dB for each dB of LO power at +5 dBm, so the doubler is not saturated there.
     - minor
     - No change to the LO drive, because a larger swing at the doubler bases forward-biases their collector junctions at the LO peaks. The gain margin now comes from the RF pair and the IF buffer.
     - the LO-power sweep (results/lo_sweep.csv, `make lo-sweep`)
   * - A 100 ns supply ramp at fast_hot left cas_g at 0.72 V at 200 ns, and the IF and lo_bias cascodes saw 1.73 and 1.95 V.
     - minor
     - The cas_g divider units went from 10.7 kohm to 555 ohm (0.7 mW), and the lo_top capacitor returns to vcc. A ramp bench reads every device from t = 0.
     - vce_ramp, lv_mos_voltage_ramp
   * - The first circuit fault was refused rather than caught, because its unequal IF steps drift past the settle window.
     - minor
     - Kept as a listed miss, with a second circuit fault caught by the same row.
     - the pending list
   * - With the reference current ramped from 0 together with vcc, the lo_bias follower reached 1.67 V and its PMOS source 1.38 V at fast_hot, because the resistor drops that hold them shrink with their currents.
     - serious
     - Diode-connected HBTs in the follower feed and under the lo_bias cascode, and rppd under both PMOS sources. The ramp bench ramps the reference with vcc. A reference that arrives after vcc is outside the datasheet's power-up conditions.
     - vce_ramp, lv_mos_voltage_ramp
   * - The noise estimate referred the RF and image bands from the IF load, so the IF buffer's and the loads' own noise at 60 GHz, which never converts, counted as RF noise (24.95 dB at tt on the extracted core).
     - minor
     - The RF bands are referred from the RF-pair collectors. The estimate at tt is 17.75 dB (runs/noise.md).
     - noise_figure (stretch), the extractor's noise tests
   * - The degeneration fault typed as bars ten times too long grows the drawn bar stacks into the doubler, so the faulted core shorts its LO pins and would be caught for the wrong reason.
     - minor
     - The fault is typed as bars 2 um wide in place of 20 um, the same tenfold resistance, and the layout script draws the node-x rows across the whole band. The faulted core matches its faulted schematic in LVS.
     - model_gain, with the planted fault
   * - The kit's PCell library writes and deletes fixed file names in the temporary folder, so the planted faults' layout builds, which run at once, broke each other.
     - minor
     - Each `make layout` runs with its own temporary folder.
     - the faults check of signoff/zinshm.toml
   * - Magic extracts no inductance or wire resistance, and each RF pin reached its base over 26 um of 0.8 um Metal3 tapped along its length. With the routes added at the pins the worst-corner conversion gain over RF 57 to 66 GHz fell from 1.34 to 0.22 dB, and with their resistance three binding rows failed at slow_hot_fast_rc.
     - serious
     - The RF and LO routes run on TopMetal1 with every tap at the base end, `make layout` prints each route and writes its series resistance and inductance with the mutual, benches/routes.spice puts them between the bench network and the pins in every bench, and the bench networks were tuned again. The RF route counts its base stack of vias, 0.89 of its 1.17 ohm.
     - every gain row and stability with the route model, runs/routes.md
   * - CI took 37.9 minutes on a clean clone and 47.5 on another machine, because Magic's netlist simulates every finger and the model bench ran four decks beside signoff's own runs.
     - serious
     - Signoff simulates a netlist with the MOS fingers merged (layout/merge.tcl), the IF response is one seven-tone transient, and the model bench runs its decks one at a time.
     - the CI wall time in each closing note, runs/merged_netlist.md
   * - The model ignores the LO power and has no low-IF roll-off.
     - minor
     - Not built yet. It belongs with the quadrature pair, whose user drives the LO chain.
     - (quadrature pair) runs/model.md when built
   * - The datasheet's pin DC levels came from a run outside the project.
     - minor
     - The ramp bench prints every pin's DC level once the bias has settled, in every CI run.
     - ramp bench, the datasheet's port table
   * - The datasheet gave the LO range but not the least LO power at which every gain row holds.
     - minor
     - The LO sweep runs at IF 2 and 7 GHz, and the datasheet states the least LO power at the worst corner.
     - results/lo_sweep.csv, `make lo-sweep`
   * - The layout picture's labels overlapped, so the blocks could not be found.
     - minor
     - doc/plots.py draws the layers from the GDS and outlines and names each block from the outlines that the layout script writes.
     - doc/layout.png
   * - A PMOS reference splitter for the quadrature pair cannot hold the sg13_lv limit at 3.0 V or during a 100 ns ramp.
     - serious
     - A passive split through matched rppd ballasts (quadrature pair, not built yet).
     - (quadrature pair) its imbalance, sg13_lv and ramp rows
   * - The merged netlist goes stale under the planted faults if only the GDS is rebuilt.
     - serious
     - One target, `make netlist`, draws, extracts and merges, and every circuit fault builds with it. The merge refuses a netlist older than the GDS. The layout fault builds with `make layout`, because extraction refuses a layout that does not match its schematic.
     - tests/test_merge.py, the fault entries
   * - The route model understated the loss and put the taps on the wrong side of a lumped element.
     - serious
     - As for the route inductance above. The resistance includes a skin factor at the carrier and the base stack's vias.
     - runs/routes.md
   * - A low-IF zero in the model would model the bench's DC block, not the core.
     - serious
     - A separate output-coupling parameter (quadrature pair issue, not built yet).
     - (quadrature pair) runs/model.md when built
   * - The low-power mode fails its power row by construction and has no voltage rows.
     - serious
     - Power at most 55% of nominal, with supply, ramp and sg13_lv rows (low-power mode, not built yet).
     - (low-power mode) its rows when built
   * - 0.5 dB and 3 degrees of I/Q imbalance give only 28.2 dB of image rejection.
     - minor
     - 0.3 dB and 2 degrees (quadrature pair, not built yet).
     - (quadrature pair) its rows when built
   * - The pair's CI count left out the imbalance and leakage samples and the ramp.
     - minor
     - Budget recounted, on merged netlists (quadrature pair, not built yet).
     - (quadrature pair) the CI wall time
   * - A per-path gain referred to the bench divider's input loses its 3 dB.
     - minor
     - Each path is referred to its own core's RF port (quadrature pair, not built yet).
     - (quadrature pair) its gain rows
   * - Coupling through a shared supply cannot show with an ideal vcc at the pin.
     - minor
     - A lumped supply feed in the pair's benches (quadrature pair, not built yet).
     - (quadrature pair) its imbalance rows
   * - LO tolerance. At slow_hot_fast_rc the lowest gain over IF 1 to 7 GHz was -0.20 dB at LO +4 dBm and -0.56 dB at +3 dBm, so a source 1 dB below nominal failed a locked row.
     - serious
     - Gain margin from the design: an RF pair of five emitters with 330 ohm loads and 8 fF neutralization, 600 ohm follower stoppers, 50 fF common-mode damping capacitors and larger RF base stacks, then the RF bench network tuned again. The three gain rows run again at LO +3 dBm at every corner.
     - function_lo3, conversion_gain_lo3, if_band_lo3, runs/margin.md
   * - The IF droop held 2.77 dB against 3 dB at slow_hot, and the IF-band gain 0.11 dB at the worst corner.
     - serious
     - The IF path alone lost 2.98 dB from IF 2 to 7 GHz at slow_hot, 2.21 dB of it at the collector node and 0.68 dB in the stopper and the input follower. Five emitters in place of six take collector capacitance off, the 600 ohm stopper takes most of the stopper's pole away, and the network was tuned with the droop held under 1.93 dB at slow_hot and slow_cold.
     - if_droop_margin, if_band_margin, runs/margin.md
   * - Power-down. With the reference source at 0 and vcc at 3.0 V at fast_hot, an HBT reached 1.73 V and an sg13_lv device 1.78 V.
     - serious
     - A detector beside the reference diode keeps the lo_bias stack running and holds the IF sinks off below about half the reference, the IF cascode stacks are divided at their sources, and node e, e1 and the lo_bias follower sink have bleeds.
     - the six power-down rows (benches/powerdown.sp)
   * - The datasheet gave the least LO power from a sweep at RF 60 GHz only, while RF 66 GHz fell below 0 dB at +3 dBm.
     - minor
     - The LO sweep also runs at RF 57 and 66 GHz, IF 2 GHz, and the datasheet states the least LO power for each gain row at its worst frequency.
     - results/lo_sweep.csv, `make lo-sweep`
   * - The crossings were last run before the LO termination, follower feed and back-match changed, and the ramp bench was not among them.
     - minor
     - The crossings run again on the final design, with the supply, ramp, power-down and stability benches. The first run found the RF pins unstable with fast HBTs and slow MIMs, a follower at 1.508 V and a cascode at 1.330 V, and each was mended (doc/failures.rst).
     - runs/crossings.md, `make crossings`
   * - The plan claimed that every gain row holds with the route model at 1.5 times, while its own record gave -0.34 dB on the IF-band row there.
     - serious
     - Stated as a target of the margin work and run again on the final design.
     - runs/routes.md
   * - More LO swing is no lever at slow_cold, where each doubler base already rises above node x at its peak.
     - serious
     - The supply bench prints the doubler's highest base-collector voltage (doubler_vbc_max_v) at every corner. The LO termination was left at 458 ohm, since 700 ohm with the LO balun scaled gave less gain at the worst corner.
     - supply bench, doubler_vbc_max_v
   * - A larger bypass at node e trades gain for VCE at the LO start, and a resonant bypass needs an inductance that neither ngspice nor Magic sees.
     - serious
     - The bypass stays at 0.1 pF. Three times that gave only 0.08 dB at IF 7 GHz at slow_hot_fast_rc in a scratch run.
     - vce_every_corner, stability
   * - The power-down state was undefined as first written: the bench's 1 Mohm still feeds 2.6 uA with the source at 0, and with the pin open several nodes were held only by leakage and gmin.
     - serious
     - Every such node has a DC path on chip, and the power-down bench judges the pin open, the 1 Mohm alone and a reference stepped on after vcc.
     - the six power-down rows
   * - A zero in the follower path cannot take 0.8 dB off the droop.
     - minor
     - The collector node and the RF base route were taken as the levers. At slow_hot the stopper's pole with the input follower held 0.68 dB of the IF path's droop, more than the 0.16 dB measured at typical, so the stopper was also cut from 1.2 kohm to 600 ohm, which the follower's negative input resistance allows at every corner.
     - if_droop_margin, stability
