* zinshm IF buffer

.subckt zinshm_ifbuf vcc c_p c_n if_p if_n nbias cas_g gnd

* feed both collectors
XRCF vcc col gnd rppd w=20u l=2u b=0 m=1        ; 30 ohm, drops 0.3 V at 10 mA
XCCF col gnd cap_cmim w=40u l=40u m=1           ; 2.4 pF, holds col quiet at IF and 2fLO

* damp the follower inputs
* The sink's drain capacitance, seen through the emitter, makes the follower
* input resistance negative from about 3 to 40 GHz. These stoppers keep the
* real part of the input impedance positive at every corner.
XRBP c_p b_p gnd rppd w=2u l=2.5u b=0 m=1       ; 360 ohm, covers -220 ohm at fast_hot
XRBN c_n b_n gnd rppd w=2u l=2.5u b=0 m=1       ; 360 ohm, covers -220 ohm at fast_hot

* follow c_p and c_n
XQP col b_p e_p gnd npn13G2 Nx=4                ; 5 mA is half the peak-fT current, least input capacitance
XQN col b_n e_n gnd npn13G2 Nx=4                ; 5 mA is half the peak-fT current, least input capacitance

* match the pins to 50 ohm
XRMP e_p if_p gnd rppd w=10u l=0.5u b=0 m=1     ; 20 ohm, with the follower about 35 ohm, S22 near -14 dB, 1 dB more gain than 50 ohm
XRMN e_n if_n gnd rppd w=10u l=0.5u b=0 m=1     ; mirror of XRMP

* drop the cascode drains
* Each cascode drain sits 0.26 V below its emitter so that the cascode VDS
* stays below 1.32 V at fast_hot with swing, while the sink stays saturated
* on the trough at the slow corners.
XRSP e_p d_p gnd rppd w=10u l=1.73u b=0 m=1     ; 52 ohm, 10 um wide for 5 mA DC
XRSN e_n d_n gnd rppd w=10u l=1.73u b=0 m=1     ; 52 ohm, 10 um wide for 5 mA DC

* sink 5 mA per side
XMCP d_p cas_g s_p gnd sg13_lv_nmos w=500u l=0.5u ng=100 as=96.5p ad=95p ps=548.6u pd=538u m=1  ; wide cascode, its 0.5 V VGS gives the sink the reference's VDS
XMCN d_n cas_g s_n gnd sg13_lv_nmos w=500u l=0.5u ng=100 as=96.5p ad=95p ps=548.6u pd=538u m=1  ; wide cascode, its 0.5 V VGS gives the sink the reference's VDS
XMSP s_p nbias gnd gnd sg13_lv_nmos w=500u l=1u ng=100 as=96.5p ad=95p ps=548.6u pd=538u m=1   ; 50 times the 100 uA reference, 5 mA
XMSN s_n nbias gnd gnd sg13_lv_nmos w=500u l=1u ng=100 as=96.5p ad=95p ps=548.6u pd=538u m=1   ; 50 times the 100 uA reference, 5 mA
XCCG cas_g gnd cap_cmim w=20u l=20u m=1         ; 0.6 pF, local decoupling next to the cascodes

.ends zinshm_ifbuf
