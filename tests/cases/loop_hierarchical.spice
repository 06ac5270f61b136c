* amplifier core as a schematic: the amplifiers are instances
.subckt ota1 avdd avss inp inn out vbn vcn vcp vbp
XM1 f1 inp tail avss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
XM2 f2 inn tail avss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
.ends ota1

.subckt amp_core avdd avss vin vth vamp vbn vcn vcp vbp track_g track_gb cmp_g cmp_gb
+ res1_g res1_gb res2_g res2_gb out2
xmux avdd avss vin vth cap track_g track_gb cmp_g cmp_gb mux
xcaps1 cap ampin1 out1 avss caps1
xamp1 avdd avss vamp ampin1 out1 vbn vcn vcp vbp ota1
xsfb1 ampin1 out1 res1_g res1_gb avdd avss tgate
xcaps2 out1 ampin2 out2 avss caps2
xamp2 avdd avss vamp ampin2 out2 vbn vcn vcp vbp ota2
xsfb2 ampin2 out2 res2_g res2_gb avdd avss tgate_small
.ends amp_core
