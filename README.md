# zinshm

zinshm is a 2x sub-harmonic down-conversion mixer for the receive path of a 57 to 66 GHz
short-range radio, built as hard IP on IHP SG13G2. The LO runs at half the carrier (27.5 to 32 GHz
at +5 dBm) and the IF sits at 2 GHz, with 1 to 7 GHz usable. A push-push HBT doubler at the bottom
of the stack turns the differential LO into a train of tail-current pulses at 2fLO. The pulses feed
the emitters of a degenerated RF pair, so the pair's transconductance is switched at 2fLO and its
collectors carry the IF. The 2fLO current splits equally between the two sides, so 2LO appears only
in common mode at the RF and IF ports. A two-stage emitter-follower buffer on each side, back-matched
to 50 ohm, drives the IF pins while it adds only about 5 fF to each RF-pair collector, and a mirror
network fed by a 100 uA reference current biases the whole core. The core is drawn as one cell
(doc/layout.png), and every figure below comes from its extracted netlist.

```
          vcc ──┬──────────┬──────────── Rcf ── follower collectors (decoupled)
                RL         RL
   rf_p ──┤Qr1 ─┴── c_p    c_n ──┴─ Qr2├── rf_n     IF buffer, each side: a small input
               re          re                       follower, a bypassed level shift, an
                └───── x ──┘   (2fLO tail pulses)     output follower with a cascoded sink
   lo_p ──┤Qs1 ─┴──────┴── Qs2├── lo_n              and back-match, c_p, c_n -> if_p, if_n
                └── e ──┘  tail sink (mirror) with MIM bypass to gnd
   iref ──> bias (mirrors, replicas) ──> tail sink, RF and LO base bias, follower sinks
```

## Results

Figures from `.ci/run` (which calls `make test`) on a clean clone of commit 19c376c, run on
2026-12-24 with signoff 1.6c: `signoff run signoff/zinshm_core.toml` (the drawn core) and `signoff
run signoff/zinshm.toml` (every row), over the corners tt, slow_cold, slow_hot, fast_hot and
slow_hot_fast_rc, with the 2LO leakage on 20 fixed-seed mismatch samples at tt. Every transistor
figure is extracted: signoff simulated the netlist that Magic extracted from build/gds/zinshm.gds
(capacitance only), with its MOS fingers merged and its wire couplings under 0.1 fF split to gnd by
layout/merge.tcl, and none comes from the schematic. The two model rows come from the real-number
model, fitted at each corner to the same netlist.

