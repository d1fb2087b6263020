* zinshm RF pair and loads

.subckt zinshm_rfpair vcc rf_p rf_n c_p c_n x rf_bias gnd

* switched-transconductance pair
XQ1 c_p rf_p ep gnd npn13G2 Nx=5   ; 5.7 ohm own emitter resistance, less collector capacitance and a flatter IF than Nx=6
XQ2 c_n rf_n en gnd npn13G2 Nx=5   ; mirror of XQ1

* emitter degeneration, 2.5 ohm a side
XR1 ep x gnd rppd w=20u l=0.5u b=0 m=1   ; four 10 ohm bars in parallel
XR2 ep x gnd rppd w=20u l=0.5u b=0 m=1
XR3 ep x gnd rppd w=20u l=0.5u b=0 m=1
XR4 ep x gnd rppd w=20u l=0.5u b=0 m=1
XR5 en x gnd rppd w=20u l=0.5u b=0 m=1   ; mirror of XR1 to XR4
XR6 en x gnd rppd w=20u l=0.5u b=0 m=1
XR7 en x gnd rppd w=20u l=0.5u b=0 m=1
XR8 en x gnd rppd w=20u l=0.5u b=0 m=1

* cross-coupled neutralization
* Each capacitor feeds the opposite collector back to the base, which cancels most of the Miller
* current through the pair's own base-collector capacitance at RF.
* More neutralization gives more gain, but with fast HBTs and slow MIMs 9 fF already left the RF pins
* with a reflection of -0.1 dB near 15 GHz, and 10 fF made them unstable.
XC4 c_n rf_p cap_cmim w=2.3u l=2.3u m=1   ; 8 fF, -0.44 dB at the worst crossing
XC5 c_p rf_n cap_cmim w=2.3u l=2.3u m=1   ; mirror of XC4

* collector loads
XR9 vcc c_p gnd rppd w=4u l=4.75u b=0 m=1   ; 330 ohm, 0.66 V drop at 2 mA
XR10 vcc c_n gnd rppd w=4u l=4.75u b=0 m=1  ; mirror of XR9
XC6 c_p vcc cap_cmim w=2.5u l=2.5u m=1   ; 10 fF, shunts RF and 2fLO at the collector, keeps the IF pole above 10 GHz
XC7 c_n vcc cap_cmim w=2.5u l=2.5u m=1   ; mirror of XC6

* base bias and common-mode damping
XR11 rf_p rf_bias gnd rppd w=1u l=3.62u b=0 m=1   ; 1 kohm, small differential loss
XR12 rf_n rf_bias gnd rppd w=1u l=3.62u b=0 m=1   ; mirror of XR11
XC1 rf_bias gnd cap_cmim w=20u l=20u m=1   ; 0.6 pF, ground for the bias tap

* The differential signal sees only the two capacitors, since cm_rf is a virtual ground for it, while
* the common mode sees the resistor too and is damped.
XC2 rf_p cm_rf cap_cmim w=5.75u l=5.75u m=1   ; 50 fF, passes 10 GHz common mode, and less base capacitance for the match than 60 fF
XC3 rf_n cm_rf cap_cmim w=5.75u l=5.75u m=1   ; mirror of XC2
XR13 cm_rf rf_bias gnd rppd w=4u l=0.88u b=0 m=1   ; 75 ohm common-mode damping

.ends zinshm_rfpair
