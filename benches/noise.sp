* zinshm noise estimate, RF 60 GHz, IF 2 GHz
.include network.spice
.include routes.spice
.include testbench.spice
.include tones.spice
.include ../cells/zinshm.spice

* The conversion gain comes from a transient. The noise densities come from .noise at the operating
* point, where the tail sink holds the RF pair at its average bias with the LO off.
.control
noise v(ifl_p, ifl_n) vrf lin 1 2e9 2e9
write noise_if.raw onoise_spectrum

* refer the RF band from the RF-pair collectors and from the IF load
* Only noise that reaches the collectors at 60 GHz is converted to the IF. What the IF buffer and the
* IF loads make at 60 GHz stays at 60 GHz, so the load-referred figure is written for comparison only.
noise v(xdut.c_p, xdut.c_n) vrf lin 1 60e9 60e9
write noise_rf_collectors.raw inoise_spectrum
noise v(ifl_p, ifl_n) vrf lin 1 60e9 60e9
write noise_rf_load.raw inoise_spectrum

save v(ifl_p) v(ifl_n)
tran 0.25p 4n 0 0.25p
write noise_mix.raw v(ifl_p) v(ifl_n)
echo "noise_mix.raw frf=$&frf flo=$&flo prf=$&prf plo=$&plo" > records.txt
.endc
.end
