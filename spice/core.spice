* iguzero analog core: leaf cells wired, sequencer outside

.subckt core avdd avss dvdd dvss vin vth vamp en res1 res2 track cmp latch q

* SWITCH DRIVERS
xdrivers dvdd dvss res1 res2 track cmp latch
+ res1_g res1_gb res2_g res2_gb track_g track_gb cmp_g cmp_gb latch_g drivers

* BIAS
xbias avdd avss en vbn vcn vcp vbp bias

* MUX, AMPLIFIERS, SWITCHES AND CAPACITORS
xamp avdd avss vin vth vamp vbn vcn vcp vbp track_g track_gb cmp_g cmp_gb
+ res1_g res1_gb res2_g res2_gb out2 amp_core

* LATCH
* out2 rises when vin is above vth, so it takes the latch's + input
xlatch avdd avss out2 vamp latch_g q latch

.ends core
