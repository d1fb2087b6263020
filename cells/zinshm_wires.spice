* zinshm estimated wire loads

* Each is an estimate of the drawn wire to gnd, for the schematic only. The subcircuit is taken out
* of zinshm once the core is drawn, because the extraction then gives these loads.
.subckt zinshm_wires rf_p rf_n lo_p lo_n x c_p c_n if_p if_n gnd
Crf_p rf_p gnd 8f     ; pin to base, 20 um
Crf_n rf_n gnd 8f
Clo_p lo_p gnd 8f     ; pin to base, 20 um
Clo_n lo_n gnd 8f
Cx x gnd 10f          ; doubler collectors to both emitter resistors
Cc_p c_p gnd 10f      ; collector, load and follower base
Cc_n c_n gnd 10f
Cif_p if_p gnd 10f    ; back-match to pin
Cif_n if_n gnd 10f
.ends zinshm_wires
