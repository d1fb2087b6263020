* zinshm supply ramp bench, vcc and the reference from 0 in 100 ns with the LO and RF off
.include network.spice
.include routes.spice
.include ../cells/zinshm.spice

* testbench circuit with a ramped supply and reference
* This repeats testbench.spice, because a second source cannot sit across its fixed Vvcc. The reference
* ramps with vcc, as from a bandgap on the same rail, in place of iref_source.
Vvcc vcc 0 pwl(0 0 100n {vdd})
Iref vcc iref pwl(0 0 100n 100u)
Rref vcc iref 1meg
Rrf rf_src rf_in 50
Xrfnet rf_in rf_np rf_nn 0 rf_network
Vrfp rf_np rf_p 0
Vrfn rf_nn rf_n 0
Rlo lo_src lo_in 50
Xlonet lo_in lo_p lo_n 0 lo_network
Xroutes rf_p rf_n rf_base_p rf_base_n lo_p lo_n lo_base_p lo_base_n zinshm_routes
Xdut vcc 0 iref lo_base_p lo_base_n rf_base_p rf_base_n if_p if_n zinshm
Xload if_p if_n ifl_p ifl_n 0 if_load

* LO and RF held at zero
Vlo lo_src 0 0
Vrf rf_src 0 0

.control
define vmos(d, g, s, b) max(max(abs(d - s), abs(g - s)), max(abs(g - d), abs(g - b)))
save vcc iref rf_p rf_n lo_p lo_n if_p if_n xdut.x xdut.c_p xdut.c_n xdut.nbias xdut.cas_g xdut.rf_bias xdut.lo_bias
+ xdut.xdoubler.e xdut.xrfpair.ep xdut.xrfpair.en
+ xdut.xifbuf.col xdut.xifbuf.e_p xdut.xifbuf.e_n xdut.xifbuf.d_p xdut.xifbuf.d_n xdut.xifbuf.s_p xdut.xifbuf.s_n
+ xdut.xifbuf.e1_p xdut.xifbuf.e1_n xdut.xifbuf.d1_p xdut.xifbuf.d1_n xdut.xifbuf.s1_p xdut.xifbuf.s1_n
+ xdut.xbias.half xdut.xbias.lo_top xdut.xbias.lo_mid xdut.xbias.lo_foot xdut.xbias.lo_collector
+ xdut.xbias.lo_sink xdut.xbias.lo_cascode xdut.xbias.lo_gate xdut.xbias.lo_follower_sink
+ xdut.xbias.lo_input_source xdut.xbias.lo_output_source xdut.xbias.lo_feed
+ xdut.power_down xdut.xbias.lo_floor xdut.xifbuf.sink_gate
echo "running the ramp"
tran 0.5n 1u 0 2n
let time_end = time[length(time) - 1]
if time_end < 0.999u
  echo "error: transient stopped at $&time_end s"
  quit 1
end

* check that the bias has settled
* Every bias node is within 0.2 mV of its final value by about 0.2 us, so the last 0.2 us must be flat.
* A failed meas keeps the value it had, so each result starts unset.
echo "checking that the bias has settled"
foreach node nbias cas_g rf_bias lo_bias
  let early = 1e30
  let late = 1e30
  meas tran early find v(xdut.$node) at=0.8u
  meas tran late find v(xdut.$node) at=1u
  if abs(early) > 1e29 or abs(late) > 1e29
    echo "error: measurement of $node failed"
    quit 1
  end
  if abs(late - early) > 1m
    echo "error: $node still moves at the end of the run"
    quit 1
  end
end
let cas_g_v = 1e30
meas tran cas_g_v find v(xdut.cas_g) at=1u

* pin DC levels for the datasheet, with the LO and RF off
let iref_dc_v = 1e30
meas tran iref_dc_v find v(iref) at=1u
let rf_p_dc_v = 1e30
meas tran rf_p_dc_v find v(rf_p) at=1u
let rf_n_dc_v = 1e30
meas tran rf_n_dc_v find v(rf_n) at=1u
let lo_p_dc_v = 1e30
meas tran lo_p_dc_v find v(lo_p) at=1u
let lo_n_dc_v = 1e30
meas tran lo_n_dc_v find v(lo_n) at=1u
let if_p_dc_v = 1e30
meas tran if_p_dc_v find v(if_p) at=1u
let if_n_dc_v = 1e30
meas tran if_n_dc_v find v(if_n) at=1u
if abs(iref_dc_v) > 1e29 or abs(rf_p_dc_v) > 1e29 or abs(rf_n_dc_v) > 1e29 or abs(lo_p_dc_v) > 1e29 or abs(lo_n_dc_v) > 1e29 or abs(if_p_dc_v) > 1e29 or abs(if_n_dc_v) > 1e29
  echo "error: measurement of a pin level failed"
  quit 1
