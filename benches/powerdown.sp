* zinshm power-down bench, the reference pin open, fed by 1 Mohm alone, and switched on after vcc
.include network.spice
.include routes.spice
.include ../cells/zinshm.spice

* vcc from 0 in 100 ns, shared by three copies of the core
* Every copy has its own RF and LO networks and route model, with the LO and RF held at zero, and its
* own IF loads. Only the reference differs.
.param step_time=400n
Vvcc vcc 0 pwl(0 0 100n {vdd})
Vlo lo_src 0 0
Vrf rf_src 0 0

* iref pin open
Rrf_open rf_src rf_in_open 50
Xrfnet_open rf_in_open rf_p_open rf_n_open 0 rf_network
Rlo_open lo_src lo_in_open 50
Xlonet_open lo_in_open lo_p_open lo_n_open 0 lo_network
Xroutes_open rf_p_open rf_n_open rf_base_p_open rf_base_n_open lo_p_open lo_n_open lo_base_p_open lo_base_n_open zinshm_routes
Vsense_open vcc vcc_open 0
Xopen vcc_open 0 iref_open lo_base_p_open lo_base_n_open rf_base_p_open rf_base_n_open if_p_open if_n_open zinshm
Xload_open if_p_open if_n_open ifl_p_open ifl_n_open 0 if_load

* the bench's 1 Mohm alone, its 100 uA source off
Rref_leak vcc iref_leak 1meg
Rrf_leak rf_src rf_in_leak 50
Xrfnet_leak rf_in_leak rf_p_leak rf_n_leak 0 rf_network
Rlo_leak lo_src lo_in_leak 50
Xlonet_leak lo_in_leak lo_p_leak lo_n_leak 0 lo_network
Xroutes_leak rf_p_leak rf_n_leak rf_base_p_leak rf_base_n_leak lo_p_leak lo_n_leak lo_base_p_leak lo_base_n_leak zinshm_routes
Xleak vcc 0 iref_leak lo_base_p_leak lo_base_n_leak rf_base_p_leak rf_base_n_leak if_p_leak if_n_leak zinshm
Xload_leak if_p_leak if_n_leak ifl_p_leak ifl_n_leak 0 if_load

* the 100 uA stepped on in 1 ns once vcc has settled
Iref_late vcc iref_late pwl(0 0 {step_time} 0 {step_time + 1n} 100u)
Rref_late vcc iref_late 1meg
Rrf_late rf_src rf_in_late 50
Xrfnet_late rf_in_late rf_p_late rf_n_late 0 rf_network
Rlo_late lo_src lo_in_late 50
Xlonet_late lo_in_late lo_p_late lo_n_late 0 lo_network
Xroutes_late rf_p_late rf_n_late rf_base_p_late rf_base_n_late lo_p_late lo_n_late lo_base_p_late lo_base_n_late zinshm_routes
Xlate vcc 0 iref_late lo_base_p_late lo_base_n_late rf_base_p_late rf_base_n_late if_p_late if_n_late zinshm
Xload_late if_p_late if_n_late ifl_p_late ifl_n_late 0 if_load

