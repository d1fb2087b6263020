* zinshm bias network

.subckt zinshm_bias vcc gnd iref nbias cas_g rf_bias lo_bias power_down

* reference diode
* A subcircuit cannot give one net two port names, so iref reaches the diode through a small rppd.
XRIN iref nbias gnd rppd w=4u l=1u b=0 m=1                                                         ; 8 mV at 100 uA
XMREF nbias nbias gnd gnd sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=1     ; one 10 um finger, the finger of every mirror sink
* The IF sink gates sit behind XRSG in the IF buffer, so XMCB stands in for their gate capacitance and
* holds nbias against the tail's kick when the LO starts.
XMCB gnd nbias gnd gnd sg13_lv_nmos w=96u l=12.5u ng=4 as=25.44p ad=18.24p ps=146.12u pd=97.52u m=1 ; 1200 um2 of gate, drain and source at gnd
XCNB nbias gnd cap_cmim w=30u l=30u m=1                                                            ; 1.4 pF

* cas_g divider, 7 of 20 units
* The cascode gates hang about 15 pF on cas_g. The divider is stiff enough (2.5 kohm, about 40 ns) for cas_g to
* follow a 100 ns supply ramp, because a lagging cas_g puts the whole supply across the cascodes at power-up.
* It is kept apart from half so that cascode gate current and kicks do not reach rf_bias.
XRC1 vcc cas_divider1 gnd rppd w=2u l=4u b=0 m=1                                                   ; 555 ohm, 257 uA at 2.85 V
XRC2 cas_divider1 cas_divider2 gnd rppd w=2u l=4u b=0 m=1                                          ; unit
XRC3 cas_divider2 cas_divider3 gnd rppd w=2u l=4u b=0 m=1                                          ; unit
XRC4 cas_divider3 cas_divider4 gnd rppd w=2u l=4u b=0 m=1                                          ; unit
XRC5 cas_divider4 cas_divider5 gnd rppd w=2u l=4u b=0 m=1                                          ; unit
XRC6 cas_divider5 cas_divider6 gnd rppd w=2u l=4u b=0 m=1                                          ; unit
XRC7 cas_divider6 cas_divider7 gnd rppd w=2u l=4u b=0 m=1                                          ; unit
XRC8 cas_divider7 cas_divider8 gnd rppd w=2u l=4u b=0 m=1                                          ; unit
XRC9 cas_divider8 cas_divider9 gnd rppd w=2u l=4u b=0 m=1                                          ; unit
XRC10 cas_divider9 cas_divider10 gnd rppd w=2u l=4u b=0 m=1                                        ; unit
XRC11 cas_divider10 cas_divider11 gnd rppd w=2u l=4u b=0 m=1                                       ; unit
XRC12 cas_divider11 cas_divider12 gnd rppd w=2u l=4u b=0 m=1                                       ; unit
XRC13 cas_divider12 cas_g gnd rppd w=2u l=4u b=0 m=1                                               ; unit
XRC14 cas_g cas_divider14 gnd rppd w=2u l=4u b=0 m=1                                               ; unit
XRC15 cas_divider14 cas_divider15 gnd rppd w=2u l=4u b=0 m=1                                       ; unit
XRC16 cas_divider15 cas_divider16 gnd rppd w=2u l=4u b=0 m=1                                       ; unit
XRC17 cas_divider16 cas_divider17 gnd rppd w=2u l=4u b=0 m=1                                       ; unit
XRC18 cas_divider17 cas_divider18 gnd rppd w=2u l=4u b=0 m=1                                       ; unit
XRC19 cas_divider18 cas_divider19 gnd rppd w=2u l=4u b=0 m=1                                       ; unit
XRC20 cas_divider19 gnd gnd rppd w=2u l=4u b=0 m=1                                                 ; unit
* XCCG returns to vcc, so that cas_g follows a fast supply ramp while the divider charges the cascode gates.
XCCG cas_g vcc cap_cmim w=30u l=30u m=1                                                            ; 1.4 pF

* rf_bias replica
* The divider holds half at vcc/2 plus the replica's current times R/2, which makes up for the replica
* running below the RF pair's current density, so rf_bias sits one RF-pair VBE above vcc/2.
XRH1 vcc half gnd rppd w=1u l=10.9u b=0 m=1                                                        ; 2.9 kohm, divider top
XRH2 half gnd gnd rppd w=1u l=10.9u b=0 m=1                                                        ; 2.9 kohm, divider bottom
XQREP rf_bias rf_bias half gnd npn13G2 Nx=1                                                        ; 40 uA, VBE about 58 mV under the RF pair's
XRRF vcc rf_bias gnd rppd w=1u l=45.5u b=0 m=1                                                     ; 11.9 kohm, replica current and base current
XCRG rf_bias gnd cap_cmim w=20u l=20u m=1                                                          ; 0.6 pF
XCRV rf_bias vcc cap_cmim w=20u l=20u m=1                                                          ; 0.6 pF, rf_bias follows vcc/2 on steps

