* zinshm compression bench, RF 60 GHz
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
echo "" > records.txt

* step the available RF power
foreach power -40 -24 -20 -18 -16 -14 -12 -10 -8
  alterparam prf = $power
  reset
  tran 0.25p 4n 0 0.25p
  write comp{$power}.raw v(ifl_p) v(ifl_n)
  echo "comp{$power}.raw frf=$&frf flo=$&flo prf=$&prf plo=$&plo" >> records.txt
end
.endc
.end