.control
define vmos(d, g, s, b) max(max(abs(d - s), abs(g - s)), max(abs(g - d), abs(g - b)))
save vcc vsense_open#branch xopen.x xopen.c_p xopen.c_n xopen.nbias xopen.cas_g xopen.rf_bias xopen.lo_bias xopen.power_down xopen.xdoubler.e xopen.xrfpair.ep xopen.xrfpair.en
+ xopen.xifbuf.col xopen.xifbuf.e_p xopen.xifbuf.e_n xopen.xifbuf.d_p xopen.xifbuf.d_n xopen.xifbuf.s_p xopen.xifbuf.s_n xopen.xifbuf.sink_gate
+ xopen.xifbuf.e1_p xopen.xifbuf.e1_n xopen.xifbuf.d1_p xopen.xifbuf.d1_n xopen.xifbuf.s1_p xopen.xifbuf.s1_n
+ xopen.xbias.half xopen.xbias.lo_top xopen.xbias.lo_mid xopen.xbias.lo_foot xopen.xbias.lo_collector xopen.xbias.lo_feed xopen.xbias.lo_floor
+ xopen.xbias.lo_sink xopen.xbias.lo_cascode xopen.xbias.lo_gate xopen.xbias.lo_follower_sink xopen.xbias.lo_input_source xopen.xbias.lo_output_source
+ xleak.x xleak.c_p xleak.c_n xleak.nbias xleak.cas_g xleak.rf_bias xleak.lo_bias xleak.power_down xleak.xdoubler.e xleak.xrfpair.ep xleak.xrfpair.en
+ xleak.xifbuf.col xleak.xifbuf.e_p xleak.xifbuf.e_n xleak.xifbuf.d_p xleak.xifbuf.d_n xleak.xifbuf.s_p xleak.xifbuf.s_n xleak.xifbuf.sink_gate
+ xleak.xifbuf.e1_p xleak.xifbuf.e1_n xleak.xifbuf.d1_p xleak.xifbuf.d1_n xleak.xifbuf.s1_p xleak.xifbuf.s1_n
+ xleak.xbias.half xleak.xbias.lo_top xleak.xbias.lo_mid xleak.xbias.lo_foot xleak.xbias.lo_collector xleak.xbias.lo_feed xleak.xbias.lo_floor
+ xleak.xbias.lo_sink xleak.xbias.lo_cascode xleak.xbias.lo_gate xleak.xbias.lo_follower_sink xleak.xbias.lo_input_source xleak.xbias.lo_output_source
+ xlate.x xlate.c_p xlate.c_n xlate.nbias xlate.cas_g xlate.rf_bias xlate.lo_bias xlate.power_down xlate.xdoubler.e xlate.xrfpair.ep xlate.xrfpair.en
+ xlate.xifbuf.col xlate.xifbuf.e_p xlate.xifbuf.e_n xlate.xifbuf.d_p xlate.xifbuf.d_n xlate.xifbuf.s_p xlate.xifbuf.s_n xlate.xifbuf.sink_gate
+ xlate.xifbuf.e1_p xlate.xifbuf.e1_n xlate.xifbuf.d1_p xlate.xifbuf.d1_n xlate.xifbuf.s1_p xlate.xifbuf.s1_n
+ xlate.xbias.half xlate.xbias.lo_top xlate.xbias.lo_mid xlate.xbias.lo_foot xlate.xbias.lo_collector xlate.xbias.lo_feed xlate.xbias.lo_floor
+ xlate.xbias.lo_sink xlate.xbias.lo_cascode xlate.xbias.lo_gate xlate.xbias.lo_follower_sink xlate.xbias.lo_input_source xlate.xbias.lo_output_source
echo "running the three copies"
tran 1n 1.9u 0 2n
let time_end = time[length(time) - 1]
if time_end < 1.899u
  echo "error: transient stopped at $&time_end s"
  quit 1
end

