zinshm datasheet
================

zinshm is a 2x sub-harmonic down-conversion mixer for the receive path of a 57 to 66 GHz radio,
delivered as hard IP on IHP SG13G2. You drive it with an LO at half the carrier (27.5 to 32 GHz at
+5 dBm) and take a differential IF at 2 GHz, with 1 to 7 GHz usable. The core is one drawn cell of
60,294 um2 that draws about 54 mW from a single 2.7 to 3.0 V supply.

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

The RF pair has five emitters a side, with 2.5 ohm of rppd degeneration, 330 ohm loads and 8 fF of
neutralization. Each
RF-pair collector drives a two-stage emitter follower: a small input follower behind a 600 ohm
stopper that adds about 11 fF to the collector, a bypassed level shift, and an output follower with
a cascoded 5 mA sink and a 16 ohm back-match. A mirror network fed from the 100 uA reference current biases every stage.
The RF pins sit one VBE above vcc/2 through 1 kohm, and the LO pins end in 458 ohm differential,
centre-tapped to lo_bias. Inside the cell each RF and LO pin reaches its base over a TopMetal1 route,
with every tap at the base end.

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

The DC levels are printed by the ramp bench (benches/ramp.sp) at tt once the bias has settled, 1 us
after vcc and the reference start to ramp, with the LO and RF off, in the CI run of commit 19c376c
on the extracted core.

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
     - 0.474 V
   * - rf_p, rf_n
     - input
     - differential RF, 57 to 66 GHz, biased inside the core
     - 2.255 V
   * - lo_p, lo_n
     - input
     - differential LO, 27.5 to 32 GHz, 458 ohm differential termination
     - 1.075 V
   * - if_p, if_n
     - output
     - differential IF, back-matched to 50 ohm a side
     - 1.358 V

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
     - +5 dBm available from 50 ohm, 27.5 to 32 GHz, tuned to hold the IF at 2 GHz (29 GHz for RF 60 GHz),
       switched on with its envelope rising over 100 ps or longer
   * - Reference current
     - 100 uA into iref; below about half of it the core is powered down (Power-up)
   * - Supply ramp
     - vcc and the reference current ramp from 0 over 100 ns or longer (Power-up)
   * - IF load
     - 50 ohm a side through DC blocks

Results
-------

Every row is taken at the five corners below, on the extracted core with its route model, from
``.ci/run`` on a clean clone of commit 19c376c (``signoff run signoff/zinshm.toml``). The drawn core
has zero DRC errors and LVS matches its 125 devices and 9 ports in the same run. Worst is the least
favourable value over the corners.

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
     - 6.22 dB
     - tt
     - extracted
   * - Conversion gain, RF 60 GHz, IF 2 GHz, every corner
     - at least 0 dB
     - 1.46 dB
     - slow_hot_fast_rc
     - extracted
   * - Conversion gain, RF 57 to 66 GHz, IF 2 GHz
     - at least 0 dB
     - 1.03 dB (RF 57 GHz)
     - slow_hot_fast_rc
     - extracted
   * - Conversion gain, IF 1 to 7 GHz, LO 29 GHz
     - at least 0 dB
     - 0.81 dB (IF 7 GHz)
     - slow_hot_fast_rc
     - extracted
   * - Input 1 dB compression, RF 60 GHz
     - at least -18 dBm
     - -10.8 dBm
     - fast_hot
     - extracted
   * - IF droop below the IF 2 GHz gain, IF 1 to 7 GHz
     - at most 3 dB
     - 1.92 dB
     - slow_hot
     - extracted
   * - IF peaking above the IF 2 GHz gain, IF 1 to 7 GHz
     - at most 1 dB
     - 0.27 dB
     - fast_hot
     - extracted
   * - IF output reflection at each IF pin, against 50 ohm, 1 to 7 GHz
     - at most -10 dB
     - -11.5 dB
     - fast_hot
     - extracted
   * - 2LO at the RF port over the LO power, 20 mismatch samples
     - at most -30 dB
     - -47.1 dB
     - tt, sample 7
     - extracted
   * - DC power, LO at +5 dBm
     - at most 85 mW
     - 54.3 mW
     - tt
     - extracted
   * - HBT collector-emitter voltage, swing included, LO envelope rising over 100 ps
     - at most 1.5 V
     - 1.25 V (fast_hot), 1.43 V (every corner, slow_cold)
     -
     - extracted
   * - sg13_lv voltage between any two terminals
     - at most 1.32 V
     - 1.05 V
     - fast_hot
     - extracted
   * - HBT and sg13_lv voltages while vcc and the reference ramp from 0 in 100 ns
     - 1.5 V and 1.32 V
     - 1.40 V and 1.23 V
     - fast_hot
     - extracted
   * - HBT and sg13_lv voltages with the reference absent, leaking or late (Power-up)
     - 1.5 V and 1.32 V
     - 1.40 V and 1.27 V
     - fast_hot
     - extracted
   * - Reflection at any port, 1 to 200 GHz
     - at most 0 dB
     - -0.44 dB
     - slow_hot_fast_rc
     - extracted
   * - Model conversion gain against the transistors, RF 60 GHz
     - within 1 dB
     - 0.003 dB
     - tt
     - model and extracted
   * - SSB noise figure, estimate (stretch goal)
     - at most 16 dB
     - 21.6 dB (18.7 dB at tt), missed
     - slow_hot_fast_rc
     - extracted, estimate
   * - Conversion gain at tt, RF 57 to 66 GHz (stretch goal)
     - at least 3 dB
     - 5.55 dB
     - tt
     - extracted

