* zinshm LO doubler

.subckt zinshm_doubler lo_p lo_n x nbias lo_bias gnd

* push-push pair
XQ1 x lo_p e gnd npn13G2 Nx=8   ; 2 mA average, pulse peaks stay under ikf
XQ2 x lo_n e gnd npn13G2 Nx=8   ; mirror of XQ1

* tail sink and bypass
XM1 e nbias gnd gnd sg13_lv_nmos w=400u l=1u ng=40 as=79p ad=76p ps=435.8u pd=415.2u m=1   ; 40 x reference, 4 mA
* The bypass draws its charge through the RF-pair loads when the LO starts, so c_p and c_n dip
* by its charge times the load. 2 pF dipped them by 0.8 V, and 0.1 pF costs under 0.1 dB of gain.
XC1 e gnd cap_cmim w=8u l=8u m=1   ; 0.1 pF, holds e through the 2fLO pulses
XR3 e gnd gnd rppd w=0.5u l=12.5u b=2 m=1   ; 20 kohm, holds e with the tail off, 13 uA in operation

* LO termination, centre-tapped
* A higher termination gives more LO swing at the bases for the same power, and the gain still rises
* with LO power. The larger swing lifts node e further when the LO starts, so the IF followers need
* the larger collector feed drop.
XR1 lo_p lo_bias gnd rppd w=2u l=1.5u b=0 m=1   ; 229 ohm, half of the 458 ohm differential load
XR2 lo_n lo_bias gnd rppd w=2u l=1.5u b=0 m=1   ; mirror of XR1
XC2 lo_bias gnd cap_cmim w=20u l=20u m=1   ; 0.6 pF, common-mode ground at the tap

.ends zinshm_doubler