* pin open, HBT collector-emitter and sg13_lv terminal voltages at each time
let vce_open = v(xopen.x) - v(xopen.xdoubler.e)
let vce_open = max(vce_open, v(xopen.c_p) - v(xopen.xrfpair.ep))
let vce_open = max(vce_open, v(xopen.c_n) - v(xopen.xrfpair.en))
let vce_open = max(vce_open, v(xopen.xifbuf.col) - v(xopen.xifbuf.e_p))
let vce_open = max(vce_open, v(xopen.xifbuf.col) - v(xopen.xifbuf.e_n))
let vce_open = max(vce_open, v(xopen.xifbuf.col) - v(xopen.xifbuf.e1_p))
let vce_open = max(vce_open, v(xopen.xifbuf.col) - v(xopen.xifbuf.e1_n))
let vce_open = max(vce_open, v(xopen.rf_bias) - v(xopen.xbias.half))
let vce_open = max(vce_open, v(xopen.xbias.lo_top) - v(xopen.xbias.lo_mid))
let vce_open = max(vce_open, v(xopen.xbias.lo_mid) - v(xopen.xbias.lo_foot))
let vce_open = max(vce_open, v(xopen.xbias.lo_collector) - v(xopen.lo_bias))
let vce_open = max(vce_open, v(vcc) - v(xopen.xbias.lo_feed))
let vce_open = max(vce_open, v(xopen.xbias.lo_gate) - v(xopen.xbias.lo_cascode))
let vce_open = max(vce_open, v(xopen.xbias.lo_floor))
let vce_open = max(vce_open, v(xopen.xifbuf.sink_gate))
let mos_open = vmos(v(xopen.xdoubler.e), v(xopen.nbias), 0, 0)
let mos_open = max(mos_open, vmos(v(xopen.xifbuf.d_p), v(xopen.cas_g), v(xopen.xifbuf.s_p), 0))
let mos_open = max(mos_open, vmos(v(xopen.xifbuf.d_n), v(xopen.cas_g), v(xopen.xifbuf.s_n), 0))
let mos_open = max(mos_open, vmos(v(xopen.xifbuf.s_p), v(xopen.xifbuf.sink_gate), 0, 0))
let mos_open = max(mos_open, vmos(v(xopen.xifbuf.s_n), v(xopen.xifbuf.sink_gate), 0, 0))
let mos_open = max(mos_open, vmos(v(xopen.xifbuf.d1_p), v(xopen.cas_g), v(xopen.xifbuf.s1_p), 0))
let mos_open = max(mos_open, vmos(v(xopen.xifbuf.d1_n), v(xopen.cas_g), v(xopen.xifbuf.s1_n), 0))
let mos_open = max(mos_open, vmos(v(xopen.xifbuf.s1_p), v(xopen.xifbuf.sink_gate), 0, 0))
let mos_open = max(mos_open, vmos(v(xopen.xifbuf.s1_n), v(xopen.xifbuf.sink_gate), 0, 0))
let mos_open = max(mos_open, vmos(v(xopen.nbias), v(xopen.nbias), 0, 0))
let mos_open = max(mos_open, vmos(0, v(xopen.nbias), 0, 0))
let mos_open = max(mos_open, vmos(v(xopen.power_down), v(xopen.nbias), 0, 0))
let mos_open = max(mos_open, vmos(v(xopen.xbias.lo_sink), v(xopen.nbias), 0, 0))
let mos_open = max(mos_open, vmos(v(xopen.xbias.lo_cascode), v(xopen.cas_g), v(xopen.xbias.lo_sink), 0))
let mos_open = max(mos_open, vmos(v(xopen.xbias.lo_follower_sink), v(xopen.nbias), 0, 0))
let mos_open = max(mos_open, vmos(v(xopen.xbias.lo_gate), v(xopen.xbias.lo_gate), v(xopen.xbias.lo_input_source), v(xopen.xbias.lo_output_source)))
let mos_open = max(mos_open, vmos(v(xopen.xbias.lo_top), v(xopen.xbias.lo_gate), v(xopen.xbias.lo_output_source), v(xopen.xbias.lo_output_source)))