The project holds the gain rows with room above the specification's limits, so that the core
still meets them with a weaker LO or a route model that underestimates the drawing. These rows come
from the same run, on the extracted core. Three are missed at slow_hot_fast_rc after three recorded
attempts (runs/margin.md), and the specification's own rows above are met.

.. list-table::
   :header-rows: 1
   :widths: 38 14 22 14 12

   * - Project's row
     - Aim
     - Worst
     - Corner
     - Status
   * - Conversion gain, RF 60 GHz, IF 2 GHz
     - at least 1.5 dB
     - 1.46 dB
     - slow_hot_fast_rc
     - missed
   * - Conversion gain, RF 57 to 66 GHz, IF 2 GHz
     - at least 1.5 dB
     - 1.03 dB (RF 57 GHz)
     - slow_hot_fast_rc
     - missed
   * - Conversion gain, IF 1 to 7 GHz
     - at least 1.5 dB
     - 0.81 dB (IF 7 GHz)
     - slow_hot_fast_rc
     - missed
   * - Conversion gain, RF 60 GHz, IF 2 GHz, LO +3 dBm
     - at least 0 dB
     - 0.78 dB
     - slow_hot_fast_rc
     - met
   * - Conversion gain, RF 57 to 66 GHz, LO +3 dBm
     - at least 0 dB
     - 0.41 dB (RF 57 GHz)
     - slow_hot_fast_rc
     - met
   * - Conversion gain, IF 1 to 7 GHz, LO +3 dBm
     - at least 0 dB
     - 0.15 dB (IF 7 GHz)
     - slow_hot_fast_rc
     - met
   * - IF droop, IF 1 to 7 GHz
     - at most 2 dB
     - 1.92 dB
     - slow_hot
     - met
   * - Input 1 dB compression, RF 60 GHz
     - at least -15 dBm
     - -10.8 dBm
     - fast_hot
     - met
   * - DC power, LO at +5 dBm
     - at most 60 mW
     - 54.3 mW
     - tt
     - met

Bench conditions
----------------

