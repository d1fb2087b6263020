* zinshm gain bench, RF 57 to 66 GHz, IF 2 GHz
.include network.spice
.include routes.spice
.include testbench.spice
.include tones.spice
.include ../cells/zinshm.spice

.control
save v(ifl_p) v(ifl_n)
* Run LO 27.5 and 30.5 GHz for 6 ns, because only 2 ns windows hold whole periods of every tone.

alterparam frf = 57e9
alterparam flo = 27.5e9
reset
tran 0.25p 6n 0 0.25p
write gain57.raw v(ifl_p) v(ifl_n)
echo "gain57.raw frf=$&frf flo=$&flo prf=$&prf plo=$&plo" > records.txt

alterparam frf = 60e9
alterparam flo = 29e9
reset
tran 0.25p 4n 0 0.25p
write gain60.raw v(ifl_p) v(ifl_n)
echo "gain60.raw frf=$&frf flo=$&flo prf=$&prf plo=$&plo" >> records.txt

alterparam frf = 63e9
alterparam flo = 30.5e9
reset
tran 0.25p 6n 0 0.25p
write gain63.raw v(ifl_p) v(ifl_n)
echo "gain63.raw frf=$&frf flo=$&flo prf=$&prf plo=$&plo" >> records.txt

alterparam frf = 66e9
alterparam flo = 32e9
reset
tran 0.25p 4n 0 0.25p
write gain66.raw v(ifl_p) v(ifl_n)
echo "gain66.raw frf=$&frf flo=$&flo prf=$&prf plo=$&plo" >> records.txt
.endc
.end
