* zinshm IF response bench, LO 29 GHz, IF 1 to 7 GHz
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

* step the RF with the LO held at 29 GHz
foreach rf 59e9 60e9 61e9 62e9 63e9 64e9 65e9
  alterparam frf = $rf
  reset
  tran 0.25p 4n 0 0.25p
  write ifresp{$rf}.raw v(ifl_p) v(ifl_n)
  echo "ifresp{$rf}.raw frf=$&frf flo=$&flo prf=$&prf plo=$&plo" >> records.txt
end
.endc
.end
