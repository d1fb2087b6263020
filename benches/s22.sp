* zinshm IF output reflection, 1 to 7 GHz
.include network.spice
.include ../cells/zinshm.spice

* Two copies of the mixer share the supply. Each has one IF pin cut from its load and fed by an AC
* current probe, and the other pin loaded as in every bench.
Vvcc vcc 0 {vdd}

* copy at pin p
Xref1 vcc iref1 iref_source
Rrf1 rf_src1 0 50
Xrfnet1 rf_src1 rf_p1 rf_n1 0 rf_network
Rlo1 lo_src1 0 50
Xlonet1 lo_src1 lo_p1 lo_n1 0 lo_network
Xdut1 vcc 0 iref1 lo_p1 lo_n1 rf_p1 rf_n1 if_p1 if_n1 zinshm
Cblock1 if_n1 ifl_n1 10p
Rload1 ifl_n1 0 50
Iif_p 0 if_p1 dc 0 ac 1

* copy at pin n
Xref2 vcc iref2 iref_source
Rrf2 rf_src2 0 50
Xrfnet2 rf_src2 rf_p2 rf_n2 0 rf_network
Rlo2 lo_src2 0 50
Xlonet2 lo_src2 lo_p2 lo_n2 0 lo_network
Xdut2 vcc 0 iref2 lo_p2 lo_n2 rf_p2 rf_n2 if_p2 if_n2 zinshm
Cblock2 if_p2 ifl_p2 10p
Rload2 ifl_p2 0 50
Iif_n 0 if_n2 dc 0 ac 1

.control
ac lin 61 1e9 7e9
let s22_p = mag((v(if_p1) - 50)/(v(if_p1) + 50))
let s22_n = mag((v(if_n2) - 50)/(v(if_n2) + 50))
let s22_p_db = 20*log10(vecmax(s22_p))
let s22_n_db = 20*log10(vecmax(s22_n))
let s22_max_db = s22_p_db
if s22_n_db > s22_max_db
  let s22_max_db = s22_n_db
end
print s22_p_db s22_n_db s22_max_db
.endc
.end
