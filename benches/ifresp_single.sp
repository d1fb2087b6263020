* zinshm IF response, one RF tone a run, LO 29 GHz, IF 1 to 7 GHz
.include network.spice
.include routes.spice
.include testbench.spice
.include tones.spice
.include ../cells/zinshm.spice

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
