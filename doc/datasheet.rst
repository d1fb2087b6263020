zinshm datasheet
================

zinshm is a 2x sub-harmonic down-conversion mixer for the receive path of a 57 to 66 GHz radio,
delivered as hard IP on IHP SG13G2. You drive it with an LO at half the carrier (27.5 to 32 GHz at
+5 dBm) and take a differential IF at 2 GHz, with 1 to 7 GHz usable. The core is one drawn cell of
60,294 um2 that draws about 55 mW from a single 2.7 to 3.0 V supply.

.. image:: layout.png
   :width: 100%

Operation
---------

A push-push HBT doubler at the bottom of the stack takes the differential LO on its bases and
turns it into a train of tail-current pulses at 2fLO on node x. The pulses feed the emitters of a
degenerated RF pair, so the pair's transconductance is switched at 2fLO and its collectors carry
the RF tone converted down to fRF - 2fLO. The 2fLO current splits equally between the two
collectors, so 2LO appears only in common mode at the RF and IF ports. Cross-coupled capacitors
neutralise the pair, and a 10 fF shunt at each collector returns the RF and 2fLO residue to vcc.

Each RF-pair collector drives a two-stage emitter follower: a small input follower that adds about
5 fF to the collector, a bypassed level shift, and an output follower with a cascoded 5 mA sink and
a 19.5 ohm back-match. A mirror network fed from the 100 uA reference current biases every stage.
The RF pins sit one VBE above vcc/2 through 1 kohm, and the LO pins end in 283 ohm differential,
centre-tapped to lo_bias.

::

          vcc ──┬──────────┬──────────── Rcf ── follower collectors (decoupled)
                RL         RL
   rf_p ──┤Qr1 ─┴── c_p    c_n ──┴─ Qr2├── rf_n     IF buffer, each side: a small input
               re          re                       follower, a bypassed level shift, an
                └───── x ──┘   (2fLO tail pulses)     output follower with a cascoded sink
   lo_p ──┤Qs1 ─┴──────┴── Qs2├── lo_n              and back-match, c_p, c_n -> if_p, if_n
                └── e ──┘  tail sink (mirror) with MIM bypass to gnd
   iref ──> bias (mirrors, replicas) ──> tail sink, RF and LO base bias, follower sinks

Ports
-----

The DC levels come from one 20 ns transient of the extracted core at tt with the LO and RF off,
run outside the project on the netlist that ``make test`` extracted at commit c00853d, whose
circuit and drawing are those of the results below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - DC level
   * - vcc
     - supply
     - 2.7 to 3.0 V
     -
   * - gnd
     - supply
     - ground and substrate
     - 0 V
   * - iref
     - input
     - 100 uA reference current, sourced into the pin
     - 0.47 V
   * - rf_p, rf_n
     - input
     - differential RF, 57 to 66 GHz, biased inside the core
     - 2.26 V
   * - lo_p, lo_n
     - input
     - differential LO, 27.5 to 32 GHz, 283 ohm differential termination
     - 1.08 V
   * - if_p, if_n
     - output
     - differential IF, back-matched to 50 ohm a side
     - 1.38 V

The RF, LO and IF pins carry DC, so you must couple them through a balun with a floating secondary
or through DC blocks, as the benches below do.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 2.7 to 3.0 V, typical 2.85 V
   * - Temperature
     - -20 to 85 C, typical 27 C
   * - LO
     - +5 dBm available from 50 ohm, 27.5 to 32 GHz, tuned to hold the IF at 2 GHz (29 GHz for RF 60 GHz)
   * - Reference current
     - 100 uA into iref, present no later than vcc
   * - IF load
     - 50 ohm a side through DC blocks

Results
-------

Every row is taken at the five corners below, on the extracted core, from ``make test`` on commit
c00b611 (``signoff run signoff/zinshm.toml``). The drawn core has zero DRC errors and LVS matches
its 106 devices and 9 ports in the same run. Worst is the least favourable value over the corners.