end

* HBT collector-emitter voltages from t = 0
echo "reading device voltages"
let vce = vecmax(v(xdut.x) - v(xdut.xdoubler.e))
let vce = max(vce, vecmax(v(xdut.c_p) - v(xdut.xrfpair.ep)))
let vce = max(vce, vecmax(v(xdut.c_n) - v(xdut.xrfpair.en)))
let vce = max(vce, vecmax(v(xdut.xifbuf.col) - v(xdut.xifbuf.e_p)))
let vce = max(vce, vecmax(v(xdut.xifbuf.col) - v(xdut.xifbuf.e_n)))
let vce = max(vce, vecmax(v(xdut.xifbuf.col) - v(xdut.xifbuf.e1_p)))
let vce = max(vce, vecmax(v(xdut.xifbuf.col) - v(xdut.xifbuf.e1_n)))
let vce = max(vce, vecmax(v(xdut.rf_bias) - v(xdut.xbias.half)))
let vce = max(vce, vecmax(v(xdut.xbias.lo_top) - v(xdut.xbias.lo_mid)))
let vce = max(vce, vecmax(v(xdut.xbias.lo_mid) - v(xdut.xbias.lo_foot)))
let vce = max(vce, vecmax(v(xdut.xbias.lo_collector) - v(xdut.lo_bias)))
let vce = max(vce, vecmax(v(vcc) - v(xdut.xbias.lo_feed)))
let vce = max(vce, vecmax(v(xdut.xbias.lo_gate) - v(xdut.xbias.lo_cascode)))
let vce = max(vce, vecmax(v(xdut.xbias.lo_floor)))
let vce = max(vce, vecmax(v(xdut.xifbuf.sink_gate)))
let vce_max_v = vce

* sg13_lv terminal voltages from t = 0
let mos = vecmax(vmos(v(xdut.xdoubler.e), v(xdut.nbias), 0, 0))
let mos = max(mos, vecmax(vmos(v(xdut.xifbuf.d_p), v(xdut.cas_g), v(xdut.xifbuf.s_p), 0)))
let mos = max(mos, vecmax(vmos(v(xdut.xifbuf.d_n), v(xdut.cas_g), v(xdut.xifbuf.s_n), 0)))
let mos = max(mos, vecmax(vmos(v(xdut.xifbuf.s_p), v(xdut.xifbuf.sink_gate), 0, 0)))
let mos = max(mos, vecmax(vmos(v(xdut.xifbuf.s_n), v(xdut.xifbuf.sink_gate), 0, 0)))
let mos = max(mos, vecmax(vmos(v(xdut.xifbuf.d1_p), v(xdut.cas_g), v(xdut.xifbuf.s1_p), 0)))
let mos = max(mos, vecmax(vmos(v(xdut.xifbuf.d1_n), v(xdut.cas_g), v(xdut.xifbuf.s1_n), 0)))
let mos = max(mos, vecmax(vmos(v(xdut.xifbuf.s1_p), v(xdut.xifbuf.sink_gate), 0, 0)))
let mos = max(mos, vecmax(vmos(v(xdut.xifbuf.s1_n), v(xdut.xifbuf.sink_gate), 0, 0)))
let mos = max(mos, vecmax(vmos(v(xdut.nbias), v(xdut.nbias), 0, 0)))
let mos = max(mos, vecmax(vmos(0, v(xdut.nbias), 0, 0)))
let mos = max(mos, vecmax(vmos(v(xdut.power_down), v(xdut.nbias), 0, 0)))
let mos = max(mos, vecmax(vmos(v(xdut.xbias.lo_sink), v(xdut.nbias), 0, 0)))
let mos = max(mos, vecmax(vmos(v(xdut.xbias.lo_cascode), v(xdut.cas_g), v(xdut.xbias.lo_sink), 0)))
let mos = max(mos, vecmax(vmos(v(xdut.xbias.lo_follower_sink), v(xdut.nbias), 0, 0)))
let mos = max(mos, vecmax(vmos(v(xdut.xbias.lo_gate), v(xdut.xbias.lo_gate), v(xdut.xbias.lo_input_source), v(xdut.xbias.lo_output_source))))
let mos = max(mos, vecmax(vmos(v(xdut.xbias.lo_top), v(xdut.xbias.lo_gate), v(xdut.xbias.lo_output_source), v(xdut.xbias.lo_output_source))))
let vmos_max_v = mos

print vce_max_v vmos_max_v cas_g_v iref_dc_v rf_p_dc_v rf_n_dc_v lo_p_dc_v lo_n_dc_v if_p_dc_v if_n_dc_v
.endc
.end
