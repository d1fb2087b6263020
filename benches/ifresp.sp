* zinshm IF response bench, seven RF tones in one run, LO 29 GHz, IF 1 to 7 GHz
.include network.spice
.include routes.spice
.include testbench.spice
.include ../cells/zinshm.spice

* drive
* Seven tones at -40 dBm carry about the power of one at -30 dBm, so the pair stays as far from
* compression as in the single-tone runs. Their third-order products land on other lines, 75 dB
* or more below them.
.param flo=29e9 plo=5 prf=-40
.param amplitude={sqrt(0.4*10**(prf/10))}
.csparam flo={flo}
.csparam plo={plo}
.csparam prf={prf}
Vlo lo_src 0 dc 0 sin(0 {sqrt(0.4*10**(plo/10))} {flo})

* RF tones in series from one 50 ohm source
* Schroeder phases (180 k^2 / 7 degrees) keep the crest factor of the sum low.
Vrf0 rf_src rf_tone1 dc 0 sin(0 {amplitude} 59e9 0 0 0)
Vrf1 rf_tone1 rf_tone2 dc 0 sin(0 {amplitude} 60e9 0 0 {180*1/7})
Vrf2 rf_tone2 rf_tone3 dc 0 sin(0 {amplitude} 61e9 0 0 {180*4/7})
Vrf3 rf_tone3 rf_tone4 dc 0 sin(0 {amplitude} 62e9 0 0 {180*9/7})
Vrf4 rf_tone4 rf_tone5 dc 0 sin(0 {amplitude} 63e9 0 0 {180*16/7})
Vrf5 rf_tone5 rf_tone6 dc 0 sin(0 {amplitude} 64e9 0 0 {180*25/7})
Vrf6 rf_tone6 0 dc 0 sin(0 {amplitude} 65e9 0 0 {180*36/7})

.control
save v(ifl_p) v(ifl_n)
tran 0.25p 4n 0 0.25p
write ifresp.raw v(ifl_p) v(ifl_n)

* list one record a tone, all in the same raw file
echo "" > records.txt
foreach rf 59e9 60e9 61e9 62e9 63e9 64e9 65e9
  echo "ifresp.raw frf=$rf flo=$&flo prf=$&prf plo=$&plo" >> records.txt
end
.endc
.end
