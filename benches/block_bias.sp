zinshm bias block bench
.include ../cells/zinshm_bias.spice

.options method=gear reltol=1e-4

* supply and reference
VSUPPLY vcc 0 {vdd}
IREF vcc iref 100u
RREF vcc iref 1meg

X1 vcc 0 iref nbias cas_g rf_bias lo_bias power_down zinshm_bias

* gate loads of the sinks and cascodes
* The cascode channels sit on the sink drains, so this load channel is held at 0.45 V. Its gate then draws the
* tunnelling current of a real cascode rather than that of a gate at the full cas_g.
XLOADN 0 nbias 0 0 sg13_lv_nmos w=1200u l=1u ng=120 as=231p ad=228p ps=1266u pd=1246u m=1
VCASCODE cascode_channel 0 0.45
XLOADC cascode_channel cas_g cascode_channel 0 sg13_lv_nmos w=1000u l=1u ng=100 as=193p ad=190p ps=1059u pd=1038u m=1

* base currents, lo_bias steps at 6 ns and rf_bias at 11 ns
ILO lo_bias 0 pwl(0 10u 6n 10u 6.02n 30u)
IRF rf_bias 0 pwl(0 10u 11n 10u 11.02n 30u)

* VBE of an Nx=8 HBT at 3 mA with VCE near 1 V
IPROBE 0 probe_collector 3m
VSHIFT probe_collector probe_base 0.17
XQPROBE probe_collector probe_base 0 0 npn13G2 Nx=8

.control
save vcc iref nbias cas_g rf_bias lo_bias probe_base vsupply#branch
+ x1.half
+ x1.lo_sink x1.lo_cascode x1.lo_gate x1.lo_top x1.lo_mid x1.lo_foot x1.lo_collector x1.lo_follower_sink
+ x1.lo_input_source x1.lo_output_source x1.lo_feed
+ power_down x1.lo_floor

echo "running transient"
tran 5p 16n
let time_end = time[length(time) - 1]
if time_end < 15.99n
  echo "error: transient stopped at $&time_end s"
  quit 1
end

* A failed meas keeps the value it had, so every result starts unset and is checked before printing.
foreach name nbias_v cas_g_v rf_light lo_light rf_full lo_full vbe_v supply_light supply_full nbias_early cas_g_early rf_early lo_early
  let $name = 1e30
end

* bias before and after the steps
echo "reading bias"
meas tran nbias_v find v(nbias) at=5.9n
meas tran cas_g_v find v(cas_g) at=5.9n
meas tran rf_light find v(rf_bias) at=5.9n
meas tran lo_light find v(lo_bias) at=5.9n
meas tran rf_full find v(rf_bias) at=15.9n
meas tran lo_full find v(lo_bias) at=15.9n
meas tran vbe_v find v(probe_base) at=5.9n
meas tran supply_light avg vsupply#branch from=5n to=5.9n
meas tran supply_full avg vsupply#branch from=15n to=15.9n
let supply_current = max(-supply_light, -supply_full)

* errors against the targets, the larger of light and full load
let rf_target = 0.5 * v(vcc)[0] + vbe_v
let lo_target = vbe_v + 0.3
let rf_error = rf_light - rf_target
if abs(rf_full - rf_target) > abs(rf_error)
  let rf_error = rf_full - rf_target
end
let lo_error = lo_light - lo_target
if abs(lo_full - lo_target) > abs(lo_error)
  let lo_error = lo_full - lo_target
end

* drift before the steps, large if the operating point failed
meas tran nbias_early find v(nbias) at=2n
meas tran cas_g_early find v(cas_g) at=2n
meas tran rf_early find v(rf_bias) at=2n
meas tran lo_early find v(lo_bias) at=2n
let drift = max(abs(nbias_v - nbias_early), abs(cas_g_v - cas_g_early))
let drift = max(drift, max(abs(rf_light - rf_early), abs(lo_light - lo_early)))

