* core as extracted: flat, inner nets of core.spice written x1_n, devices numbered
.subckt core avdd avss dvdd dvss vin vth vamp en res1 res2 track cmp latch q
X0 xamp_xamp1_f2 xamp_ampin1 xamp_xamp1_tail avss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X1 xamp_xamp1_f1 vamp xamp_xamp1_tail avss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X2 xamp_xamp1_f2 xamp_ampin1 xamp_xamp1_tail avss
+ sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X3 xamp_out1 res1_g xamp_ampin1 avss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 xamp_ampin1 xamp_cap sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X5 xamp_xamp2_f2 xamp_ampin2 xamp_xamp2_tail avss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X6 xamp_ampin2 out2 sky130_fd_pr__cap_mim_m3_1 l=3.8 w=3.8
X7 xlatch_drain_p out2 xlatch_tail avss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X8 latch_g out2 latch_g avss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X9 xlatch_drain_m xlatch_vref_f xlatch_tail avss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X10 xlatch_vref_f vamp avss sky130_fd_pr__res_high_po_0p35 l=80
X11 xbias_r2 xbias_r1 avss sky130_fd_pr__res_high_po_0p35 l=8.5
X12 xbias_r3 xbias_r2 avss sky130_fd_pr__res_high_po w=0.35 l=8.5
C0 xamp_ampin1 xamp_cap 4.1e-16
C1 xamp_ampin1 res1_g 2.1e-16
.ends core
