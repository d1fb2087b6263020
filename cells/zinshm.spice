* zinshm sub-harmonic mixer

.subckt zinshm vcc gnd iref lo_p lo_n rf_p rf_n if_p if_n
Xbias vcc gnd iref nbias cas_g rf_bias lo_bias power_down zinshm_bias
Xdoubler lo_p lo_n x nbias lo_bias gnd zinshm_doubler
Xrfpair vcc rf_p rf_n c_p c_n x rf_bias gnd zinshm_rfpair
Xifbuf vcc c_p c_n if_p if_n nbias cas_g power_down gnd zinshm_ifbuf
.ends zinshm