Every figure comes from the benches in benches/, run by ``signoff`` on the netlist that Magic
extracted from build/gds/zinshm.gds (capacitance only, no wire resistance or inductance) with its
MOS fingers merged, unless its row says model. Because the extraction gives no inductance or wire
resistance, every bench puts a route model between its network and each RF and LO pin: the series
resistance and inductance of the drawn route from the pin to its base, with the mutual inductance
between the two routes of a pair, which ``make layout`` estimates from the drawing. Each RF route is
0.68 ohm and 11.3 pH (7.1 pH less the mutual), each LO route 1.04 ohm and 20.6 pH (10.9 pH). These
are estimates, not extracted values. The emitter paths of the RF pair and the IF routes carry no
route model. The corners are tt (2.85 V, 27 C), slow_cold (ss, 2.7 V, -20 C, slow passives and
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
     - 52.2 pH primary, 88 pH floating secondary, coupling 0.8
   * - RF series line
     - 2.15 pH with 1.3 fF at each end, a side
   * - RF shunt coil
     - 1.14 nH across rf_p and rf_n
   * - LO balun
     - 300 pH primary, 3 nH floating secondary, coupling 0.8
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
``make if-sweep``, ``make compression-sweep`` and ``make lo-sweep`` on the extracted core with its
route model at tt and at slow_hot_fast_rc, the corner where the gain rows are lowest. Each file has
a run record beside it that names the command and the commit, and results/summary.md gives their
main figures. Every record names commit 19c376c, which the results above come from
(results/README.md). The plots are drawn by doc/plots.py from those files.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot_fast_rc
   * - Gain, RF 57 to 66 GHz at IF 2 GHz
     - 5.55 to 6.62 dB
     - 1.03 to 1.66 dB
   * - IF droop, 1 to 7 GHz, LO 29 GHz
     - 0.72 dB
     - 0.66 dB
   * - IF upper 3 dB point
     - above 10 GHz, the top of the sweep
     - above 10 GHz, the top of the sweep
   * - Input 1 dB compression, RF 60 GHz
     - -9.5 dBm
     - -7.7 dBm
   * - Gain at LO -2, +5 and +10 dBm, RF 60 GHz, IF 2 GHz
     - 3.76, 6.22, 6.70 dB
     - -1.88, 1.47, 2.28 dB
   * - Gain at LO -2, +5 and +10 dBm, RF 57 GHz, IF 2 GHz
     - 3.22, 5.55, 5.88 dB
     - -2.12, 1.03, 1.67 dB
   * - Gain at LO -2, +5 and +10 dBm, RF 66 GHz, IF 2 GHz
     - 3.73, 6.55, 7.30 dB
     - -2.28, 1.55, 2.64 dB
   * - Gain at LO -2, +5 and +10 dBm, RF 65 GHz, IF 7 GHz
     - 3.09, 5.50, 5.88 dB
     - -2.50, 0.81, 1.56 dB

The RF band is lowest at its lower end, RF 57 GHz, at both corners, and the IF band at IF 7 GHz.
The IF sweep drives 13 RF tones at once at -40 dBm each, and agrees with single-tone runs at IF 2
and 6 GHz within 0.006 dB (results/if_sweep.txt). Its two lowest points, IF 0.5 and 0.75 GHz, were
refused as unsettled at both corners (more than 0.05 dB between the last two windows) and are
recorded as failed.

Least LO power
~~~~~~~~~~~~~~

The table gives the least available LO power from which each gain row still gives 0 dB, the
specification's floor, and 1.5 dB, the floor of the project's margin rows. Each row is read at the
frequency where it is lowest: RF 60 GHz at IF 2 GHz for the function row, the two ends of the RF
band at IF 2 GHz for the RF-band row, and RF 65 GHz at IF 7 GHz (LO 29 GHz) for the IF-band row. A
figure is the lowest point of the 1 dB grid from which every point up to +10 dBm holds the gain,
from ``tclsh runs/sweeps.tcl lo -j 6`` on commit 19c376c (results/lo_sweep.txt), in which none of
the 104 points failed.

.. list-table::
   :header-rows: 1

   * - Gain row
     - Frequency
     - tt, 0 dB
     - tt, 1.5 dB
     - slow_hot_fast_rc, 0 dB
     - slow_hot_fast_rc, 1.5 dB
   * - Function
     - RF 60 GHz
     - -2 dBm or less
     - -2 dBm or less
     - +2 dBm
     - +6 dBm
   * - Conversion gain, RF 57 to 66 GHz
     - RF 57 GHz
     - -2 dBm or less
     - -2 dBm or less
     - +2 dBm
     - +8 dBm
   * - Conversion gain, RF 57 to 66 GHz
     - RF 66 GHz
     - -2 dBm or less
     - -2 dBm or less
     - +2 dBm
     - +5 dBm
   * - Conversion gain, IF 1 to 7 GHz
     - RF 65 GHz, IF 7 GHz
     - -2 dBm or less
     - -2 dBm or less
     - +3 dBm
     - +9 dBm

At tt every gain row gives more than 1.5 dB over the whole sweep, from -2 dBm of LO. At
slow_hot_fast_rc the function and RF-band rows hold their 0 dB from +2 dBm and the IF-band row from
+3 dBm, 2 dB below the nominal +5 dBm. The 1.5 dB floor is held at the nominal +5 dBm only at RF
66 GHz. The function row needs +6 dBm for it, the RF-band row +8 dBm at RF 57 GHz and the IF-band
row +9 dBm, and at +5 dBm they give 1.47, 1.03 and 0.81 dB. The gain still rises up to +9 or
+10 dBm of LO.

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
core, in four decks that run one after another, and writes them to parameters.txt in its run folder.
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
     - 6.219 dB
     - 6.216 dB
     - 0.003 dB
     - 12.3 GHz
     - -10.5 dBm
     - -9.5 dBm
     - -66.7 dB
   * - slow_cold
     - 5.150 dB
     - 5.149 dB
     - 0.002 dB
     - 9.7 GHz
     - -9.2 dBm
     - -8.6 dBm
     - -66.8 dB
   * - slow_hot
     - 3.378 dB
     - 3.380 dB
     - 0.002 dB
     - 9.6 GHz
     - -9.5 dBm
     - -8.8 dBm
     - -66.9 dB
   * - fast_hot
     - 6.364 dB
     - 6.364 dB
     - 0.000 dB
     - 15.3 GHz
     - -11.4 dBm
     - -10.8 dBm
     - -66.6 dB
   * - slow_hot_fast_rc
     - 1.467 dB
     - 1.464 dB
     - 0.002 dB
     - 14.7 GHz
     - -8.0 dBm
     - -7.7 dBm
     - -67.9 dB

The 2LO level at a nominal corner comes from the drawn core's own asymmetry. Mismatch raises it,
to -47.1 dB in the worst of 20 samples at tt.

Power-up
--------

With vcc ramped from 0 in 100 ns and the reference ramped with it, every HBT stays under 1.5 V
collector to emitter and every sg13_lv device under 1.32 V at every corner (own rows vce_ramp and
lv_mos_voltage_ramp). Faster ramps take an RF-pair HBT above 1.5 V.

You power the core down by removing its reference current. Below about half of the 100 uA, a
detector beside the reference diode holds the IF sinks off and keeps the lo_bias stack running, so
that every device stays in its limits while the mirrors carry too little current to hold the drops
that protect it. With the pin open the core draws 1.56 mA at tt, most of it in the
cas_g and rf_bias dividers. The power-down bench (benches/powerdown.sp) ramps vcc from 0 in 100 ns
with the LO and RF off and reads three cases from t = 0: the iref pin open, the bench's 1 Mohm alone
on it, and the 100 uA stepped on at 400 ns, 300 ns after vcc reaches its value. In each, no HBT passes 1.5 V and no
sg13_lv device 1.32 V at any corner (the six vce_powerdown and lv_mos_voltage_powerdown rows). The
worst corner is fast_hot, with 1.34 V and 1.27 V for the open pin and for 1 Mohm alone, and 1.40 V
(the doubler while lo_bias settles) and 1.27 V for the late reference. These figures and the idle
current come from the CI run of commit 19c376c.

The supply bench switches the LO on from off to +5 dBm with its envelope rising over 100 ps, at
every corner, and the rows vce_max and vce_every_corner hold with it. An LO stepped on within one
cycle takes an IF input follower above 1.5 V at tt and slow_cold.

Limitations
-----------

- The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are
  silent in transient, so the noise bench takes .noise with the RF pair at its average bias and
  combines it with the conversion gain of a transient.
- The extraction gives capacitance only. The RF and LO routes carry a route model estimated from
  the drawing, which runs/routes.md varies from nearly nothing to 1.5 times its value. The drawn
  path from each RF-pair emitter through its degeneration to node x (5.5 to 5.9 um) carries none.
  With 4.7 pH added in series with each emitter, the gain of an earlier drawing fell by at most
  0.13 dB before the routes were counted (runs/emitter_inductance.md). That run was not repeated on
  this drawing, whose IF-band row has 0.81 dB left at slow_hot_fast_rc.
- Wire capacitors under 0.1 fF between two signal nets are split to gnd at both ends before the
  netlist is simulated (layout/merge.tcl), which keeps every net's capacitance and moved the gain at
  tt by 0.007 dB in a single run.
- The model's gain does not follow the LO power. It is fitted at +5 dBm, and the core's gain at
  RF 60 GHz changes by about 0.21 dB (tt) to 0.29 dB (slow_hot_fast_rc) per dB of LO power there,
  and by up to 0.34 dB at RF 66 GHz (results/lo_sweep.csv).
- The model's compression is third order, with its 1 dB point set to the core's between the gain
  drops at -12 and -8 dBm. The core's gain first rises slightly and then falls faster than a cubic.
  On the drawing of commit 6af00df the model gave 0.43 dB more compression than the transistors at
  -14 dBm and 0.22 dB less at -8 dBm at tt. That comparison was not repeated on this drawing.
- The 2LO level of the model is the level at nominal matching. Mismatch raises it (see the 2LO
  leakage row).
