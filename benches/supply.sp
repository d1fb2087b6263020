* zinshm supply bench, LO switched from off to +5 dBm, then RF at the top drive
.include network.spice
.include routes.spice
.include testbench.spice
.include ../cells/zinshm.spice

* LO at 29 GHz: off to 1 ns, then straight to +5 dBm with a 100 ps ramp
* The envelopes end in a far point because pwl() in a B source extrapolates past its last one.
.param flo=29e9 frf=60e9
.param alo5={sqrt(0.4*10**(5/10))} arf={sqrt(0.4*10**(-8/10))}
Blo lo_src 0 V = pwl(time, 0, 0, 1n, 0, 1.1n, {alo5}, 1, {alo5}) * sin(2*pi*{flo}*time)
Brf rf_src 0 V = pwl(time, 0, 0, 4n, 0, 4.1n, {arf}, 1, {arf}) * sin(2*pi*{frf}*time)

.control
define vmos(d, g, s, b) max(max(abs(d - s), abs(g - s)), max(abs(g - d), abs(g - b)))
save vcc vvcc#branch lo_base_p lo_base_n xdut.x xdut.c_p xdut.c_n xdut.nbias xdut.cas_g xdut.rf_bias xdut.lo_bias
+ xdut.xdoubler.e xdut.xrfpair.ep xdut.xrfpair.en
+ xdut.xifbuf.col xdut.xifbuf.e_p xdut.xifbuf.e_n xdut.xifbuf.d_p xdut.xifbuf.d_n xdut.xifbuf.s_p xdut.xifbuf.s_n
+ xdut.xifbuf.e1_p xdut.xifbuf.e1_n xdut.xifbuf.d1_p xdut.xifbuf.d1_n xdut.xifbuf.s1_p xdut.xifbuf.s1_n
+ xdut.xbias.half xdut.xbias.lo_top xdut.xbias.lo_mid xdut.xbias.lo_foot xdut.xbias.lo_collector
+ xdut.xbias.lo_sink xdut.xbias.lo_cascode xdut.xbias.lo_gate xdut.xbias.lo_follower_sink
+ xdut.xbias.lo_input_source xdut.xbias.lo_output_source xdut.xbias.lo_feed
+ xdut.power_down xdut.xbias.lo_floor xdut.xifbuf.sink_gate
tran 0.25p 5.5n 0 0.25p

* power with the LO at +5 dBm, over 29 whole LO periods
meas tran supply_current avg vvcc#branch from=3n to=4n
let pdc_mw = -supply_current * v(vcc)[0] * 1000

* HBT collector-emitter voltages from t = 0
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

* doubler base above its collector (node x), from t = 0
* The LO swing is bounded by this forward bias, which grows as the doubler nears saturation.
let doubler_vbc_max_v = max(vecmax(v(lo_base_p) - v(xdut.x)), vecmax(v(lo_base_n) - v(xdut.x)))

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

print pdc_mw vce_max_v vmos_max_v doubler_vbc_max_v
.endc
.end
