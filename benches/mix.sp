* zinshm mix bench, RF 60 GHz, LO 29 GHz at +5 dBm
.include network.spice
.include testbench.spice
.include ../cells/zinshm.spice

* tones, as available power from 50 ohm
.param frf=60e9 flo=29e9 prf=-30 plo=5
.csparam frf={frf}
.csparam flo={flo}
.csparam prf={prf}
.csparam plo={plo}
Vrf rf_src 0 dc 0 sin(0 {sqrt(0.4*10**(prf/10))} {frf})
Vlo lo_src 0 dc 0 sin(0 {sqrt(0.4*10**(plo/10))} {flo})

.control
save v(ifl_p) v(ifl_n)
tran 0.25p 4n 0 0.25p
write mix.raw v(ifl_p) v(ifl_n)
echo "mix.raw frf=$&frf flo=$&flo prf=$&prf plo=$&plo" > records.txt
.endc
.end
