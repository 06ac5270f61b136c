* iguzero analog core: leaf cells wired, sequencer outside

.subckt core avdd avss dvdd dvss vin vth vamp en res1 res2 track cmp latch q

* SWITCH DRIVERS
xdrivers dvdd dvss res1 res2 track cmp latch
+ res1_g res1_gb res2_g res2_gb track_g track_gb cmp_g cmp_gb latch_g drivers

* BIAS
xbias avdd avss en vbn vcn vcp vbp bias

* INPUT MUX
* vth is tracked during reset so that AMP1 is zeroed at the static threshold, and vin
* reaches the input capacitor only in compare
xmux avdd avss vin vth cap track_g track_gb cmp_g cmp_gb mux

* FIRST STAGE
xcaps1 cap ampin1 out1 avss caps1
xamp1 avdd avss vamp ampin1 out1 vbn vcn vcp vbp ota1
xsfb1 ampin1 out1 res1_g res1_gb avdd avss tgate

* SECOND STAGE
xcaps2 out1 ampin2 out2 avss caps2
xamp2 avdd avss vamp ampin2 out2 vbn vcn vcp vbp ota2
xsfb2 ampin2 out2 res2_g res2_gb avdd avss tgate_small

* LATCH
* out2 rises when vin is above vth, so it takes the latch's + input
xlatch avdd avss out2 vamp latch_g q latch

* WIRE ESTIMATES
xwires avss vin vth vamp en q cap ampin1 out1 ampin2 out2 vbn vcn vcp vbp
+ res1_g res1_gb res2_g res2_gb track_g track_gb cmp_g cmp_gb latch_g wire_loads

.ends core
