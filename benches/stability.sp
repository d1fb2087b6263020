* zinshm stability bench, port reflections from 1 to 200 GHz
.include network.spice
.include routes.spice
.include if_ports.spice
.include ../cells/zinshm.spice

* Copies of the mixer share the supply. In each copy one port is cut from its bench network and fed
* by AC current probes instead, so its reflection is the core's own. The other ports keep their
* networks, terminated in 50 ohm. The two IF copies come from if_ports.spice.
Vvcc vcc 0 {vdd}

* copy at the RF port
Xref1 vcc iref1 iref_source
Rlo1 lo_src1 0 50
Xlonet1 lo_src1 lo_p1 lo_n1 0 lo_network
Xroutes1 rf_p1 rf_n1 rf_base_p1 rf_base_n1 lo_p1 lo_n1 lo_base_p1 lo_base_n1 zinshm_routes
Xdut1 vcc 0 iref1 lo_base_p1 lo_base_n1 rf_base_p1 rf_base_n1 if_p1 if_n1 zinshm
Xload1 if_p1 if_n1 ifl_p1 ifl_n1 0 if_load
Irf_p 0 rf_p1 dc 0 ac 1
Irf_n 0 rf_n1 dc 0 ac 1

* copy at the LO port
Xref2 vcc iref2 iref_source
Rrf2 rf_src2 0 50
Xrfnet2 rf_src2 rf_p2 rf_n2 0 rf_network
Xroutes2 rf_p2 rf_n2 rf_base_p2 rf_base_n2 lo_p2 lo_n2 lo_base_p2 lo_base_n2 zinshm_routes
Xdut2 vcc 0 iref2 lo_base_p2 lo_base_n2 rf_base_p2 rf_base_n2 if_p2 if_n2 zinshm
Xload2 if_p2 if_n2 ifl_p2 ifl_n2 0 if_load
Ilo_p 0 lo_p2 dc 0 ac 1
Ilo_n 0 lo_n2 dc 0 ac 1

.control
* differential drive at RF and LO, both IF pins
alter irf_n ac = -1
alter ilo_n ac = -1
ac dec 40 1e9 200e9
let z = v(rf_p1) - v(rf_n1)
let gamma_rf_diff = mag((z - 100)/(z + 100))
let z = v(lo_p2) - v(lo_n2)
let gamma_lo_diff = mag((z - 100)/(z + 100))
let z = v(probe_p)
let gamma_if_p = mag((z - 50)/(z + 50))

* common-mode drive at RF and LO
alter irf_n ac = 1
alter ilo_n ac = 1
ac dec 40 1e9 200e9
let z = (v(rf_p1) + v(rf_n1))/4
let gamma_rf_cm = mag((z - 25)/(z + 25))
let z = (v(lo_p2) + v(lo_n2))/4
let gamma_lo_cm = mag((z - 25)/(z + 25))
let z = v(probe_n)
let gamma_if_n = mag((z - 50)/(z + 50))

* every port and mode in dB, and the worst
let gamma_rf_diff_db = 20*log10(vecmax(ac1.gamma_rf_diff))
let gamma_lo_diff_db = 20*log10(vecmax(ac1.gamma_lo_diff))
let gamma_if_p_db = 20*log10(vecmax(ac1.gamma_if_p))
let gamma_rf_cm_db = 20*log10(vecmax(gamma_rf_cm))
let gamma_lo_cm_db = 20*log10(vecmax(gamma_lo_cm))
let gamma_if_n_db = 20*log10(vecmax(gamma_if_n))
let gamma_max_db = gamma_rf_diff_db
if gamma_lo_diff_db > gamma_max_db
  let gamma_max_db = gamma_lo_diff_db
end
if gamma_if_p_db > gamma_max_db
  let gamma_max_db = gamma_if_p_db
end
if gamma_rf_cm_db > gamma_max_db
  let gamma_max_db = gamma_rf_cm_db
end
if gamma_lo_cm_db > gamma_max_db
  let gamma_max_db = gamma_lo_cm_db
end
if gamma_if_n_db > gamma_max_db
  let gamma_max_db = gamma_if_n_db
end
print gamma_rf_diff_db gamma_lo_diff_db gamma_if_p_db gamma_rf_cm_db gamma_lo_cm_db gamma_if_n_db gamma_max_db
.endc
.end
