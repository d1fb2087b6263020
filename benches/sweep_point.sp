* zinshm sweep point, one RF tone for 5 ns
.include network.spice
.include routes.spice
.include testbench.spice
.include tones.spice
.include ../cells/zinshm.spice

.control
save v(ifl_p) v(ifl_n)

* Run 5 ns as the compression bench does, because high RF or LO drive shifts the bias slowly.
tran 0.25p 5n 0 0.25p
write point.raw v(ifl_p) v(ifl_n)
echo "point.raw frf=$&frf flo=$&flo prf=$&prf plo=$&plo" > records.txt
.endc
.end
