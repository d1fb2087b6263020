* zinshm compression bench, RF 60 GHz
.include network.spice
.include routes.spice
.include testbench.spice
.include tones.spice
.include ../cells/zinshm.spice

.control
save v(ifl_p) v(ifl_n)
echo "" > records.txt

* step the available RF power
* Each run lasts 5 ns, because near -8 dBm the drive shifts the bias, and 4 ns left the IF power
* drifting by 0.05 dB between the last two windows at slow_cold. The steps reach -4 dBm, because the
* 1 dB point lies above -8 dBm at slow_hot_fast_rc.
foreach power -40 -14 -12 -10 -8 -6 -4
  alterparam prf = $power
  reset
  tran 0.25p 5n 0 0.25p
  write comp{$power}.raw v(ifl_p) v(ifl_n)
  echo "comp{$power}.raw frf=$&frf flo=$&flo prf=$&prf plo=$&plo" >> records.txt
end
.endc
.end
