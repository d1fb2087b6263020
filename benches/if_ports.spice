* zinshm IF port probes

* Two copies of the mixer, each with one IF pin cut from its load and fed by an AC current probe,
* and the other pin loaded as in every bench. The RF and LO networks end in 50 ohm.

* copy probed at pin p
Xref_ifp vcc iref_ifp iref_source
Rrf_ifp rf_src_ifp 0 50
Xrfnet_ifp rf_src_ifp rf_p_ifp rf_n_ifp 0 rf_network
Rlo_ifp lo_src_ifp 0 50
Xlonet_ifp lo_src_ifp lo_p_ifp lo_n_ifp 0 lo_network
Xroutes_ifp rf_p_ifp rf_n_ifp rf_base_p_ifp rf_base_n_ifp lo_p_ifp lo_n_ifp lo_base_p_ifp lo_base_n_ifp zinshm_routes
Xdut_ifp vcc 0 iref_ifp lo_base_p_ifp lo_base_n_ifp rf_base_p_ifp rf_base_n_ifp probe_p if_n_ifp zinshm
Cblock_ifp if_n_ifp ifl_n_ifp 10p
Rload_ifp ifl_n_ifp 0 50
Iif_p 0 probe_p dc 0 ac 1

* copy probed at pin n
Xref_ifn vcc iref_ifn iref_source
Rrf_ifn rf_src_ifn 0 50
Xrfnet_ifn rf_src_ifn rf_p_ifn rf_n_ifn 0 rf_network
Rlo_ifn lo_src_ifn 0 50
Xlonet_ifn lo_src_ifn lo_p_ifn lo_n_ifn 0 lo_network
Xroutes_ifn rf_p_ifn rf_n_ifn rf_base_p_ifn rf_base_n_ifn lo_p_ifn lo_n_ifn lo_base_p_ifn lo_base_n_ifn zinshm_routes
Xdut_ifn vcc 0 iref_ifn lo_base_p_ifn lo_base_n_ifn rf_base_p_ifn rf_base_n_ifn if_p_ifn probe_n zinshm
Cblock_ifn if_p_ifn ifl_p_ifn 10p
Rload_ifn ifl_p_ifn 0 50
Iif_n 0 probe_n dc 0 ac 1
