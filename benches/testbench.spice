* zinshm testbench circuit

* supply and reference
Vvcc vcc 0 {vdd}
Xref vcc iref iref_source

* RF network with current probes at the pins
Rrf rf_src rf_in 50
Xrfnet rf_in rf_np rf_nn 0 rf_network
Vrfp rf_np rf_p 0
Vrfn rf_nn rf_n 0

* LO network
Rlo lo_src lo_in 50
Xlonet lo_in lo_p lo_n 0 lo_network

* mixer with its in-cell routes, and IF loads
Xroutes rf_p rf_n rf_base_p rf_base_n lo_p lo_n lo_base_p lo_base_n zinshm_routes
Xdut vcc 0 iref lo_base_p lo_base_n rf_base_p rf_base_n if_p if_n zinshm
Xload if_p if_n ifl_p ifl_n 0 if_load
