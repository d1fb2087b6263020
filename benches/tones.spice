* zinshm bench tones

* RF and LO sources, their amplitudes set by available power from 50 ohm
* The AC magnitude of Vrf only makes it the input of the noise bench.
.param frf=60e9 flo=29e9 prf=-30 plo=5
.csparam frf={frf}
.csparam flo={flo}
.csparam prf={prf}
.csparam plo={plo}
Vrf rf_src 0 dc 0 ac 1 sin(0 {sqrt(0.4*10**(prf/10))} {frf})
Vlo lo_src 0 dc 0 sin(0 {sqrt(0.4*10**(plo/10))} {flo})