.. list-table::
   :header-rows: 1
   :widths: 38 14 22 14 12

   * - Parameter
     - Limit
     - Worst
     - Corner
     - From
   * - Conversion gain, RF 60 GHz, IF 2 GHz, tt
     - at least 0 dB
     - 6.30 dB
     - tt
     - extracted
   * - Conversion gain, RF 60 GHz, IF 2 GHz, every corner
     - at least 0 dB
     - 1.62 dB
     - slow_hot_fast_rc
     - extracted
   * - Conversion gain, RF 57 to 66 GHz, IF 2 GHz
     - at least 0 dB
     - 1.34 dB (RF 57 GHz)
     - slow_hot_fast_rc
     - extracted
   * - Conversion gain, IF 1 to 7 GHz, LO 29 GHz
     - at least 0 dB
     - 0.54 dB (IF 7 GHz)
     - slow_hot_fast_rc
     - extracted
   * - Input 1 dB compression, RF 60 GHz
     - at least -18 dBm
     - -12.1 dBm
     - fast_hot
     - extracted
   * - IF droop below the IF 2 GHz gain, IF 1 to 7 GHz
     - at most 3 dB
     - 2.58 dB
     - slow_hot
     - extracted
   * - IF peaking above the IF 2 GHz gain, IF 1 to 7 GHz
     - at most 1 dB
     - 0.12 dB
     - fast_hot
     - extracted
   * - IF output reflection, 1 to 7 GHz
     - at most -10 dB
     - -13.2 dB
     - fast_hot
     - extracted
   * - 2LO at the RF port over the LO power, 20 mismatch samples
     - at most -30 dB
     - -44.3 dB
     - tt, sample 10
     - extracted
   * - DC power, LO at +5 dBm
     - at most 85 mW
     - 54.6 mW
     - tt
     - extracted
   * - HBT collector-emitter voltage, swing included
     - at most 1.5 V
     - 1.26 V (fast_hot), 1.45 V (every corner, slow_cold)
     -
     - extracted
   * - sg13_lv voltage between any two terminals
     - at most 1.32 V
     - 1.05 V
     - fast_hot
     - extracted
   * - HBT and sg13_lv voltages while vcc and the reference ramp from 0 in 100 ns
     - 1.5 V and 1.32 V
     - 1.38 V and 1.22 V
     - slow_cold
     - extracted
   * - Reflection at any port, 1 to 200 GHz
     - at most 0 dB
     - -0.33 dB
     - slow_cold
     - extracted
   * - Model conversion gain against the transistors, RF 60 GHz
     - within 1 dB
     - 0.016 dB
     - slow_hot
     - model and extracted
   * - SSB noise figure, estimate (stretch goal)
     - at most 16 dB
     - 20.8 dB (17.8 dB at tt), missed
     - slow_hot_fast_rc
     - extracted, estimate
   * - Conversion gain at tt, RF 57 to 66 GHz (stretch goal)
     - at least 3 dB
     - 5.89 dB
     - tt
     - extracted

Bench conditions
----------------

Every figure comes from the benches in benches/, run by ``signoff`` on the netlist that Magic
extracted from build/gds/zinshm.gds (capacitance only, no wire resistance or inductance), unless its
row says model. The corners are tt (2.85 V, 27 C), slow_cold (ss, 2.7 V, -20 C, slow passives and
HBTs), slow_hot (ss, 2.7 V, 85 C), fast_hot (ff, 3.0 V, 85 C, fast passives and HBTs) and
slow_hot_fast_rc (ss, 2.7 V, 85 C, fast passives with slow HBTs). The 2LO leakage is taken on 20
fixed-seed mismatch samples at tt.

The RF and LO baluns, series lines and shunt coils are lumped models with a Q of 10 at their band
centre (61.5 GHz and 29.75 GHz), outside the IP. Sources and loads are 50 ohm. The IF power is
taken from the differential voltage across the two 50 ohm loads, and the conversion gain is that
power over the available RF power.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - RF balun
     - 67.4 pH primary, 105.5 pH floating secondary, coupling 0.8
   * - RF series line
     - 6.5 pH with 1.3 fF at each end, a side
   * - RF shunt coil
     - 1.1 nH across rf_p and rf_n
   * - LO balun
     - 300 pH primary, 1.7 nH floating secondary, coupling 0.8
   * - LO series line
     - 46.7 pH with 9.3 fF at each end, a side
   * - LO shunt coil
     - 2 nH across lo_p and lo_n
   * - IF load
     - 10 pF DC block and 50 ohm to ground, a side
   * - Reference
     - 100 uA from vcc with 1 Mohm in parallel

Curves
------

The curves below come from the recorded sweeps in results/, made by ``make rf-sweep``,
``make if-sweep``, ``make compression-sweep`` and ``make lo-sweep`` on the extracted core at tt and
at slow_hot_fast_rc, the corner where the gain rows are lowest. Each file has a run record beside
it that names the command and the commit (7027a79, which differs from c00b611 only in the model bench and the build scripts), and results/summary.md gives their main
figures. The plots are drawn by doc/plots.py from those files.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot_fast_rc
   * - Gain, RF 57 to 66 GHz at IF 2 GHz
     - 5.89 to 6.39 dB
     - 1.34 to 1.67 dB
   * - IF droop, 1 to 7 GHz, LO 29 GHz
     - 1.22 dB
     - 1.08 dB
   * - IF upper 3 dB point
     - 9.95 GHz
     - above 10 GHz
   * - Input 1 dB compression, RF 60 GHz
     - -11.1 dBm
     - -9.2 dBm
   * - Gain at LO -2, +5 and +10 dBm
     - 3.61, 6.30, 7.15 dB
     - -1.76, 1.62, 2.62 dB

The gain still rises at +10 dBm of LO, and at slow_hot_fast_rc it stays above 0 dB down to about
+1 dBm, so the LO has about 4 dB of margin under its +5 dBm. The IF sweep drives 13 RF tones at once
at -40 dBm each, and agrees with single-tone runs at IF 2 and 6 GHz within 0.01 dB (results/README.md).

.. image:: gain_rf.png
.. image:: if_response.png
.. image:: compression.png
.. image:: gain_lo.png

Real-number model
-----------------