* 1 Mohm alone, HBT collector-emitter and sg13_lv terminal voltages at each time
let vce_leak = v(xleak.x) - v(xleak.xdoubler.e)
let vce_leak = max(vce_leak, v(xleak.c_p) - v(xleak.xrfpair.ep))
let vce_leak = max(vce_leak, v(xleak.c_n) - v(xleak.xrfpair.en))
let vce_leak = max(vce_leak, v(xleak.xifbuf.col) - v(xleak.xifbuf.e_p))
let vce_leak = max(vce_leak, v(xleak.xifbuf.col) - v(xleak.xifbuf.e_n))
let vce_leak = max(vce_leak, v(xleak.xifbuf.col) - v(xleak.xifbuf.e1_p))
let vce_leak = max(vce_leak, v(xleak.xifbuf.col) - v(xleak.xifbuf.e1_n))
let vce_leak = max(vce_leak, v(xleak.rf_bias) - v(xleak.xbias.half))
let vce_leak = max(vce_leak, v(xleak.xbias.lo_top) - v(xleak.xbias.lo_mid))
let vce_leak = max(vce_leak, v(xleak.xbias.lo_mid) - v(xleak.xbias.lo_foot))
let vce_leak = max(vce_leak, v(xleak.xbias.lo_collector) - v(xleak.lo_bias))
let vce_leak = max(vce_leak, v(vcc) - v(xleak.xbias.lo_feed))
let vce_leak = max(vce_leak, v(xleak.xbias.lo_gate) - v(xleak.xbias.lo_cascode))
let vce_leak = max(vce_leak, v(xleak.xbias.lo_floor))
let vce_leak = max(vce_leak, v(xleak.xifbuf.sink_gate))
let mos_leak = vmos(v(xleak.xdoubler.e), v(xleak.nbias), 0, 0)
let mos_leak = max(mos_leak, vmos(v(xleak.xifbuf.d_p), v(xleak.cas_g), v(xleak.xifbuf.s_p), 0))
let mos_leak = max(mos_leak, vmos(v(xleak.xifbuf.d_n), v(xleak.cas_g), v(xleak.xifbuf.s_n), 0))
let mos_leak = max(mos_leak, vmos(v(xleak.xifbuf.s_p), v(xleak.xifbuf.sink_gate), 0, 0))
let mos_leak = max(mos_leak, vmos(v(xleak.xifbuf.s_n), v(xleak.xifbuf.sink_gate), 0, 0))
let mos_leak = max(mos_leak, vmos(v(xleak.xifbuf.d1_p), v(xleak.cas_g), v(xleak.xifbuf.s1_p), 0))
let mos_leak = max(mos_leak, vmos(v(xleak.xifbuf.d1_n), v(xleak.cas_g), v(xleak.xifbuf.s1_n), 0))
let mos_leak = max(mos_leak, vmos(v(xleak.xifbuf.s1_p), v(xleak.xifbuf.sink_gate), 0, 0))
let mos_leak = max(mos_leak, vmos(v(xleak.xifbuf.s1_n), v(xleak.xifbuf.sink_gate), 0, 0))
let mos_leak = max(mos_leak, vmos(v(xleak.nbias), v(xleak.nbias), 0, 0))
let mos_leak = max(mos_leak, vmos(0, v(xleak.nbias), 0, 0))
let mos_leak = max(mos_leak, vmos(v(xleak.power_down), v(xleak.nbias), 0, 0))
let mos_leak = max(mos_leak, vmos(v(xleak.xbias.lo_sink), v(xleak.nbias), 0, 0))
let mos_leak = max(mos_leak, vmos(v(xleak.xbias.lo_cascode), v(xleak.cas_g), v(xleak.xbias.lo_sink), 0))
let mos_leak = max(mos_leak, vmos(v(xleak.xbias.lo_follower_sink), v(xleak.nbias), 0, 0))
let mos_leak = max(mos_leak, vmos(v(xleak.xbias.lo_gate), v(xleak.xbias.lo_gate), v(xleak.xbias.lo_input_source), v(xleak.xbias.lo_output_source)))
let mos_leak = max(mos_leak, vmos(v(xleak.xbias.lo_top), v(xleak.xbias.lo_gate), v(xleak.xbias.lo_output_source), v(xleak.xbias.lo_output_source)))