Every bench carries a route model of the core's RF and LO routes, because the extraction gives no
inductance or wire resistance. It is an estimate from the drawing: `make layout` prints each route's
length, width, squares, inductance (the partial inductance of a straight bar less the mutual of its
neighbour) and resistance (the kit's typical sheet resistance with a skin factor at the carrier,
plus the base stack's vias and plates, solved as a network), and writes them to
build/gds/zinshm_routes.spice, which benches/routes.spice puts between the bench network and the
pins.

| Route, a side | Length | Width, TopMetal1 | Inductance, less the mutual | Resistance |
|---|---|---|---|---|
| rf_p, rf_n | 24.7 um | 4.39 to 7.8 um | 11.3 pH, 7.1 pH | 0.68 ohm at 61.5 GHz (0.48 ohm of it the base stack) |
| lo_p, lo_n | 34.9 um | 4.0 um | 20.6 pH, 10.9 pH | 1.04 ohm at 29.75 GHz (0.70 ohm of it the base stack) |

The drawn core (60,294 um2) has zero DRC errors, and LVS matches its 125 devices and 9 ports.
Its own function row gives 1.46 dB at worst, at slow_hot_fast_rc. The
[datasheet](doc/datasheet.rst) gives the ports, the operating conditions, the curves and the model.

![The drawn core, made by doc/plots.py](doc/layout.png)

| Row | Limit | Worst | At | From | Status |
|---|---|---|---|---|---|
| function_tt (conversion gain, RF 60 GHz) | at least 0 dB | 6.22 dB | tt | extracted | met |
| function | at least 0 dB | 1.46 dB | slow_hot_fast_rc | extracted | met |
| conversion_gain, RF 57 to 66 GHz | at least 0 dB | 1.03 dB | slow_hot_fast_rc (RF 57 GHz) | extracted | met |
| conversion_gain_if_band, IF 1 to 7 GHz | at least 0 dB | 0.81 dB | slow_hot_fast_rc (IF 7 GHz) | extracted | met |
| ip1db | at least -18 dBm | -10.8 dBm | fast_hot | extracted | met |
| if_bandwidth (droop, IF 1 to 7 GHz) | at most 3 dB | 1.92 dB | slow_hot | extracted | met |
| if_peaking | at most 1 dB | 0.27 dB | fast_hot | extracted | met |
| if_return_loss (at each IF pin, against 50 ohm) | at most -10 dB | -11.5 dB | fast_hot | extracted | met |
| lo2_leakage, 20 mismatch samples | at most -30 dB | -47.1 dB | tt, sample 7 | extracted | met |
| power | at most 85 mW | 54.3 mW | tt | extracted | met |
| vce_max (LO envelope rising over 100 ps) | at most 1.5 V | 1.25 V | fast_hot | extracted | met |
| stability | at most 0 dB | -0.44 dB | slow_hot_fast_rc | extracted | met |
| model_agreement (model against transistors, RF 60 GHz) | at most 1 dB | 0.003 dB | tt | model and extracted | met |
| model_gain (own row, the model's own gain at RF 60 GHz) | at least 0 dB | 6.22 dB | tt | model | met |
| vce_every_corner (own row, LO envelope rising over 100 ps) | at most 1.5 V | 1.43 V | slow_cold | extracted | met |
| lv_mos_voltage (own row) | at most 1.32 V | 1.05 V | fast_hot | extracted | met |
| vce_ramp (own row, vcc and the reference from 0 in 100 ns) | at most 1.5 V | 1.40 V | fast_hot | extracted | met |
| lv_mos_voltage_ramp (own row) | at most 1.32 V | 1.23 V | fast_hot | extracted | met |
| function_margin (own row) | at least 1.5 dB | 1.46 dB | slow_hot_fast_rc | extracted | missed, listed open |
| conversion_gain_margin (own row) | at least 1.5 dB | 1.03 dB | slow_hot_fast_rc (RF 57 GHz) | extracted | missed, listed open |
| if_band_margin (own row) | at least 1.5 dB | 0.81 dB | slow_hot_fast_rc (IF 7 GHz) | extracted | missed, listed open |
| function_lo3 (own row, LO +3 dBm) | at least 0 dB | 0.78 dB | slow_hot_fast_rc | extracted | met |
| conversion_gain_lo3 (own row, LO +3 dBm) | at least 0 dB | 0.41 dB | slow_hot_fast_rc (RF 57 GHz) | extracted | met |
| if_band_lo3 (own row, LO +3 dBm) | at least 0 dB | 0.15 dB | slow_hot_fast_rc (IF 7 GHz) | extracted | met |
| if_droop_margin (own row) | at most 2 dB | 1.92 dB | slow_hot | extracted | met |
| ip1db_margin (own row) | at least -15 dBm | -10.8 dBm | fast_hot | extracted | met |
| power_margin (own row) | at most 60 mW | 54.3 mW | tt | extracted | met |
| vce_powerdown_open, _leak, _late (own rows) | at most 1.5 V | 1.34, 1.34, 1.40 V | fast_hot | extracted | met |
| lv_mos_voltage_powerdown_open, _leak, _late (own rows) | at most 1.32 V | 1.27, 1.27, 1.27 V | fast_hot | extracted | met |
| noise_figure (stretch, an estimate) | at most 16 dB | 21.6 dB | slow_hot_fast_rc | extracted | missed |
| gain_typical (stretch) | at least 3 dB | 5.55 dB | tt | extracted | met |

The margin rows hold the gain rows 1.5 dB above the specification's 0 dB at LO +5 dBm and at 0 dB
with the LO 2 dB below nominal, the IF droop 1 dB inside its limit, IP1dB 3 dB inside and power
25 mW inside. The three gain margins are missed at slow_hot_fast_rc, by 0.04 dB at RF 60 GHz,
0.47 dB over the RF band and 0.69 dB over the IF band, after the recorded attempts at the 1.5 dB aim
(runs/margin.md), and stay in
[signoff/pending](signoff/pending) with their best figures. The lowest gain and the IF droop trade
through the RF network: a network that tilts the RF response up hides the IF path's own droop, 2.2
of the 3 dB that the IF path alone lost at slow_hot from IF 2 to 7 GHz on the earlier drawing, but
costs gain at RF 57 GHz. The margin therefore came from the core: an RF pair of five emitters with
330 ohm loads and 8 fF neutralization, 600 ohm follower stoppers, 50 fF common-mode damping
capacitors and larger RF base stacks. The crossings of fast HBTs with slow passives then showed the
RF pins unstable with 10 fF of neutralization, and 8 fF, stable there, gave back about 0.3 dB. The
bench network was tuned again after each change, and the network alone would have lowered the
worst gain of the earlier design. runs/routes.md gives every gain row and
stability with the routes nearly left out, as drawn and at 1.5 times the estimate.

Power-down (the reference absent, leaking or late, with vcc up) is a state of the IP. A detector
beside the reference diode holds the IF sinks off and keeps the lo_bias stack running below about
half of the 100 uA, the IF cascode stacks are divided at their sources, and the nodes that only the
reference biased have bleeds. benches/powerdown.sp judges the pin open, the bench's 1 Mohm alone
and the reference stepped on after vcc, from t = 0, at every corner.

The planted faults were run in the same CI run: load_length_slip fails function_tt (-7.52 dB),
degeneration_ten_times drops the model's own gain to -3.40 dB and fails model_gain, and
qr2_emitter_count fails LVS, as they must. The two circuit faults build with `make netlist`, so they reach the merged netlist that is
simulated. load_on_wrong_collector stays a listed miss, because its record never settles and
signoff counts that as a crash, not a catch.

The CI run took 13.7 minutes on 8 cores with an empty HOME, 10.1 of them in the spec group of signoff/zinshm.toml and 3.1 in its faults group. Commits after 19c376c change only documents, the recorded sweeps and the way layout/zinshm.py draws the nbias hold device's edge ties, which gives the same shapes on every layer of build/gds/zinshm.gds. runs/merged_netlist.md compares rows on the merged netlist with
Magic's finger-by-finger netlist at tt and slow_hot_fast_rc.

The lv_mos_voltage row bounds the gate-source, gate-drain, drain-source and gate-bulk voltages of
every sg13_lv device. It does not bound the drain and source junctions to the bulk, which are
reverse-biased diodes. The bulk of every NMOS is gnd.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench takes
.noise at the operating point, where the tail sink holds the RF pair at its average bias, and
combines it with the conversion gain of a transient. The RF and image bands are referred from the
RF-pair collectors, because the IF buffer's own noise at 60 GHz never converts. The stretch limit
of 16 dB stays out of reach: the RF pair passes its own noise near 2 GHz to the IF with more gain
than it converts the RF, and that alone uses up almost all of the 16 dB at tt (runs/noise.md, with
three attempts). Every open item, with its reason, is in [signoff/pending](signoff/pending).

## Running

You need the tools below on PATH and the IHP SG13G2 PDK under `$PDK_ROOT`.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: checks the drawn core, runs every bench at every corner and holds each figure to its limit |
| ngspice 45 with the kit's OSDI models | every bench |
| KLayout 0.30 with the kit's PCells | drawing the core (layout/zinshm.py) |
| Python 3 with numpy | the extractors in measure/ |
| Tcl 8.6 | the netlist merge, the model bench, the sweeps and the crossing runs |
| Icarus Verilog 13 (iverilog -g2012, vvp) | the real-number model and its testbench |
| matplotlib | the datasheet plots (`make plots`), outside CI |
| make | the commands below |

The main job draws the core and runs the mix bench at typical on its extracted netlist:

    make mix

The test command runs everything that CI runs: the extractor and model tests, the drawing of the
core, the whole `signoff run` of both configurations, and the list of open items:

    make test

`make layout` draws the core into build/gds/zinshm.gds. It also prints the length, width, inductance
and resistance of each RF and LO route inside the core, and writes them to
build/gds/zinshm_routes.spice as one `.param` line for the benches, since the extraction sees
capacitance only. `make netlist` draws the core, extracts it with `signoff extract
layout/extract.toml zinshm`, merges the MOS fingers and splits the wire couplings under 0.1 fF to
gnd into build/merged/zinshm.spice with layout/merge.tcl, which refuses an extraction older than
the GDS. That merged netlist is what both
configurations sign off, and every target that simulates builds it first, as does every circuit
fault. To run a bench on Magic's own netlist, finger by finger, add `-D
netlist=build/extracted/zinshm.spice` to `signoff sim`. `make plots` redraws the datasheet's plots and doc/layout.png from results/ and
the drawn core. `make crossings` runs the mix, supply, ramp, power-down and stability benches and
the two block benches at the crossings of runs/crossings.md, and writes its tables to
build/crossings.md. Neither plots nor crossings is part of CI.

The conversion gain sweeps against LO power, IF, RF and RF power run on the extracted core at tt and
slow_hot_fast_rc, outside CI, with `make lo-sweep`, `make if-sweep`, `make rf-sweep` and
`make compression-sweep` (or `make sweeps` for all four). They write their results to results/,
which results/README.md describes.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, and SIGNOFF FAIL means that something failed
that is not. `.ci/run` installs what it uses and calls `make test`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE: zinshm_doubler, zinshm_rfpair, zinshm_ifbuf, zinshm_bias, and zinshm.spice that assembles them (the wire loads come from the extracted layout) |
| benches/ | the ngspice decks that signoff runs (mix, gain, compression, ifresp, leakage, supply, ramp, powerdown, s22, stability, noise), the shared testbench pieces (testbench.spice, tones.spice, if_ports.spice), the route model (routes.spice), the bench networks, ifresp_single (the IF response as seven single-tone runs, to compare with ifresp), the block benches block_bias and block_ifbuf, which no row uses (run one with `signoff sim signoff/zinshm.toml block_bias --corner tt`), and the sweep benches sweep_point, sweep_rf and sweep_if of runs/sweeps.toml |
| measure/ | the numpy extractors that turn transient records into figures |
| tests/ | the extractor, merge and model tests, their inputs in tests/cases/ (the model's deliberate test bugs among them), and the planted faults in tests/faults/ |
| layout/ | zinshm.py, the script that draws the core from the kit's PCells and writes the route model and block outlines, merge.tcl, which merges the extracted MOS fingers and splits the smallest wire couplings to gnd, and extract.toml, the configuration that `signoff extract` reads |
| model/ | the real-number model zinshm.sv, its self-checking testbench tb_zinshm.sv, and bench.tcl, the model bench that fits the model to the extracted core at each corner |
| signoff/ | the copies of the locked limits, the configurations zinshm_core.toml (the drawn core: DRC, LVS, extraction, mix) and zinshm.toml (every row, on the extracted core), and the pending list |
| runs/ | the recorded attempts at missed rows (margin.md with the second attempt's patch), the route and merged-netlist runs, the crossing runs and their configuration, the emitter inductance run, and the sweep driver with its configuration |
| results/ | the recorded sweeps of conversion gain and their summary, from runs/sweeps.tcl |
| doc/ | the datasheet with its plots, plots.py that draws them, the design review table, and the notes on design failures |

## Bench conditions

The RF and LO baluns, series lines and shunt coils are lumped models with a Q of 10 at their band
centre (61.5 GHz and 29.75 GHz), in benches/network.spice, outside the IP. They were tuned to the
extracted core with its route model, which sits between them and the pins. Sources and loads are
50 ohm. The IF loads are 50 ohm per side to ground through 10 pF DC blocks, and the IF power is taken
from their differential voltage. The reference current is 100 uA from vcc with 1 Mohm in parallel.

| Part | Value |
|---|---|
| RF balun | 52.9 pH primary, 87.7 pH floating secondary, coupling 0.8 |
| RF series line | 1.89 pH with 1.3 fF at each end, a side |
| RF shunt coil | 0.793 nH across rf_p and rf_n |
| LO balun | 300 pH primary, 3 nH floating secondary, coupling 0.8 |
| LO series line | 46.7 pH with 9.3 fF at each end, a side |
| LO shunt coil | 2 nH across lo_p and lo_n |

The leakage bench is judged on 20 fixed-seed mismatch samples at typical. Run alone at a nominal
corner, the circuit is exactly symmetric, its differential 2LO sits at the solver's rounding level,
and the extractor refuses the record as unsettled. To run it by hand, give `signoff sim` the option
`--samples 20`.
