* zinshm RF sweep point, LO tuned to hold IF 2 GHz
.include network.spice
.include routes.spice
.include testbench.spice
.include tones.spice
.include ../cells/zinshm.spice

.control
save v(ifl_p) v(ifl_n)

* tune the LO
let tuned = (frf - 2e9) / 2
alterparam flo = $&tuned
reset

* Run 6 ns, because with the LO at a half-GHz step only 2 ns windows hold whole periods of every tone.
tran 0.25p 6n 0 0.25p
write rf.raw v(ifl_p) v(ifl_n)
echo "rf.raw frf=$&frf flo=$&flo prf=$&prf plo=$&plo" > records.txt
.endc
.end
