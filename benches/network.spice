* zinshm bench networks

* RF input: balun, series line, shunt coil
* Every coil has Q = 10 at the band centre (61.5 GHz) as a series resistance. The balun's primary is
* small on purpose, because its magnetizing inductance tunes out the pins' capacitance. The network
* was tuned to the extracted core with its in-cell routes for the highest worst-case gain over RF 57
* to 66 GHz and IF 1 to 7 GHz at slow_hot_fast_rc, with the IF droop at slow_hot and slow_cold held
* under 1.93 dB. The routes carry most of the series inductance, so the line is short.
.subckt rf_network src rf_p rf_n gnd
Lpri src pri 52.2p
Rpri pri gnd 2.02
Lsec sec_p sec_mid 88p
Rsec sec_mid sec_n 3.4
Kbal Lpri Lsec 0.8
Cline1 sec_p gnd 1.3f
Lline1 sec_p line_p 2.15p
Rline1 line_p rf_p 0.0831
Cline2 rf_p gnd 1.3f
Cline3 sec_n gnd 1.3f
Lline2 sec_n line_n 2.15p
Rline2 line_n rf_n 0.0831
Cline4 rf_n gnd 1.3f
Lshunt rf_p shunt_mid 1.14n
Rshunt shunt_mid rf_n 44.1
.ends rf_network

* LO input: balun, series line, shunt coil
* Q = 10 at 29.75 GHz. The core ends the LO in 458 ohm, so the balun steps 50 ohm up to that.
.subckt lo_network src lo_p lo_n gnd
Lpri src pri 300p
Rpri pri gnd 5.61
Lsec sec_p sec_mid 3n
Rsec sec_mid sec_n 56.1
Kbal Lpri Lsec 0.8
Cline1 sec_p gnd 9.3f
Lline1 sec_p line_p 46.7p
Rline1 line_p lo_p 0.87
Cline2 lo_p gnd 9.3f
Cline3 sec_n gnd 9.3f
Lline2 sec_n line_n 46.7p
Rline2 line_n lo_n 0.87
Cline4 lo_n gnd 9.3f
Lshunt lo_p shunt_mid 2n
Rshunt shunt_mid lo_n 37.4
.ends lo_network

* IF loads, 50 ohm a side through DC blocks
.subckt if_load if_p if_n ifl_p ifl_n gnd
Cblock1 if_p ifl_p 10p
Rload1 ifl_p gnd 50
Cblock2 if_n ifl_n 10p
Rload2 ifl_n gnd 50
.ends if_load

* reference current, 100 uA from vcc
.subckt iref_source vcc iref
Iref vcc iref dc 100u
Rref vcc iref 1meg
.ends iref_source