model/zinshm.sv is a real-number SystemVerilog model for top-level simulation in Icarus Verilog
(``iverilog -g2012``). It takes the RF and LO as amplitude (open-circuit peak volts behind 50 ohm)
and frequency, and drives if_p and if_n as real voltages across 50 ohm on a 5 ps grid. The
conversion gain is

   cg = g0 + g1 (fRF - 62 GHz) + g2 (fRF - 62 GHz)^2 + 20 log10(1 - c P) - 10 log10(1 + (fIF / fp)^2)

with fRF in GHz and P the available RF power in mW, held at its peak above P = 1/3c. The IF tone
takes the pole's phase as well. The 2fLO power out of the RF port is the available LO power plus
lo2_db, on the output lo2_dbm. The output ready is unknown until the parameters are read.

Every parameter is a plusarg (+zinshm_gain_db, +zinshm_center, +zinshm_slope_db, +zinshm_curve_db,
+zinshm_pole, +zinshm_compression, +zinshm_lo2_db), and the model stops when one is missing. The
model bench, model/bench.tcl, fits them at each corner from eight transistor runs of the extracted
core, in four decks that run side by side, and writes them to parameters.txt in its run folder.
Gain against RF comes from RF 58, 62 and 66 GHz at IF 2 GHz, the pole from IF 7 GHz against that
curve, and lo2_db from an LO-only run. The third-order term is set so that the model's 1 dB point
equals the core's, read between the gain drops at -12 and -8 dBm. The bench then runs
model/tb_zinshm.sv, which checks the model against its equation at seven RF points, four IF points
and three drive levels, the 1 dB point and the 2LO level, and compares the model's gain at RF
60 GHz, IF 2 GHz, with a transistor run that no fit used.

The table gives the model bench's figures at each corner from the same run. The model's 1 dB point
is compared with the compression bench's, which is read at RF 60 GHz against the gain at -40 dBm,
while the model bench reads the drops at RF 62 GHz against -30 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain
     - Transistors
     - Error
     - IF pole
     - Model 1 dB point
     - Compression bench
     - 2LO level
   * - tt
     - 6.294 dB
     - 6.304 dB
     - 0.010 dB
     - 11.9 GHz
     - -11.4 dBm
     - -11.1 dBm
     - -66.8 dB
   * - slow_cold
     - 5.324 dB
     - 5.338 dB
     - 0.014 dB
     - 9.2 GHz
     - -10.1 dBm
     - -9.6 dBm
     - -67.4 dB
   * - slow_hot
     - 3.361 dB
     - 3.377 dB
     - 0.016 dB
     - 8.7 GHz
     - -10.5 dBm
     - -9.9 dBm
     - -68.3 dB
   * - fast_hot
     - 6.368 dB
     - 6.375 dB
     - 0.007 dB
     - 15.7 GHz
     - -12.2 dBm
     - -12.1 dBm
     - -66.5 dB
   * - slow_hot_fast_rc
     - 1.615 dB
     - 1.621 dB
     - 0.006 dB
     - 13.1 GHz
     - -9.8 dBm
     - -9.2 dBm
     - -69.2 dB

The 2LO level at a nominal corner comes from the drawn core's own asymmetry. Mismatch raises it,
to -44.3 dB in the worst of 20 samples at tt.

Power-up
--------

The reference current must be present no later than vcc rises. With vcc ramped from 0 in 100 ns
and the reference ramped with it, every HBT stays under 1.5 V collector to emitter and every
sg13_lv device under 1.32 V at every corner (own rows vce_ramp and lv_mos_voltage_ramp). If the
reference arrives 500 ns after vcc, nbias sits near 0.13 V until then and the IF input cascodes
reach 1.78 V and the lo_bias follower 1.73 V at fast_hot (one run of the ramp bench with a delayed
reference on the extracted core of commit d8fc41f, outside the project).

Switching the LO from off straight to +5 dBm is safe: the supply bench does this at every corner
and the rows vce_max and vce_every_corner hold with it.

Limitations
-----------

- The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are
  silent in transient, so the noise bench takes .noise with the RF pair at its average bias and
  combines it with the conversion gain of a transient.
- The extraction gives capacitance only. The drawn path from each RF-pair emitter through its
  degeneration to node x is 5.5 to 5.9 um. With 4.7 pH added in series with each emitter, every
  gain row still holds at slow_hot_fast_rc, the least being 0.41 dB at IF 7 GHz
  (runs/emitter_inductance.md).
- The model's gain does not follow the LO power. It is fitted at +5 dBm, and the core's gain changes
  by about 0.25 dB (tt) to 0.3 dB (slow_hot_fast_rc) per dB of LO power there (results/lo_sweep.csv).
- The model's compression is third order, with its 1 dB point set to the core's. The core's gain
  first rises by up to 0.09 dB (at -18 dBm) and then falls faster than a cubic, so at tt the model
  gives 0.42 dB more compression than the transistors at -14 dBm and 0.57 dB less at -8 dBm (the
  model's term of 1.51 per mW at tt against results/compression_sweep.csv).
- The 2LO level of the model is the level at nominal matching. Mismatch raises it (see the 2LO
  leakage row).
