* zinshm mix bench, RF 60 GHz, LO 29 GHz at +5 dBm
.include network.spice
.include routes.spice
.include testbench.spice
.include tones.spice
.include ../cells/zinshm.spice

.control
save v(ifl_p) v(ifl_n)
tran 0.25p 4n 0 0.25p
write mix.raw v(ifl_p) v(ifl_n)
echo "mix.raw frf=$&frf flo=$&flo prf=$&prf plo=$&plo" > records.txt
.endc
.end
