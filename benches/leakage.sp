* zinshm 2LO leakage bench, LO 29 GHz at +5 dBm, RF port terminated
.include network.spice
.include routes.spice
.include testbench.spice
.include ../cells/zinshm.spice

* LO alone, the RF source held at zero into its 50 ohm
.param flo=29e9 plo=5
.csparam flo={flo}
.csparam plo={plo}
Vrf rf_src 0 dc 0
Vlo lo_src 0 dc 0 sin(0 {sqrt(0.4*10**(plo/10))} {flo})

.control
save v(rf_p) v(rf_n) i(vrfp) i(vrfn)
tran 0.25p 4n 0 0.25p
write lo2.raw v(rf_p) v(rf_n) i(vrfp) i(vrfn)
echo "lo2.raw flo=$&flo plo=$&plo" > records.txt
.endc
.end