* largest HBT collector-emitter voltage over the run
echo "reading device voltages"
let vce = vecmax(v(rf_bias) - v(x1.half))
let vce = max(vce, vecmax(v(x1.lo_top) - v(x1.lo_mid)))
let vce = max(vce, vecmax(v(x1.lo_mid) - v(x1.lo_foot)))
let vce = max(vce, vecmax(v(x1.lo_collector) - v(lo_bias)))
let vce = max(vce, vecmax(v(vcc) - v(x1.lo_feed)))
let vce = max(vce, vecmax(v(x1.lo_gate) - v(x1.lo_cascode)))
let vce = max(vce, vecmax(v(x1.lo_floor)))

* largest sg13_lv voltage between gate, drain, source and bulk over the run
let mos = vecmax(abs(v(nbias)))
let mos = max(mos, vecmax(abs(v(x1.lo_sink))))
let mos = max(mos, vecmax(abs(v(power_down))))
let mos = max(mos, vecmax(abs(v(power_down) - v(nbias))))
let mos = max(mos, vecmax(abs(v(x1.lo_sink) - v(nbias))))
let mos = max(mos, vecmax(abs(v(cas_g))))
let mos = max(mos, vecmax(abs(v(cas_g) - v(x1.lo_sink))))
let mos = max(mos, vecmax(abs(v(cas_g) - v(x1.lo_cascode))))
let mos = max(mos, vecmax(abs(v(x1.lo_cascode) - v(x1.lo_sink))))
let mos = max(mos, vecmax(abs(v(x1.lo_follower_sink))))
let mos = max(mos, vecmax(abs(v(x1.lo_follower_sink) - v(nbias))))
let mos = max(mos, vecmax(abs(v(x1.lo_input_source) - v(x1.lo_gate))))
let mos = max(mos, vecmax(abs(v(x1.lo_output_source) - v(x1.lo_gate))))
let mos = max(mos, vecmax(abs(v(x1.lo_output_source) - v(x1.lo_top))))
let mos = max(mos, vecmax(abs(v(x1.lo_gate) - v(x1.lo_top))))

* settling to 5 mV after each step, worst output
echo "reading settling"
let settle_lo = 0
let settle_rf = 0
let peak_lo = 0
let peak_rf = 0
foreach node nbias cas_g rf_bias lo_bias
  let final_lo = 1e30
  let final_rf = 1e30
  meas tran final_lo avg v($node) from=10n to=10.9n
  meas tran final_rf avg v($node) from=15n to=15.9n
  if abs(final_lo) > 1e29
    echo "error: final value of $node after the lo_bias step failed"
    quit 1
  end
  if abs(final_rf) > 1e29
    echo "error: final value of $node after the rf_bias step failed"
    quit 1
  end
  let after_lo = (time gt 6n) * (time lt 11n)
  let after_rf = time gt 11n
  let error_lo = abs(v($node) - final_lo)
  let error_rf = abs(v($node) - final_rf)
  let settle_lo = max(settle_lo, vecmax(after_lo * (error_lo gt 5m) * (time - 6n)))
  let settle_rf = max(settle_rf, vecmax(after_rf * (error_rf gt 5m) * (time - 11n)))
  let peak_lo = max(peak_lo, vecmax(after_lo * error_lo))
  let peak_rf = max(peak_rf, vecmax(after_rf * error_rf))
end

foreach name nbias_v cas_g_v rf_light lo_light rf_full lo_full vbe_v supply_light supply_full nbias_early cas_g_early rf_early lo_early
  let result = abs($name)
  if result > 1e29
    echo "error: measurement $name failed"
    quit 1
  end
end

echo "nbias = $&nbias_v"
echo "cas_g = $&cas_g_v"
echo "rf_bias = $&rf_light"
echo "rf_bias_loaded = $&rf_full"
echo "rf_bias_target = $&rf_target"
echo "rf_bias_error = $&rf_error"
echo "lo_bias = $&lo_light"
echo "lo_bias_loaded = $&lo_full"
echo "lo_bias_target = $&lo_target"
echo "lo_bias_error = $&lo_error"
echo "vbe = $&vbe_v"
echo "supply_current = $&supply_current"
echo "vce_max = $&vce"
echo "mos_v_max = $&mos"
echo "settle_lo_step = $&settle_lo"
echo "settle_rf_step = $&settle_rf"
echo "step_deviation_lo = $&peak_lo"
echo "step_deviation_rf = $&peak_rf"
echo "drift = $&drift"
.endc
.end
