* iguzero amplifier core: the drawn cells and the wires between them

.subckt amp_core avdd avss vin vth vamp vbn vcn vcp vbp track_g track_gb cmp_g cmp_gb
+ res1_g res1_gb res2_g res2_gb out2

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

.ends amp_core
