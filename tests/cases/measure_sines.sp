Sine sources into resistors for the raw file reader

* each IF pin sits on three 50 ohm resistors, so it carries a third of each source
Vsp sp 0 SIN(0 60m 2e9 0 0 30)
Vsn sn 0 SIN(0 30m 2e9 0 0 210)
Vlo spl sp SIN(0 90m 29e9)
Vcm cm 0 PULSE(0 0.3 0.1n 2p 2p 0.2n 0.5n)
R1 spl ifl_p 50
R2 cm ifl_p 50
R3 ifl_p probe 50
Vprobe probe 0 0
R4 sn ifl_n 50
R5 cm ifl_n 50
R6 ifl_n 0 50

.control
set num_threads=1
tran 0.25p 4n 0 0.25p
write sines.raw v(ifl_p) v(ifl_n) i(vprobe)
set filetype=ascii
write sines_ascii.raw v(ifl_p) v(ifl_n) i(vprobe)
.endc

.end
