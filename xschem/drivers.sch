v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=dvdd}
C {iopin.sym} -300 4560 0 1 {name=p2 lab=dvss}
C {ipin.sym} -300 140 0 0 {name=p3 lab=res1}
C {ipin.sym} -300 940 0 0 {name=p4 lab=res2}
C {ipin.sym} -300 1900 0 0 {name=p5 lab=track}
C {ipin.sym} -300 3240 0 0 {name=p6 lab=cmp}
C {ipin.sym} -300 4420 0 0 {name=p7 lab=latch}
C {opin.sym} 3040 140 0 0 {name=p8 lab=res1_g}
C {opin.sym} 3040 500 0 0 {name=p9 lab=res1_gb}
C {opin.sym} 3040 940 0 0 {name=p10 lab=res2_g}
C {opin.sym} 3040 1300 0 0 {name=p11 lab=res2_gb}
C {opin.sym} 3040 1900 0 0 {name=p12 lab=track_g}
C {opin.sym} 3040 2280 0 0 {name=p13 lab=track_gb}
C {opin.sym} 3040 3240 0 0 {name=p14 lab=cmp_g}
C {opin.sym} 3040 3620 0 0 {name=p15 lab=cmp_gb}
C {opin.sym} 3040 4420 0 0 {name=p16 lab=latch_g}
C {sky130_fd_pr/nfet_01v8.sym} 80 200 0 0 {name=MR1AN L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 80 0 0 {name=MR1AP L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=MR1TN L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 80 0 0 {name=MR1TP L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 500 2 1 {name=MR1GN L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 500 0 0 {name=MR1GP L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 560 0 0 {name=MR1CN L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 440 0 0 {name=MR1CP L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 1000 0 0 {name=MR2AN L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 880 0 0 {name=MR2AP L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=MR2TN L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 880 0 0 {name=MR2TP L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 1300 2 1 {name=MR2GN L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 1300 0 0 {name=MR2GP L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 1360 0 0 {name=MR2CN L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 1240 0 0 {name=MR2CP L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 1980 0 0 {name=MTIN L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 1680 0 0 {name=MTIP L=0.15 W=3.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 1980 0 0 {name=MTON1 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 1980 0 1 {name=MTON2 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 1680 0 0 {name=MTOP1 L=0.15 W=3.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 1820 0 0 {name=MTOP2 L=0.15 W=3.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 3320 0 0 {name=MCIN L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 3020 0 0 {name=MCIP L=0.15 W=3.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 3320 0 0 {name=MCON1 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 3320 0 1 {name=MCON2 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 3020 0 0 {name=MCOP1 L=0.15 W=3.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 3160 0 0 {name=MCOP2 L=0.15 W=3.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2700 0 0 {name=MTD1N L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2580 0 0 {name=MTD1P L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2700 0 0 {name=MTD2N L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2580 0 0 {name=MTD2P L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 2700 0 0 {name=MTD3N L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2420 2580 0 0 {name=MTD3P L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 2700 0 0 {name=MTD4N L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2720 2580 0 0 {name=MTD4P L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 4040 0 0 {name=MCD1N L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3920 0 0 {name=MCD1P L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 4040 0 0 {name=MCD2N L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 3920 0 0 {name=MCD2P L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 4040 0 0 {name=MCD3N L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2420 3920 0 0 {name=MCD3P L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 4040 0 0 {name=MCD4N L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2720 3920 0 0 {name=MCD4P L=0.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1980 0 0 {name=MTRAN L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1680 0 0 {name=MTRAP L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1980 0 0 {name=MTRTN L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1420 1680 0 0 {name=MTRTP L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2280 2 1 {name=MTRGN L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 2280 0 0 {name=MTRGP L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 2340 0 0 {name=MTRCN L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1420 2220 0 0 {name=MTRCP L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3320 0 0 {name=MCMAN L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 3020 0 0 {name=MCMAP L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 3320 0 0 {name=MCMTN L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1420 3020 0 0 {name=MCMTP L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3620 2 1 {name=MCMGN L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 3620 0 0 {name=MCMGP L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 3680 0 0 {name=MCMCN L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1420 3560 0 0 {name=MCMCP L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 4480 0 0 {name=MLAN L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 80 4360 0 0 {name=MLAP L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 4480 0 0 {name=MLBN L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 4360 0 0 {name=MLBP L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -300 0 640 0 {lab=dvdd}
N 100 0 100 50 {lab=dvdd}
N 640 0 640 50 {lab=dvdd}
N 0 280 640 280 {lab=dvss}
N 100 230 100 280 {lab=dvss}
N 640 230 640 280 {lab=dvss}
N -300 140 -100 140 {lab=res1}
N -100 140 60 140 {lab=res1}
N -100 140 -100 440 {lab=res1}
N -100 440 100 440 {lab=res1}
N 60 80 60 140 {lab=res1}
N 60 140 60 200 {lab=res1}
N 100 110 100 140 {lab=res1_i}
N 100 140 100 170 {lab=res1_i}
N 100 140 600 140 {lab=res1_i}
N 600 80 600 140 {lab=res1_i}
N 600 140 600 200 {lab=res1_i}
N 640 110 640 140 {lab=res1_g}
N 640 140 640 170 {lab=res1_g}
N 640 140 3040 140 {lab=res1_g}
N 100 440 100 470 {lab=res1}
N 100 440 340 440 {lab=res1}
N 340 440 340 470 {lab=res1}
N 100 530 100 560 {lab=res1_p}
N 100 560 340 560 {lab=res1_p}
N 340 530 340 560 {lab=res1_p}
N 340 560 600 560 {lab=res1_p}
N 600 440 600 560 {lab=res1_p}
N 640 470 640 500 {lab=res1_gb}
N 640 500 640 530 {lab=res1_gb}
N 640 500 3040 500 {lab=res1_gb}
N 0 360 640 360 {lab=dvdd}
N 640 360 640 410 {lab=dvdd}
N 0 640 640 640 {lab=dvss}
N 640 590 640 640 {lab=dvss}
N 20 500 60 500 {lab=dvdd}
N 260 500 300 500 {lab=dvss}
N 100 80 140 80 {lab=dvdd}
N 100 200 140 200 {lab=dvss}
N 640 80 680 80 {lab=dvdd}
N 640 200 680 200 {lab=dvss}
N 100 500 140 500 {lab=dvss}
N 340 500 380 500 {lab=dvdd}
N 640 440 680 440 {lab=dvdd}
N 640 560 680 560 {lab=dvss}
C {lab_pin.sym} 0 280 0 0 {name=l1 lab=dvss}
C {lab_pin.sym} 0 360 0 0 {name=l2 lab=dvdd}
C {lab_pin.sym} 0 640 0 0 {name=l3 lab=dvss}
C {lab_wire.sym} 420 140 0 0 {name=l4 lab=res1_i}
C {lab_wire.sym} 520 560 0 0 {name=l5 lab=res1_p}
C {lab_pin.sym} 20 500 0 0 {name=l6 lab=dvdd}
C {lab_pin.sym} 260 500 0 0 {name=l7 lab=dvss}
C {lab_pin.sym} 140 80 0 1 {name=l8 lab=dvdd}
C {lab_pin.sym} 140 200 0 1 {name=l9 lab=dvss}
C {lab_pin.sym} 680 80 0 1 {name=l10 lab=dvdd}
C {lab_pin.sym} 680 200 0 1 {name=l11 lab=dvss}
C {lab_pin.sym} 140 500 0 1 {name=l12 lab=dvss}
C {lab_pin.sym} 380 500 0 1 {name=l13 lab=dvdd}
C {lab_pin.sym} 680 440 0 1 {name=l14 lab=dvdd}
C {lab_pin.sym} 680 560 0 1 {name=l15 lab=dvss}
N 0 800 640 800 {lab=dvdd}
N 100 800 100 850 {lab=dvdd}
N 640 800 640 850 {lab=dvdd}
N 0 1080 640 1080 {lab=dvss}
N 100 1030 100 1080 {lab=dvss}
N 640 1030 640 1080 {lab=dvss}
N -300 940 -100 940 {lab=res2}
N -100 940 60 940 {lab=res2}
N -100 940 -100 1240 {lab=res2}
N -100 1240 100 1240 {lab=res2}
N 60 880 60 940 {lab=res2}
N 60 940 60 1000 {lab=res2}
N 100 910 100 940 {lab=res2_i}
N 100 940 100 970 {lab=res2_i}
N 100 940 600 940 {lab=res2_i}
N 600 880 600 940 {lab=res2_i}
N 600 940 600 1000 {lab=res2_i}
N 640 910 640 940 {lab=res2_g}
N 640 940 640 970 {lab=res2_g}
N 640 940 3040 940 {lab=res2_g}
N 100 1240 100 1270 {lab=res2}
N 100 1240 340 1240 {lab=res2}
N 340 1240 340 1270 {lab=res2}
N 100 1330 100 1360 {lab=res2_p}
N 100 1360 340 1360 {lab=res2_p}
N 340 1330 340 1360 {lab=res2_p}
N 340 1360 600 1360 {lab=res2_p}
N 600 1240 600 1360 {lab=res2_p}
N 640 1270 640 1300 {lab=res2_gb}
N 640 1300 640 1330 {lab=res2_gb}
N 640 1300 3040 1300 {lab=res2_gb}
N 0 1160 640 1160 {lab=dvdd}
N 640 1160 640 1210 {lab=dvdd}
N 0 1440 640 1440 {lab=dvss}
N 640 1390 640 1440 {lab=dvss}
N 20 1300 60 1300 {lab=dvdd}
N 260 1300 300 1300 {lab=dvss}
N 100 880 140 880 {lab=dvdd}
N 100 1000 140 1000 {lab=dvss}
N 640 880 680 880 {lab=dvdd}
N 640 1000 680 1000 {lab=dvss}
N 100 1300 140 1300 {lab=dvss}
N 340 1300 380 1300 {lab=dvdd}
N 640 1240 680 1240 {lab=dvdd}
N 640 1360 680 1360 {lab=dvss}
C {lab_pin.sym} 0 800 0 0 {name=l16 lab=dvdd}
C {lab_pin.sym} 0 1080 0 0 {name=l17 lab=dvss}
C {lab_pin.sym} 0 1160 0 0 {name=l18 lab=dvdd}
C {lab_pin.sym} 0 1440 0 0 {name=l19 lab=dvss}
C {lab_wire.sym} 420 940 0 0 {name=l20 lab=res2_i}
C {lab_wire.sym} 520 1360 0 0 {name=l21 lab=res2_p}
C {lab_pin.sym} 20 1300 0 0 {name=l22 lab=dvdd}
C {lab_pin.sym} 260 1300 0 0 {name=l23 lab=dvss}
C {lab_pin.sym} 140 880 0 1 {name=l24 lab=dvdd}
C {lab_pin.sym} 140 1000 0 1 {name=l25 lab=dvss}
C {lab_pin.sym} 680 880 0 1 {name=l26 lab=dvdd}
C {lab_pin.sym} 680 1000 0 1 {name=l27 lab=dvss}
C {lab_pin.sym} 140 1300 0 1 {name=l28 lab=dvss}
C {lab_pin.sym} 380 1300 0 1 {name=l29 lab=dvdd}
C {lab_pin.sym} 680 1240 0 1 {name=l30 lab=dvdd}
C {lab_pin.sym} 680 1360 0 1 {name=l31 lab=dvss}
N 0 1600 1440 1600 {lab=dvdd}
N 100 1600 100 1650 {lab=dvdd}
N 460 1600 460 1650 {lab=dvdd}
N 1020 1600 1020 1650 {lab=dvdd}
N 1440 1600 1440 1650 {lab=dvdd}
N 0 2060 1440 2060 {lab=dvss}
N 100 2010 100 2060 {lab=dvss}
N 460 2010 460 2060 {lab=dvss}
N 760 2010 760 2060 {lab=dvss}
N 1020 2010 1020 2060 {lab=dvss}
N 1440 2010 1440 2060 {lab=dvss}
N -300 1900 60 1900 {lab=track}
N 60 1680 60 1900 {lab=track}
N 60 1900 60 1980 {lab=track}
N 100 1710 100 1900 {lab=track_i}
N 100 1900 100 1950 {lab=track_i}
N 100 1900 420 1900 {lab=track_i}
N 420 1820 420 1900 {lab=track_i}
N 420 1900 420 1980 {lab=track_i}
N 380 1680 420 1680 {lab=cmp_fb}
N 800 1980 840 1980 {lab=cmp_fb}
N 460 1710 460 1760 {lab=track_up}
N 460 1760 460 1790 {lab=track_up}
N 460 1850 460 1900 {lab=track_on}
N 460 1900 460 1950 {lab=track_on}
N 460 1900 760 1900 {lab=track_on}
N 760 1900 760 1950 {lab=track_on}
N 760 1900 930 1900 {lab=track_on}
N 930 1900 980 1900 {lab=track_on}
N 930 1900 930 2220 {lab=track_on}
N 930 2220 1020 2220 {lab=track_on}
N 980 1680 980 1900 {lab=track_on}
N 980 1900 980 1980 {lab=track_on}
N 1020 1710 1020 1900 {lab=track_on_i}
N 1020 1900 1020 1950 {lab=track_on_i}
N 1020 1900 1400 1900 {lab=track_on_i}
N 1400 1680 1400 1900 {lab=track_on_i}
N 1400 1900 1400 1980 {lab=track_on_i}
N 1440 1710 1440 1900 {lab=track_g}
N 1440 1900 1440 1950 {lab=track_g}
N 1440 1900 1640 1900 {lab=track_g}
N 1640 1900 3040 1900 {lab=track_g}
N 1640 1900 1640 2640 {lab=track_g}
N 1640 2640 1800 2640 {lab=track_g}
N 1020 2220 1020 2250 {lab=track_on}
N 1020 2220 1260 2220 {lab=track_on}
N 1260 2220 1260 2250 {lab=track_on}
N 950 2280 980 2280 {lab=dvdd}
N 1180 2280 1220 2280 {lab=dvss}
N 1020 2310 1020 2340 {lab=track_on_p}
N 1020 2340 1260 2340 {lab=track_on_p}
N 1260 2310 1260 2340 {lab=track_on_p}
N 1260 2340 1400 2340 {lab=track_on_p}
N 1400 2220 1400 2340 {lab=track_on_p}
N 1440 2250 1440 2280 {lab=track_gb}
N 1440 2280 1440 2310 {lab=track_gb}
N 1440 2280 3040 2280 {lab=track_gb}
N 1320 2140 1440 2140 {lab=dvdd}
N 1440 2140 1440 2190 {lab=dvdd}
N 1320 2420 1440 2420 {lab=dvss}
N 1440 2370 1440 2420 {lab=dvss}
N 1700 2500 2740 2500 {lab=dvdd}
N 1700 2780 2740 2780 {lab=dvss}
N 1840 2500 1840 2550 {lab=dvdd}
N 1840 2610 1840 2640 {lab=track_d1}
N 1840 2640 1840 2670 {lab=track_d1}
N 1840 2730 1840 2780 {lab=dvss}
N 1800 2580 1800 2640 {lab=track_g}
N 1800 2640 1800 2700 {lab=track_g}
N 1840 2640 2100 2640 {lab=track_d1}
N 2140 2500 2140 2550 {lab=dvdd}
N 2140 2610 2140 2640 {lab=track_d2}
N 2140 2640 2140 2670 {lab=track_d2}
N 2140 2730 2140 2780 {lab=dvss}
N 2100 2580 2100 2640 {lab=track_d1}
N 2100 2640 2100 2700 {lab=track_d1}
N 2140 2640 2400 2640 {lab=track_d2}
N 2440 2500 2440 2550 {lab=dvdd}
N 2440 2610 2440 2640 {lab=track_d3}
N 2440 2640 2440 2670 {lab=track_d3}
N 2440 2730 2440 2780 {lab=dvss}
N 2400 2580 2400 2640 {lab=track_d2}
N 2400 2640 2400 2700 {lab=track_d2}
N 2440 2640 2700 2640 {lab=track_d3}
N 2740 2500 2740 2550 {lab=dvdd}
N 2740 2610 2740 2640 {lab=track_fb}
N 2740 2640 2740 2670 {lab=track_fb}
N 2740 2730 2740 2780 {lab=dvss}
N 2700 2580 2700 2640 {lab=track_d3}
N 2700 2640 2700 2700 {lab=track_d3}
N 2740 2640 2840 2640 {lab=track_fb}
N 100 1680 140 1680 {lab=dvdd}
N 100 1980 140 1980 {lab=dvss}
N 460 1680 500 1680 {lab=dvdd}
N 460 1820 500 1820 {lab=dvdd}
N 460 1980 500 1980 {lab=dvss}
N 720 1980 760 1980 {lab=dvss}
N 1020 1680 1060 1680 {lab=dvdd}
N 1020 1980 1060 1980 {lab=dvss}
N 1440 1680 1480 1680 {lab=dvdd}
N 1440 1980 1480 1980 {lab=dvss}
N 1020 2280 1060 2280 {lab=dvss}
N 1260 2280 1300 2280 {lab=dvdd}
N 1440 2220 1480 2220 {lab=dvdd}
N 1440 2340 1480 2340 {lab=dvss}
N 1840 2580 1880 2580 {lab=dvdd}
N 1840 2700 1880 2700 {lab=dvss}
N 2140 2580 2180 2580 {lab=dvdd}
N 2140 2700 2180 2700 {lab=dvss}
N 2440 2580 2480 2580 {lab=dvdd}
N 2440 2700 2480 2700 {lab=dvss}
N 2740 2580 2780 2580 {lab=dvdd}
N 2740 2700 2780 2700 {lab=dvss}
C {lab_pin.sym} 0 1600 0 0 {name=l40 lab=dvdd}
C {lab_pin.sym} 0 2060 0 0 {name=l41 lab=dvss}
C {lab_pin.sym} 380 1680 0 0 {name=l42 lab=cmp_fb}
C {lab_pin.sym} 840 1980 0 1 {name=l43 lab=cmp_fb}
C {lab_pin.sym} 460 1760 0 1 {name=l44 lab=track_up}
C {lab_wire.sym} 380 1900 0 0 {name=l45 lab=track_i}
C {lab_wire.sym} 720 1900 0 0 {name=l46 lab=track_on}
C {lab_wire.sym} 1360 1900 0 0 {name=l47 lab=track_on_i}
C {lab_wire.sym} 1380 2340 0 0 {name=l48 lab=track_on_p}
C {lab_pin.sym} 950 2280 0 0 {name=l49 lab=dvdd}
C {lab_pin.sym} 1180 2280 0 0 {name=l50 lab=dvss}
C {lab_pin.sym} 1320 2140 0 0 {name=l51 lab=dvdd}
C {lab_pin.sym} 1320 2420 0 0 {name=l52 lab=dvss}
C {lab_pin.sym} 1700 2500 0 0 {name=l53 lab=dvdd}
C {lab_pin.sym} 1700 2780 0 0 {name=l54 lab=dvss}
C {lab_wire.sym} 2080 2640 0 0 {name=l55 lab=track_d1}
C {lab_wire.sym} 2380 2640 0 0 {name=l56 lab=track_d2}
C {lab_wire.sym} 2680 2640 0 0 {name=l57 lab=track_d3}
C {lab_pin.sym} 2840 2640 0 1 {name=l58 lab=track_fb}
C {lab_pin.sym} 140 1680 0 1 {name=l59 lab=dvdd}
C {lab_pin.sym} 140 1980 0 1 {name=l60 lab=dvss}
C {lab_pin.sym} 500 1680 0 1 {name=l61 lab=dvdd}
C {lab_pin.sym} 500 1820 0 1 {name=l62 lab=dvdd}
C {lab_pin.sym} 500 1980 0 1 {name=l63 lab=dvss}
C {lab_pin.sym} 720 1980 0 0 {name=l64 lab=dvss}
C {lab_pin.sym} 1060 1680 0 1 {name=l65 lab=dvdd}
C {lab_pin.sym} 1060 1980 0 1 {name=l66 lab=dvss}
C {lab_pin.sym} 1480 1680 0 1 {name=l67 lab=dvdd}
C {lab_pin.sym} 1480 1980 0 1 {name=l68 lab=dvss}
C {lab_pin.sym} 1060 2280 0 1 {name=l69 lab=dvss}
C {lab_pin.sym} 1300 2280 0 1 {name=l70 lab=dvdd}
C {lab_pin.sym} 1480 2220 0 1 {name=l71 lab=dvdd}
C {lab_pin.sym} 1480 2340 0 1 {name=l72 lab=dvss}
C {lab_pin.sym} 1880 2580 0 1 {name=l73 lab=dvdd}
C {lab_pin.sym} 1880 2700 0 1 {name=l74 lab=dvss}
C {lab_pin.sym} 2180 2580 0 1 {name=l75 lab=dvdd}
C {lab_pin.sym} 2180 2700 0 1 {name=l76 lab=dvss}
C {lab_pin.sym} 2480 2580 0 1 {name=l77 lab=dvdd}
C {lab_pin.sym} 2480 2700 0 1 {name=l78 lab=dvss}
C {lab_pin.sym} 2780 2580 0 1 {name=l79 lab=dvdd}
C {lab_pin.sym} 2780 2700 0 1 {name=l80 lab=dvss}
N 0 2940 1440 2940 {lab=dvdd}
N 100 2940 100 2990 {lab=dvdd}
N 460 2940 460 2990 {lab=dvdd}
N 1020 2940 1020 2990 {lab=dvdd}
N 1440 2940 1440 2990 {lab=dvdd}
N 0 3400 1440 3400 {lab=dvss}
N 100 3350 100 3400 {lab=dvss}
N 460 3350 460 3400 {lab=dvss}
N 760 3350 760 3400 {lab=dvss}
N 1020 3350 1020 3400 {lab=dvss}
N 1440 3350 1440 3400 {lab=dvss}
N -300 3240 60 3240 {lab=cmp}
N 60 3020 60 3240 {lab=cmp}
N 60 3240 60 3320 {lab=cmp}
N 100 3050 100 3240 {lab=cmp_i}
N 100 3240 100 3290 {lab=cmp_i}
N 100 3240 420 3240 {lab=cmp_i}
N 420 3160 420 3240 {lab=cmp_i}
N 420 3240 420 3320 {lab=cmp_i}
N 380 3020 420 3020 {lab=track_fb}
N 800 3320 840 3320 {lab=track_fb}
N 460 3050 460 3100 {lab=cmp_up}
N 460 3100 460 3130 {lab=cmp_up}
N 460 3190 460 3240 {lab=cmp_on}
N 460 3240 460 3290 {lab=cmp_on}
N 460 3240 760 3240 {lab=cmp_on}
N 760 3240 760 3290 {lab=cmp_on}
N 760 3240 930 3240 {lab=cmp_on}
N 930 3240 980 3240 {lab=cmp_on}
N 930 3240 930 3560 {lab=cmp_on}
N 930 3560 1020 3560 {lab=cmp_on}
N 980 3020 980 3240 {lab=cmp_on}
N 980 3240 980 3320 {lab=cmp_on}
N 1020 3050 1020 3240 {lab=cmp_on_i}
N 1020 3240 1020 3290 {lab=cmp_on_i}
N 1020 3240 1400 3240 {lab=cmp_on_i}
N 1400 3020 1400 3240 {lab=cmp_on_i}
N 1400 3240 1400 3320 {lab=cmp_on_i}
N 1440 3050 1440 3240 {lab=cmp_g}
N 1440 3240 1440 3290 {lab=cmp_g}
N 1440 3240 1640 3240 {lab=cmp_g}
N 1640 3240 3040 3240 {lab=cmp_g}
N 1640 3240 1640 3980 {lab=cmp_g}
N 1640 3980 1800 3980 {lab=cmp_g}
N 1020 3560 1020 3590 {lab=cmp_on}
N 1020 3560 1260 3560 {lab=cmp_on}
N 1260 3560 1260 3590 {lab=cmp_on}
N 950 3620 980 3620 {lab=dvdd}
N 1180 3620 1220 3620 {lab=dvss}
N 1020 3650 1020 3680 {lab=cmp_on_p}
N 1020 3680 1260 3680 {lab=cmp_on_p}
N 1260 3650 1260 3680 {lab=cmp_on_p}
N 1260 3680 1400 3680 {lab=cmp_on_p}
N 1400 3560 1400 3680 {lab=cmp_on_p}
N 1440 3590 1440 3620 {lab=cmp_gb}
N 1440 3620 1440 3650 {lab=cmp_gb}
N 1440 3620 3040 3620 {lab=cmp_gb}
N 1320 3480 1440 3480 {lab=dvdd}
N 1440 3480 1440 3530 {lab=dvdd}
N 1320 3760 1440 3760 {lab=dvss}
N 1440 3710 1440 3760 {lab=dvss}
N 1700 3840 2740 3840 {lab=dvdd}
N 1700 4120 2740 4120 {lab=dvss}
N 1840 3840 1840 3890 {lab=dvdd}
N 1840 3950 1840 3980 {lab=cmp_d1}
N 1840 3980 1840 4010 {lab=cmp_d1}
N 1840 4070 1840 4120 {lab=dvss}
N 1800 3920 1800 3980 {lab=cmp_g}
N 1800 3980 1800 4040 {lab=cmp_g}
N 1840 3980 2100 3980 {lab=cmp_d1}
N 2140 3840 2140 3890 {lab=dvdd}
N 2140 3950 2140 3980 {lab=cmp_d2}
N 2140 3980 2140 4010 {lab=cmp_d2}
N 2140 4070 2140 4120 {lab=dvss}
N 2100 3920 2100 3980 {lab=cmp_d1}
N 2100 3980 2100 4040 {lab=cmp_d1}
N 2140 3980 2400 3980 {lab=cmp_d2}
N 2440 3840 2440 3890 {lab=dvdd}
N 2440 3950 2440 3980 {lab=cmp_d3}
N 2440 3980 2440 4010 {lab=cmp_d3}
N 2440 4070 2440 4120 {lab=dvss}
N 2400 3920 2400 3980 {lab=cmp_d2}
N 2400 3980 2400 4040 {lab=cmp_d2}
N 2440 3980 2700 3980 {lab=cmp_d3}
N 2740 3840 2740 3890 {lab=dvdd}
N 2740 3950 2740 3980 {lab=cmp_fb}
N 2740 3980 2740 4010 {lab=cmp_fb}
N 2740 4070 2740 4120 {lab=dvss}
N 2700 3920 2700 3980 {lab=cmp_d3}
N 2700 3980 2700 4040 {lab=cmp_d3}
N 2740 3980 2840 3980 {lab=cmp_fb}
N 100 3020 140 3020 {lab=dvdd}
N 100 3320 140 3320 {lab=dvss}
N 460 3020 500 3020 {lab=dvdd}
N 460 3160 500 3160 {lab=dvdd}
N 460 3320 500 3320 {lab=dvss}
N 720 3320 760 3320 {lab=dvss}
N 1020 3020 1060 3020 {lab=dvdd}
N 1020 3320 1060 3320 {lab=dvss}
N 1440 3020 1480 3020 {lab=dvdd}
N 1440 3320 1480 3320 {lab=dvss}
N 1020 3620 1060 3620 {lab=dvss}
N 1260 3620 1300 3620 {lab=dvdd}
N 1440 3560 1480 3560 {lab=dvdd}
N 1440 3680 1480 3680 {lab=dvss}
N 1840 3920 1880 3920 {lab=dvdd}
N 1840 4040 1880 4040 {lab=dvss}
N 2140 3920 2180 3920 {lab=dvdd}
N 2140 4040 2180 4040 {lab=dvss}
N 2440 3920 2480 3920 {lab=dvdd}
N 2440 4040 2480 4040 {lab=dvss}
N 2740 3920 2780 3920 {lab=dvdd}
N 2740 4040 2780 4040 {lab=dvss}
C {lab_pin.sym} 0 2940 0 0 {name=l81 lab=dvdd}
C {lab_pin.sym} 0 3400 0 0 {name=l82 lab=dvss}
C {lab_pin.sym} 380 3020 0 0 {name=l83 lab=track_fb}
C {lab_pin.sym} 840 3320 0 1 {name=l84 lab=track_fb}
C {lab_pin.sym} 460 3100 0 1 {name=l85 lab=cmp_up}
C {lab_wire.sym} 380 3240 0 0 {name=l86 lab=cmp_i}
C {lab_wire.sym} 720 3240 0 0 {name=l87 lab=cmp_on}
C {lab_wire.sym} 1360 3240 0 0 {name=l88 lab=cmp_on_i}
C {lab_wire.sym} 1380 3680 0 0 {name=l89 lab=cmp_on_p}
C {lab_pin.sym} 950 3620 0 0 {name=l90 lab=dvdd}
C {lab_pin.sym} 1180 3620 0 0 {name=l91 lab=dvss}
C {lab_pin.sym} 1320 3480 0 0 {name=l92 lab=dvdd}
C {lab_pin.sym} 1320 3760 0 0 {name=l93 lab=dvss}
C {lab_pin.sym} 1700 3840 0 0 {name=l94 lab=dvdd}
C {lab_pin.sym} 1700 4120 0 0 {name=l95 lab=dvss}
C {lab_wire.sym} 2080 3980 0 0 {name=l96 lab=cmp_d1}
C {lab_wire.sym} 2380 3980 0 0 {name=l97 lab=cmp_d2}
C {lab_wire.sym} 2680 3980 0 0 {name=l98 lab=cmp_d3}
C {lab_pin.sym} 2840 3980 0 1 {name=l99 lab=cmp_fb}
C {lab_pin.sym} 140 3020 0 1 {name=l100 lab=dvdd}
C {lab_pin.sym} 140 3320 0 1 {name=l101 lab=dvss}
C {lab_pin.sym} 500 3020 0 1 {name=l102 lab=dvdd}
C {lab_pin.sym} 500 3160 0 1 {name=l103 lab=dvdd}
C {lab_pin.sym} 500 3320 0 1 {name=l104 lab=dvss}
C {lab_pin.sym} 720 3320 0 0 {name=l105 lab=dvss}
C {lab_pin.sym} 1060 3020 0 1 {name=l106 lab=dvdd}
C {lab_pin.sym} 1060 3320 0 1 {name=l107 lab=dvss}
C {lab_pin.sym} 1480 3020 0 1 {name=l108 lab=dvdd}
C {lab_pin.sym} 1480 3320 0 1 {name=l109 lab=dvss}
C {lab_pin.sym} 1060 3620 0 1 {name=l110 lab=dvss}
C {lab_pin.sym} 1300 3620 0 1 {name=l111 lab=dvdd}
C {lab_pin.sym} 1480 3560 0 1 {name=l112 lab=dvdd}
C {lab_pin.sym} 1480 3680 0 1 {name=l113 lab=dvss}
C {lab_pin.sym} 1880 3920 0 1 {name=l114 lab=dvdd}
C {lab_pin.sym} 1880 4040 0 1 {name=l115 lab=dvss}
C {lab_pin.sym} 2180 3920 0 1 {name=l116 lab=dvdd}
C {lab_pin.sym} 2180 4040 0 1 {name=l117 lab=dvss}
C {lab_pin.sym} 2480 3920 0 1 {name=l118 lab=dvdd}
C {lab_pin.sym} 2480 4040 0 1 {name=l119 lab=dvss}
C {lab_pin.sym} 2780 3920 0 1 {name=l120 lab=dvdd}
C {lab_pin.sym} 2780 4040 0 1 {name=l121 lab=dvss}
N 0 4280 640 4280 {lab=dvdd}
N 100 4280 100 4330 {lab=dvdd}
N 640 4280 640 4330 {lab=dvdd}
N -300 4560 640 4560 {lab=dvss}
N 100 4510 100 4560 {lab=dvss}
N 640 4510 640 4560 {lab=dvss}
N -300 4420 60 4420 {lab=latch}
N 60 4360 60 4420 {lab=latch}
N 60 4420 60 4480 {lab=latch}
N 100 4390 100 4420 {lab=latch_i}
N 100 4420 100 4450 {lab=latch_i}
N 100 4420 600 4420 {lab=latch_i}
N 600 4360 600 4420 {lab=latch_i}
N 600 4420 600 4480 {lab=latch_i}
N 640 4390 640 4420 {lab=latch_g}
N 640 4420 640 4450 {lab=latch_g}
N 640 4420 3040 4420 {lab=latch_g}
N 100 4360 140 4360 {lab=dvdd}
N 100 4480 140 4480 {lab=dvss}
N 640 4360 680 4360 {lab=dvdd}
N 640 4480 680 4480 {lab=dvss}
C {lab_pin.sym} 0 4280 0 0 {name=l130 lab=dvdd}
C {lab_wire.sym} 420 4420 0 0 {name=l131 lab=latch_i}
C {lab_pin.sym} 140 4360 0 1 {name=l132 lab=dvdd}
C {lab_pin.sym} 140 4480 0 1 {name=l133 lab=dvss}
C {lab_pin.sym} 680 4360 0 1 {name=l134 lab=dvdd}
C {lab_pin.sym} 680 4480 0 1 {name=l135 lab=dvss}
T {RESET SWITCHES} -300 -80 0 0 0.3 0.3 {}
T {In power-down res1, res2 and track are high and cmp and latch low, so one device of every
stage below has all of dvdd across it while off. Those PMOS are HVT and those NMOS 0.18 um long,
which takes the leakage at ff, 125 C from 2.7 uA to a few nanoamperes.} 900 -120 0 0 0.18 0.18 {}
T {The complement goes through an always-on pass gate in place of the first inverter,
so both gates of a switch move together and their injections cancel.} 900 260 0 0 0.18 0.18 {}
T {TRACK CHANNEL} -300 1520 0 0 0.3 0.3 {}
T {BREAK-BEFORE-MAKE NOR} 380 1550 0 0 0.2 0.2 {}
T {MUX GATE DRIVER} 960 1550 0 0 0.2 0.2 {}
T {DELAY CHAIN} 1760 2450 0 0 0.2 0.2 {}
T {A mux gate may close only after the delayed copy of the other gate has opened,
which keeps both gates open for the chain delay whenever track and cmp change
on the same edge.} 1760 1700 0 0 0.18 0.18 {}
T {CMP CHANNEL} -300 2860 0 0 0.3 0.3 {}
T {BREAK-BEFORE-MAKE NOR} 380 2890 0 0 0.2 0.2 {}
T {MUX GATE DRIVER} 960 2890 0 0 0.2 0.2 {}
T {DELAY CHAIN} 1760 3790 0 0 0.2 0.2 {}
T {LATCH CLOCK} -300 4200 0 0 0.3 0.3 {}
T {HVT, off in power-down;
1.26 makes up for the HVT drive} 130 108 0 0 0.15 0.15 {}
T {L = 0.18 for leakage} 130 228 0 0 0.15 0.15 {}
T {HVT, sized for the larger Sfb1
gate, 1.5x for the HVT drive} 670 108 0 0 0.15 0.15 {}
T {sized for the larger Sfb1 gate,
L = 0.18 for leakage} 670 228 0 0 0.15 0.15 {}
T {MR1GN, MR1GP: same size as the first
inverter for a similar delay} 120 568 0 0 0.15 0.15 {}
T {equal to the true output driver,
so both gates move together} 670 468 0 0 0.15 0.15 {}
T {equal to the true output driver,
so both gates move together} 670 588 0 0 0.15 0.15 {}
T {HVT, off in power-down;
1.26 makes up for the HVT drive} 130 908 0 0 0.15 0.15 {}
T {L = 0.18 for leakage} 130 1028 0 0 0.15 0.15 {}
T {HVT, Sfb2 is a small gate} 670 908 0 0 0.15 0.15 {}
T {minimum W, L = 0.18 for leakage} 670 1028 0 0 0.15 0.15 {}
T {MR2GN, MR2GP: same size as the first
inverter for a similar delay} 120 1368 0 0 0.15 0.15 {}
T {equal to the true output driver,
so both gates move together} 670 1268 0 0 0.15 0.15 {}
T {equal to the true output driver,
so both gates move together} 670 1388 0 0 0.15 0.15 {}
T {HVT, off in power-down; wide so
that track opens early on its fall} 130 1708 0 0 0.15 0.15 {}
T {L = 0.18 for leakage} 130 2008 0 0 0.15 0.15 {}
T {series HVT PMOS of the NOR,
wide to close the gate soon
after the gap} 490 1708 0 0 0.15 0.15 {}
T {series HVT PMOS of the NOR,
wide to close the gate soon
after the gap} 490 1848 0 0 0.15 0.15 {}
T {parallel NMOS of the NOR,
0.84 to open track fast,
L = 0.18 for leakage} 490 2008 0 0 0.15 0.15 {}
T {parallel NMOS of the NOR,
0.84 to open track fast,
L = 0.18 for leakage} 730 2008 0 1 0.15 0.15 {}
T {HVT, 1.26 makes up
for the HVT drive} 1050 1708 0 0 0.15 0.15 {}
T {L = 0.18 for leakage} 1050 2008 0 0 0.15 0.15 {}
T {HVT, drives the threshold gate,
1.5x for the HVT drive} 1470 1708 0 0 0.15 0.15 {}
T {drives the threshold gate,
L = 0.18 for leakage} 1470 2008 0 0 0.15 0.15 {}
T {MTRGN, MTRGP: same size as the first
inverter for a similar delay} 1040 2348 0 0 0.15 0.15 {}
T {equal to the true output driver,
so both gates move together} 1470 2248 0 0 0.15 0.15 {}
T {equal to the true output driver,
so both gates move together} 1470 2368 0 0 0.15 0.15 {}
T {equal W, the weaker PMOS
only lengthens the gap} 1870 2608 0 0 0.15 0.15 {}
T {0.84/0.8 set about 1.7 ns at
ff_hot with the drawn wiring,
1.3 ns without it} 1870 2728 0 0 0.15 0.15 {}
T {equal W, the weaker PMOS
only lengthens the gap} 2170 2608 0 0 0.15 0.15 {}
T {long channel for
delay, as MTD1N} 2170 2728 0 0 0.15 0.15 {}
T {equal W, the weaker PMOS
only lengthens the gap} 2470 2608 0 0 0.15 0.15 {}
T {long channel for
delay, as MTD1N} 2470 2728 0 0 0.15 0.15 {}
T {equal W, the weaker PMOS
only lengthens the gap} 2770 2608 0 0 0.15 0.15 {}
T {long channel for
delay, as MTD1N} 2770 2728 0 0 0.15 0.15 {}
T {HVT, off in power-down; wide so
that cmp opens early on its fall} 130 3048 0 0 0.15 0.15 {}
T {L = 0.18 for leakage} 130 3348 0 0 0.15 0.15 {}
T {series HVT PMOS of the NOR,
wide to close the gate soon
after the gap} 490 3048 0 0 0.15 0.15 {}
T {series HVT PMOS of the NOR,
wide to close the gate soon
after the gap} 490 3188 0 0 0.15 0.15 {}
T {parallel NMOS of the NOR,
0.84 to open cmp fast,
L = 0.18 for leakage} 490 3348 0 0 0.15 0.15 {}
T {parallel NMOS of the NOR,
0.84 to open cmp fast,
L = 0.18 for leakage} 730 3348 0 1 0.15 0.15 {}
T {HVT, 1.26 makes up
for the HVT drive} 1050 3048 0 0 0.15 0.15 {}
T {L = 0.18 for leakage} 1050 3348 0 0 0.15 0.15 {}
T {HVT, drives the input gate, twice
the threshold-gate driver like its load} 1470 3048 0 0 0.15 0.15 {}
T {twice the threshold-gate driver,
L = 0.18 for leakage} 1470 3348 0 0 0.15 0.15 {}
T {MCMGN, MCMGP: same size as the first
inverter for a similar delay} 1040 3688 0 0 0.15 0.15 {}
T {equal to the true output driver,
so both gates move together} 1470 3588 0 0 0.15 0.15 {}
T {equal to the true output driver,
so both gates move together} 1470 3708 0 0 0.15 0.15 {}
T {equal W, the weaker PMOS
only lengthens the gap} 1870 3948 0 0 0.15 0.15 {}
T {long channel for
delay, as MTD1N} 1870 4068 0 0 0.15 0.15 {}
T {equal W, the weaker PMOS
only lengthens the gap} 2170 3948 0 0 0.15 0.15 {}
T {long channel for
delay, as MTD1N} 2170 4068 0 0 0.15 0.15 {}
T {equal W, the weaker PMOS
only lengthens the gap} 2470 3948 0 0 0.15 0.15 {}
T {long channel for
delay, as MTD1N} 2470 4068 0 0 0.15 0.15 {}
T {equal W, the weaker PMOS
only lengthens the gap} 2770 3948 0 0 0.15 0.15 {}
T {long channel for
delay, as MTD1N} 2770 4068 0 0 0.15 0.15 {}
T {HVT, 1.26 makes up
for the HVT drive} 130 4388 0 0 0.15 0.15 {}
T {L = 0.18, off in power-down} 130 4508 0 0 0.15 0.15 {}
T {HVT, off in power-down;
3:1 on MLBN for the HVT drive} 670 4388 0 0 0.15 0.15 {}
T {drives tail, precharge and dummy
gates of the latch; L = 0.18 for leakage} 670 4508 0 0 0.15 0.15 {}