* lo_bias mirror
* The mirror sources sit 0.34 V under vcc, because XMLO would otherwise hold 1.26 V drain to source at fast_hot
* and pass 1.32 V while its current builds at power-up. The shared well sits on XMLO's source, so the drop does
* not add to the gate-bulk voltage.
XMLR lo_sink nbias gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u m=1     ; 1 unit, 51 uA
XMLC lo_cascode cas_g lo_sink gnd sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u m=1 ; holds the sink VDS near the reference
XQLR lo_gate lo_gate lo_cascode gnd npn13G2 Nx=1                                                   ; 0.77 V, and 0.67 V at 1 uA, holds the cascode under 1.32 V at any current
XRSM vcc lo_input_source gnd rppd w=1u l=29u b=0 m=1                                               ; 7.5 kohm, 0.34 V at typical
XMLM lo_gate lo_gate lo_input_source lo_output_source sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u m=1 ; 2 fingers of 5 um
XRSO vcc lo_output_source gnd rppd w=4u l=15.4u b=0 m=1                                            ; 1.0 kohm, the drop of XRSM at the mirrored current
XMLO lo_top lo_gate lo_output_source lo_output_source sg13_lv_pmos w=75u l=1u ng=5 as=16.5p ad=16.5p ps=92.2u pd=92.2u m=1 ; 7.5 x 51 uA

* lo_bias stack and follower
XQD1 lo_top lo_top lo_mid gnd npn13G2 Nx=1                                                         ; 389 uA, the density of Nx=8 at 3 mA
XQD2 lo_mid lo_mid lo_foot gnd npn13G2 Nx=4                                                        ; density of the follower, cancels its VBE
XRSH lo_foot gnd gnd rppd w=4u l=11.6u b=0 m=1                                                     ; 0.30 V at 389 uA
* XCLT returns to vcc so that lo_top rises with a fast supply ramp before the lo_bias mirror conducts.
* Otherwise lo_bias stays near 0 V while the follower collector rises with vcc.
XCLT lo_top vcc cap_cmim w=20u l=20u m=1                                                           ; 0.6 pF holds the follower base
XQF lo_collector lo_top lo_bias gnd npn13G2 Nx=2                                                   ; 205 uA, about 150 ohm out
XQCF vcc vcc lo_feed gnd npn13G2 Nx=1                                                              ; 0.81 V, and 0.67 V at 1 uA, holds VCE under 1.5 V while the current builds
XRCF lo_feed lo_collector gnd rppd w=1u l=3.5u b=0 m=1                                             ; 0.2 V more at 205 uA, leaves 0.5 V VCE at slow_cold
XRLF lo_bias lo_follower_sink gnd rppd w=1u l=11.5u b=0 m=1                                        ; 0.6 V drop brings the sink VDS near the reference
XMLF lo_follower_sink nbias gnd gnd sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u m=1 ; 4 units, 205 uA
XCLB1 lo_bias gnd cap_cmim w=40u l=40u m=1                                                         ; 2.4 pF
XCLB2 lo_bias gnd cap_cmim w=40u l=40u m=1                                                         ; 2.4 pF

* power-down detector
* power_down rises to one VBE when XMPD sinks less than XRPD feeds, below about half the reference. In that
* state XQPL keeps the lo_bias stack running and XQPG in the IF buffer holds the IF sinks off. The detector
* leaves it only above about two thirds of the reference, because the clamp draws from nbias through XRSG.
XMPD power_down nbias gnd gnd sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u m=1 ; 1 unit, 51 uA at the full reference
XRPD vcc power_down gnd rppd w=0.5u l=28.5u b=7 m=1                                                   ; 120 kohm, 16 uA into the switches at typical

* lo_bias stack with the reference absent
* XMLO holds vcc less lo_top, which stays under 1.32 V at fast_hot only with more than about half the stack
* current, so XQPL draws the current of XMLR while the reference is absent.
XQPL lo_floor power_down gnd gnd npn13G2 Nx=1                                                     ; saturated, in place of XMLR
XRPL lo_sink lo_floor gnd rppd w=0.5u l=10.3u b=1 m=1                                             ; 11 kohm, 45 uA at typical, 58 uA at fast_hot
XRLB lo_follower_sink gnd gnd rppd w=0.5u l=19u b=3 m=1                                           ; 40 kohm, keeps the follower on and XMLF's drain near 1 V, 11 uA in operation

.ends zinshm_bias
