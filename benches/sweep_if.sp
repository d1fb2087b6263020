* zinshm multi-tone IF sweep, 13 RF tones a run, LO 29 GHz at +5 dBm
.include network.spice
.include routes.spice
.include testbench.spice
.include ../cells/zinshm.spice

* drive
* Groups 1, 2 and 3 put the IF lines at 0.5 to 3.5, 3.75 to 6.75 and 7 to 10 GHz, 0.25 GHz apart.
.param flo=29e9 plo=5 prf=-40 group=1
.param spacing=0.25e9
.param first={2*flo + 0.5e9 + 13*spacing*(group - 1)}
.param amplitude={sqrt(0.4*10**(prf/10))}
.csparam flo={flo}
.csparam plo={plo}
.csparam prf={prf}
.csparam group={group}
.csparam first={first}
.csparam spacing={spacing}
Vlo lo_src 0 dc 0 sin(0 {sqrt(0.4*10**(plo/10))} {flo})

* RF tones in series from one 50 ohm source
* Schroeder phases (180 k^2 / 13 degrees) keep the crest factor of the sum low, so the peaks of
* the drive stay well below the compression point.
Vrf0 rf_src rf_tone1 dc 0 sin(0 {amplitude} {first} 0 0 0)
Vrf1 rf_tone1 rf_tone2 dc 0 sin(0 {amplitude} {first + 1*spacing} 0 0 {180*1/13})
Vrf2 rf_tone2 rf_tone3 dc 0 sin(0 {amplitude} {first + 2*spacing} 0 0 {180*4/13})
Vrf3 rf_tone3 rf_tone4 dc 0 sin(0 {amplitude} {first + 3*spacing} 0 0 {180*9/13})
Vrf4 rf_tone4 rf_tone5 dc 0 sin(0 {amplitude} {first + 4*spacing} 0 0 {180*16/13})
Vrf5 rf_tone5 rf_tone6 dc 0 sin(0 {amplitude} {first + 5*spacing} 0 0 {180*25/13})
Vrf6 rf_tone6 rf_tone7 dc 0 sin(0 {amplitude} {first + 6*spacing} 0 0 {180*36/13})
Vrf7 rf_tone7 rf_tone8 dc 0 sin(0 {amplitude} {first + 7*spacing} 0 0 {180*49/13})
Vrf8 rf_tone8 rf_tone9 dc 0 sin(0 {amplitude} {first + 8*spacing} 0 0 {180*64/13})
Vrf9 rf_tone9 rf_tone10 dc 0 sin(0 {amplitude} {first + 9*spacing} 0 0 {180*81/13})
Vrf10 rf_tone10 rf_tone11 dc 0 sin(0 {amplitude} {first + 10*spacing} 0 0 {180*100/13})
Vrf11 rf_tone11 rf_tone12 dc 0 sin(0 {amplitude} {first + 11*spacing} 0 0 {180*121/13})
Vrf12 rf_tone12 0 dc 0 sin(0 {amplitude} {first + 12*spacing} 0 0 {180*144/13})

.control
save v(ifl_p) v(ifl_n)

* Run 10 ns, because lines 0.25 GHz apart need 4 ns windows, and the settle check compares two
* of them after 2 ns of settling.
tran 0.25p 10n 0 0.25p
write multitone.raw v(ifl_p) v(ifl_n)

* list one record a tone, all in the same raw file
echo "" > records.txt
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  let frf = first + $k * spacing
  echo "multitone.raw frf=$&frf flo=$&flo prf=$&prf plo=$&plo" >> records.txt
end
.endc
.end
