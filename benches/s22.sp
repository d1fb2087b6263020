* zinshm IF output reflection, 1 to 7 GHz
.include network.spice
.include routes.spice
.include if_ports.spice
.include ../cells/zinshm.spice

Vvcc vcc 0 {vdd}

.control
ac lin 61 1e9 7e9
let s22_p = mag((v(probe_p) - 50)/(v(probe_p) + 50))
let s22_n = mag((v(probe_n) - 50)/(v(probe_n) + 50))
let s22_p_db = 20*log10(vecmax(s22_p))
let s22_n_db = 20*log10(vecmax(s22_n))
let s22_max_db = s22_p_db
if s22_n_db > s22_max_db
  let s22_max_db = s22_n_db
end
print s22_p_db s22_n_db s22_max_db
.endc
.end
