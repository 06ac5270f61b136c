* amplifier core as extracted: flat, every device on its own line
.subckt amp_core avdd avss vin vth vamp vbn vcn vcp vbp track_g track_gb cmp_g cmp_gb res1_g res1_gb res2_g res2_gb out2
X0 xamp1_f2 ampin1 xamp1_tail avss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X1 xamp1_f1 vamp xamp1_tail avss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X2 xamp1_f2 ampin1 xamp1_tail avss
+ sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X3 out1 res1_g ampin1 avss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 ampin1 cap sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X5 xamp2_f2 ampin2 xamp2_tail avss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
Cw0 ampin1 res1_g 2.1e-16
.ends amp_core
