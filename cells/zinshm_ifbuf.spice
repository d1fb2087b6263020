* zinshm IF buffer

.subckt zinshm_ifbuf vcc c_p c_n if_p if_n nbias cas_g power_down gnd

* feed all four collectors
* The drop leaves room for c_p and c_n to dip when the LO starts, since col is held by its
* decoupling and does not follow them.
XRCF vcc col gnd rppd w=30u l=6.3u b=0 m=1      ; 58 ohm, drops about 0.72 V at 12.5 mA
XCCF col gnd cap_cmim w=40u l=40u m=1           ; 2.4 pF, holds col quiet at IF and 2fLO

* damp the input followers
* The input follower drives a high-impedance, capacitive node, which makes its input resistance
* negative from about 1.5 to 10 GHz. The stopper must cover about -170 ohm at fast_hot, and a larger
* one forms a pole with the follower's input that adds to the IF droop.
XRBP c_p b_p gnd rppd w=1u l=2.05u b=0 m=1      ; 600 ohm, covers -170 ohm, 0.7 dB less droop than 1.2 kohm
XRBN c_n b_n gnd rppd w=1u l=2.05u b=0 m=1      ; mirror of XRBP

* follow c_p and c_n
* A small input follower keeps the load at c_p near 5 fF. An Nx=4 follower alone adds about
* 14 fF, most of it its own base-collector capacitance.
XQ1P col b_p e1_p gnd npn13G2 Nx=2              ; 1.3 mA, about 11 fF at c_p with its stopper
XQ1N col b_n e1_n gnd npn13G2 Nx=2              ; mirror of XQ1P

* sink 1.5 mA per input follower
XRD1P e1_p d1_p gnd rppd w=4u l=4.35u b=0 m=1   ; 300 ohm, hides the cascode drain and holds it under 1.32 V
XRD1N e1_n d1_n gnd rppd w=4u l=4.35u b=0 m=1   ; mirror of XRD1P
XMC1P d1_p cas_g s1_p gnd sg13_lv_nmos w=30u l=0.3u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u m=1   ; small drain, the input follower's load
XMC1N d1_n cas_g s1_n gnd sg13_lv_nmos w=30u l=0.3u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u m=1   ; mirror of XMC1P
XMS1P s1_p sink_gate gnd gnd sg13_lv_nmos w=150u l=1u ng=15 as=30p ad=30p ps=166u pd=166u m=1       ; 15 times the reference
XMS1N s1_n sink_gate gnd gnd sg13_lv_nmos w=150u l=1u ng=15 as=30p ad=30p ps=166u pd=166u m=1       ; 15 times the reference

* shift the output bases up
* The divider from vcc puts b2 near c_p, so the output followers keep the cascoded sinks' headroom.
* The capacitor carries the IF past the divider.
XRUP vcc b2_p gnd rppd w=1u l=22.81u b=0 m=1    ; 6 kohm, 80 uA
XRUN vcc b2_n gnd rppd w=1u l=22.81u b=0 m=1    ; mirror of XRUP
XRHP b2_p e1_p gnd rppd w=1u l=36.65u b=0 m=1   ; 9.6 kohm, shifts about 0.75 V
XRHN b2_n e1_n gnd rppd w=1u l=36.65u b=0 m=1   ; mirror of XRHP
XCSP b2_p e1_p cap_cmim w=40u l=40u m=1         ; 2.4 pF, 200 times the output follower's input
XCSN b2_n e1_n cap_cmim w=40u l=40u m=1         ; mirror of XCSP

* drive the pins
XQP col b2_p e_p gnd npn13G2 Nx=4               ; 5 mA is half the peak-fT current
XQN col b2_n e_n gnd npn13G2 Nx=4               ; mirror of XQP

* match the pins to 50 ohm
XRMP e_p if_p gnd rppd w=12.5u l=0.5u b=0 m=1   ; 16 ohm, more IF into the load, S22 -11.5 dB at fast_hot
XRMN e_n if_n gnd rppd w=12.5u l=0.5u b=0 m=1   ; mirror of XRMP

* drop the cascode drains
* Each drain sits 0.26 V below its emitter, so that the cascode VDS stays below 1.32 V at fast_hot
* with swing, while the sink stays saturated on the trough at the slow corners.
XRSP e_p d_p gnd rppd w=10u l=1.73u b=0 m=1     ; 52 ohm, 10 um wide for 5 mA DC
XRSN e_n d_n gnd rppd w=10u l=1.73u b=0 m=1     ; mirror of XRSP

* sink 5 mA per output follower
XMCP d_p cas_g s_p gnd sg13_lv_nmos w=100u l=0.3u ng=4 as=26.5p ad=19p ps=152.1u pd=101.5u m=1   ; 5 mA needs no more, and the emitter sees little drain capacitance
XMCN d_n cas_g s_n gnd sg13_lv_nmos w=100u l=0.3u ng=4 as=26.5p ad=19p ps=152.1u pd=101.5u m=1   ; mirror of XMCP
XMSP s_p sink_gate gnd gnd sg13_lv_nmos w=500u l=1u ng=50 as=98p ad=95p ps=539.6u pd=519u m=1     ; 50 times the reference
XMSN s_n sink_gate gnd gnd sg13_lv_nmos w=500u l=1u ng=50 as=98p ad=95p ps=539.6u pd=519u m=1     ; 50 times the reference
XCCG cas_g gnd cap_cmim w=20u l=20u m=1         ; 0.6 pF, local decoupling next to the cascodes

* gate the sinks off with the reference absent
* XRSG lets XQPG hold the sink gates at gnd without taking the whole reference, and it makes the sinks
* follow the tail when the reference arrives, so c_p and c_n have dropped before the followers draw.
XRSG nbias sink_gate gnd rppd w=0.5u l=23u b=0 m=1          ; 12 kohm, about 120 ns with the sink gates
XQPG sink_gate power_down gnd gnd npn13G2 Nx=1              ; saturated with the reference absent

* hold each stack with the sinks off
* c_p and c_n then sit at vcc and the follower emitters rise toward it. Each stack is split at its
* cascode source, the input stacks from col, which carries no IF, and the input followers keep a bleed
* current, so that the cascode gates hold under 1.32 V to their drains at fast_hot.
XRPA1P col s1_p gnd rppd w=0.5u l=27.2u b=6 m=1             ; 100 kohm, 20 uA into s1_p in operation
XRPB1P s1_p gnd gnd rppd w=0.5u l=21.4u b=5 m=1             ; 68 kohm, holds s1_p near 1.1 V at fast_hot with the sink leaking
XRPA1N col s1_n gnd rppd w=0.5u l=27.2u b=6 m=1             ; mirror of XRPA1P
XRPB1N s1_n gnd gnd rppd w=0.5u l=21.4u b=5 m=1             ; mirror of XRPB1P
XRE1P e1_p gnd gnd rppd w=0.5u l=10.1u b=2 m=1              ; 16.5 kohm, 85 uA in operation and 125 uA with the reference absent
XRE1N e1_n gnd gnd rppd w=0.5u l=10.1u b=2 m=1              ; mirror of XRE1P
XRPAP d_p s_p gnd rppd w=0.5u l=4.2u b=16 m=1               ; 43 kohm, across XMCP
XRPBP s_p gnd gnd rppd w=0.5u l=4.2u b=16 m=1               ; 43 kohm, across XMSP
XRPAN d_n s_n gnd rppd w=0.5u l=4.2u b=16 m=1               ; mirror of XRPAP
XRPBN s_n gnd gnd rppd w=0.5u l=4.2u b=16 m=1               ; mirror of XRPBP

.ends zinshm_ifbuf