* reference stepped on after vcc, HBT collector-emitter and sg13_lv terminal voltages at each time
let vce_late = v(xlate.x) - v(xlate.xdoubler.e)
let vce_late = max(vce_late, v(xlate.c_p) - v(xlate.xrfpair.ep))
let vce_late = max(vce_late, v(xlate.c_n) - v(xlate.xrfpair.en))
let vce_late = max(vce_late, v(xlate.xifbuf.col) - v(xlate.xifbuf.e_p))
let vce_late = max(vce_late, v(xlate.xifbuf.col) - v(xlate.xifbuf.e_n))
let vce_late = max(vce_late, v(xlate.xifbuf.col) - v(xlate.xifbuf.e1_p))
let vce_late = max(vce_late, v(xlate.xifbuf.col) - v(xlate.xifbuf.e1_n))
let vce_late = max(vce_late, v(xlate.rf_bias) - v(xlate.xbias.half))
let vce_late = max(vce_late, v(xlate.xbias.lo_top) - v(xlate.xbias.lo_mid))
let vce_late = max(vce_late, v(xlate.xbias.lo_mid) - v(xlate.xbias.lo_foot))
let vce_late = max(vce_late, v(xlate.xbias.lo_collector) - v(xlate.lo_bias))
let vce_late = max(vce_late, v(vcc) - v(xlate.xbias.lo_feed))
let vce_late = max(vce_late, v(xlate.xbias.lo_gate) - v(xlate.xbias.lo_cascode))
let vce_late = max(vce_late, v(xlate.xbias.lo_floor))
let vce_late = max(vce_late, v(xlate.xifbuf.sink_gate))
let mos_late = vmos(v(xlate.xdoubler.e), v(xlate.nbias), 0, 0)
let mos_late = max(mos_late, vmos(v(xlate.xifbuf.d_p), v(xlate.cas_g), v(xlate.xifbuf.s_p), 0))
let mos_late = max(mos_late, vmos(v(xlate.xifbuf.d_n), v(xlate.cas_g), v(xlate.xifbuf.s_n), 0))
let mos_late = max(mos_late, vmos(v(xlate.xifbuf.s_p), v(xlate.xifbuf.sink_gate), 0, 0))
let mos_late = max(mos_late, vmos(v(xlate.xifbuf.s_n), v(xlate.xifbuf.sink_gate), 0, 0))
let mos_late = max(mos_late, vmos(v(xlate.xifbuf.d1_p), v(xlate.cas_g), v(xlate.xifbuf.s1_p), 0))
let mos_late = max(mos_late, vmos(v(xlate.xifbuf.d1_n), v(xlate.cas_g), v(xlate.xifbuf.s1_n), 0))
let mos_late = max(mos_late, vmos(v(xlate.xifbuf.s1_p), v(xlate.xifbuf.sink_gate), 0, 0))
let mos_late = max(mos_late, vmos(v(xlate.xifbuf.s1_n), v(xlate.xifbuf.sink_gate), 0, 0))
let mos_late = max(mos_late, vmos(v(xlate.nbias), v(xlate.nbias), 0, 0))
let mos_late = max(mos_late, vmos(0, v(xlate.nbias), 0, 0))
let mos_late = max(mos_late, vmos(v(xlate.power_down), v(xlate.nbias), 0, 0))
let mos_late = max(mos_late, vmos(v(xlate.xbias.lo_sink), v(xlate.nbias), 0, 0))
let mos_late = max(mos_late, vmos(v(xlate.xbias.lo_cascode), v(xlate.cas_g), v(xlate.xbias.lo_sink), 0))
let mos_late = max(mos_late, vmos(v(xlate.xbias.lo_follower_sink), v(xlate.nbias), 0, 0))
let mos_late = max(mos_late, vmos(v(xlate.xbias.lo_gate), v(xlate.xbias.lo_gate), v(xlate.xbias.lo_input_source), v(xlate.xbias.lo_output_source)))
let mos_late = max(mos_late, vmos(v(xlate.xbias.lo_top), v(xlate.xbias.lo_gate), v(xlate.xbias.lo_output_source), v(xlate.xbias.lo_output_source)))

* check that every copy has settled before the step and at the end
* A figure read from t = 0 must not miss a maximum still to come, so the voltages above and the bias
* nodes of each copy must be flat to 1 mV over the last 100 ns before step_time and the last 200 ns.
echo "checking that the copies have settled"
let before = (time ge 300n) * (time le 400n)
let after = time ge 1.7u
foreach vector vce_open mos_open vce_leak mos_leak vce_late mos_late
+ v(xopen.nbias) v(xopen.power_down) v(xopen.lo_bias) v(xopen.x) v(xopen.xdoubler.e) v(xopen.xbias.lo_top) v(xopen.xifbuf.s1_p) v(xopen.xifbuf.s_p)
+ v(xleak.nbias) v(xleak.power_down) v(xleak.lo_bias) v(xleak.x) v(xleak.xdoubler.e) v(xleak.xbias.lo_top) v(xleak.xifbuf.s1_p) v(xleak.xifbuf.s_p)
+ v(xlate.nbias) v(xlate.power_down) v(xlate.lo_bias) v(xlate.x) v(xlate.xdoubler.e) v(xlate.xbias.lo_top) v(xlate.xifbuf.s1_p) v(xlate.xifbuf.s_p)
  foreach window before after
    let spread = vecmax($vector * $window - 1e9 * (1 - $window)) - vecmin($vector * $window + 1e9 * (1 - $window))
    if spread > 1m
      echo "error: $vector still moves in the window $window"
      quit 1
    end
  end
end

echo "reading device voltages"
let vce_open_v = vecmax(vce_open)
let vmos_open_v = vecmax(mos_open)
let vce_leak_v = vecmax(vce_leak)
let vmos_leak_v = vecmax(mos_leak)
let vce_late_v = vecmax(vce_late)
let vmos_late_v = vecmax(mos_late)
print vce_open_v vmos_open_v vce_leak_v vmos_leak_v vce_late_v vmos_late_v

* supply current with the pin open, over the last 200 ns
let idle_open_ma = 1000 * mean(vsense_open#branch * after) / mean(after)
print idle_open_ma
.endc
.end
