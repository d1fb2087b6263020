* zinshm in-cell RF and LO routes

* The extraction gives no inductance or wire resistance, so each drawn RF and LO route from its pin
* to its base is a series inductance and resistance here, with the mutual inductance between the two
* routes of a pair. layout/zinshm.py writes the values from the drawing. route_scale scales every
* element, for runs with the routes 1.5 times the estimate or nearly gone.
.include ../build/gds/zinshm_routes.spice
.param route_scale=1

.subckt zinshm_routes rf_p rf_n rf_base_p rf_base_n lo_p lo_n lo_base_p lo_base_n
Lrf_p rf_p rf_route_p {route_scale*route_rf_p_l}
Rrf_p rf_route_p rf_base_p {route_scale*route_rf_p_r}
Lrf_n rf_n rf_route_n {route_scale*route_rf_n_l}
Rrf_n rf_route_n rf_base_n {route_scale*route_rf_n_r}
Krf Lrf_p Lrf_n {route_rf_m/sqrt(route_rf_p_l*route_rf_n_l)}
Llo_p lo_p lo_route_p {route_scale*route_lo_p_l}
Rlo_p lo_route_p lo_base_p {route_scale*route_lo_p_r}
Llo_n lo_n lo_route_n {route_scale*route_lo_n_l}
Rlo_n lo_route_n lo_base_n {route_scale*route_lo_n_r}
Klo Llo_p Llo_n {route_lo_m/sqrt(route_lo_p_l*route_lo_n_l)}
.ends zinshm_routes
