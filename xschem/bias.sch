v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=avdd}
C {iopin.sym} -400 880 0 1 {name=p2 lab=avss}
C {ipin.sym} -400 330 0 0 {name=p3 lab=en}
C {opin.sym} 4320 640 0 0 {name=p4 lab=vbn}
C {opin.sym} 4320 700 0 0 {name=p5 lab=vcn}
C {opin.sym} 4320 260 0 0 {name=p6 lab=vcp}
C {opin.sym} 4320 200 0 0 {name=p7 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} -20 100 0 0 {name=MIP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 240 0 0 {name=MIP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 420 0 0 {name=MIN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 560 0 0 {name=MIN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=MP1 L=1 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 220 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 360 0 0 {name=MN5 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2240 100 0 0 {name=MP2 L=1 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 360 0 1 {name=MN2 L=1 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2260 500 0 0 {name=R1 W=0.35 L=4.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2260 640 0 0 {name=R2 W=0.35 L=4.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2240 780 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 100 0 1 {name=MP3 L=1 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 220 0 1 {name=MS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 360 0 1 {name=MN3 L=2.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2960 100 0 0 {name=MP4 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 360 0 0 {name=MN4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 480 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3140 100 0 0 {name=MP5 L=1 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3140 220 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3140 360 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4020 100 0 0 {name=MPD1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3680 100 0 0 {name=MPD2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3680 780 0 0 {name=MND1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4020 780 0 0 {name=MND2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=MPX L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 100 2 1 {name=CX model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MNX1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 520 0 0 {name=MNX2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 400 0 1 {name=MNI1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 520 0 1 {name=MNI2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 640 0 1 {name=MNI3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 400 0 1 {name=MNJ1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 520 0 1 {name=MNJ2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 640 0 1 {name=MNJ3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -400 0 4040 0 {lab=avdd}
N -400 880 4040 880 {lab=avss}
N 0 0 0 70 {lab=avdd}
N 0 130 0 170 {lab=ip}
N 0 170 0 210 {lab=ip}
N 0 270 0 330 {lab=en_b}
N 0 330 0 390 {lab=en_b}
N 0 330 120 330 {lab=en_b}
N 0 450 0 490 {lab=in}
N 0 490 0 530 {lab=in}
N 0 590 0 880 {lab=avss}
N -40 100 -40 240 {lab=en}
N -40 240 -40 330 {lab=en}
N -40 330 -40 420 {lab=en}
N -40 420 -40 560 {lab=en}
N -400 330 -40 330 {lab=en}
N 0 100 40 100 {lab=avdd}
N 0 240 40 240 {lab=avdd}
N 0 420 40 420 {lab=avss}
N 0 560 40 560 {lab=avss}
N 1260 0 1260 70 {lab=avdd}
N 1480 0 1480 70 {lab=avdd}
N 1260 130 1260 250 {lab=x}
N 1260 250 1260 370 {lab=x}
N 1480 130 1480 250 {lab=x}
N 1260 250 1480 250 {lab=x}
N 980 250 1260 250 {lab=x}
N 640 250 980 250 {lab=x}
N 980 250 980 400 {lab=x}
N 940 400 980 400 {lab=x}
N 640 250 640 400 {lab=x}
N 600 400 640 400 {lab=x}
N 1260 430 1260 460 {lab=xs}
N 1260 460 1260 490 {lab=xs}
N 1260 550 1260 880 {lab=avss}
N 1220 400 1220 460 {lab=vbn}
N 1220 460 1220 520 {lab=vbn}
N 1180 460 1220 460 {lab=vbn}
N 1180 100 1220 100 {lab=en}
N 1260 100 1300 100 {lab=avdd}
N 1260 400 1300 400 {lab=avss}
N 1260 520 1300 520 {lab=avss}
N 560 0 560 370 {lab=avdd}
N 560 430 560 460 {lab=ni1}
N 560 460 560 490 {lab=ni1}
N 560 550 560 580 {lab=ni2}
N 560 580 560 610 {lab=ni2}
N 560 670 560 710 {lab=vbn}
N 600 520 640 520 {lab=en}
N 640 520 640 580 {lab=en}
N 640 580 640 640 {lab=en}
N 600 640 640 640 {lab=en}
N 640 580 680 580 {lab=en}
N 520 400 560 400 {lab=avss}
N 520 520 560 520 {lab=avss}
N 520 640 560 640 {lab=avss}
N 900 330 900 370 {lab=vbp}
N 900 430 900 460 {lab=nj1}
N 900 460 900 490 {lab=nj1}
N 900 550 900 580 {lab=nj2}
N 900 580 900 610 {lab=nj2}
N 900 670 900 880 {lab=avss}
N 940 520 980 520 {lab=en}
N 980 520 980 580 {lab=en}
N 980 580 980 640 {lab=en}
N 940 640 980 640 {lab=en}
N 980 580 1020 580 {lab=en}
N 860 400 900 400 {lab=avss}
N 860 520 900 520 {lab=avss}
N 860 640 900 640 {lab=avss}
N 1900 0 1900 70 {lab=avdd}
N 1900 130 1900 160 {lab=p3}
N 1900 160 1900 190 {lab=p3}
N 1900 250 1900 290 {lab=vcn}
N 1900 290 1900 330 {lab=vcn}
N 1940 360 1940 290 {lab=vcn}
N 1900 290 1940 290 {lab=vcn}
N 1940 290 1980 290 {lab=vcn}
N 1900 390 1900 880 {lab=avss}
N 1940 220 1980 220 {lab=en_b}
N 1940 100 2220 100 {lab=vbp}
N 1860 100 1900 100 {lab=avdd}
N 1860 220 1900 220 {lab=avdd}
N 1860 360 1900 360 {lab=avss}
N 2260 0 2260 70 {lab=avdd}
N 2260 130 2260 170 {lab=vbp}
N 2260 170 2260 330 {lab=vbp}
N 2200 100 2200 170 {lab=vbp}
N 2200 170 2260 170 {lab=vbp}
N 2260 170 2540 170 {lab=vbp}
N 2540 170 2540 100 {lab=vbp}
N 2540 100 2580 100 {lab=vbp}
N 2260 390 2260 430 {lab=r1}
N 2260 430 2260 470 {lab=r1}
N 2260 530 2260 570 {lab=r2}
N 2260 570 2260 610 {lab=r2}
N 2260 670 2260 710 {lab=r3}
N 2260 710 2260 750 {lab=r3}
N 2260 810 2260 880 {lab=avss}
N 2180 780 2220 780 {lab=en}
N 2260 100 2300 100 {lab=avdd}
N 2220 360 2260 360 {lab=avss}
N 2200 500 2240 500 {lab=avss}
N 2200 640 2240 640 {lab=avss}
N 2260 780 2300 780 {lab=avss}
N 2620 0 2620 70 {lab=avdd}
N 2620 130 2620 160 {lab=p1}
N 2620 160 2620 190 {lab=p1}
N 2620 250 2620 290 {lab=va}
N 2620 290 2620 330 {lab=va}
N 2300 360 2580 360 {lab=va}
N 2540 360 2540 290 {lab=va}
N 2540 290 2620 290 {lab=va}
N 2900 290 2900 360 {lab=vbn}
N 2900 360 2940 360 {lab=vbn}
N 2540 220 2580 220 {lab=en_b}
N 2620 390 2620 880 {lab=avss}
N 2620 100 2660 100 {lab=avdd}
N 2620 220 2660 220 {lab=avdd}
N 2620 360 2660 360 {lab=avss}
N 2980 0 2980 70 {lab=avdd}
N 2980 130 2980 170 {lab=vcp}
N 2980 170 2980 330 {lab=vcp}
N 2940 100 2900 100 {lab=vcp}
N 2900 100 2900 170 {lab=vcp}
N 2900 170 2980 170 {lab=vcp}
N 2980 390 2980 420 {lab=n4}
N 2980 420 2980 450 {lab=n4}
N 2980 510 2980 880 {lab=avss}
N 2900 480 2940 480 {lab=en}
N 2980 100 3020 100 {lab=avdd}
N 2980 360 3020 360 {lab=avss}
N 2980 480 3020 480 {lab=avss}
N 3700 0 3700 70 {lab=avdd}
N 4040 0 4040 70 {lab=avdd}
N 3700 130 3700 260 {lab=vcp}
N 3700 260 4320 260 {lab=vcp}
N 4040 130 4040 200 {lab=vbp}
N 4040 200 4320 200 {lab=vbp}
N 3700 750 3700 640 {lab=vbn}
N 3700 640 4320 640 {lab=vbn}
N 4040 750 4040 700 {lab=vcn}
N 4040 700 4320 700 {lab=vcn}
N 3700 810 3700 880 {lab=avss}
N 4040 810 4040 880 {lab=avss}
N 3620 100 3660 100 {lab=en}
N 3960 100 4000 100 {lab=en}
N 3620 780 3660 780 {lab=en_b}
N 3960 780 4000 780 {lab=en_b}
N 3700 100 3740 100 {lab=avdd}
N 4040 100 4080 100 {lab=avdd}
N 3700 780 3740 780 {lab=avss}
N 4040 780 4080 780 {lab=avss}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=ip}
C {lab_pin.sym} 120 330 0 1 {name=l2 lab=en_b}
C {lab_pin.sym} 0 490 0 0 {name=l3 lab=in}
C {lab_pin.sym} 40 100 0 1 {name=l4 lab=avdd}
C {lab_pin.sym} 40 240 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 40 420 0 1 {name=l6 lab=avss}
C {lab_pin.sym} 40 560 0 1 {name=l7 lab=avss}
C {lab_wire.sym} 1120 250 0 0 {name=l8 lab=x}
C {lab_pin.sym} 1260 460 0 0 {name=l9 lab=xs}
C {lab_pin.sym} 1180 460 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1180 100 0 0 {name=l11 lab=en}
C {lab_pin.sym} 1300 100 0 1 {name=l12 lab=avdd}
C {lab_pin.sym} 1300 400 0 1 {name=l13 lab=avss}
C {lab_pin.sym} 1300 520 0 1 {name=l14 lab=avss}
C {lab_pin.sym} 560 460 0 1 {name=l15 lab=ni1}
C {lab_pin.sym} 560 580 0 1 {name=l16 lab=ni2}
C {lab_pin.sym} 560 710 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 680 580 0 1 {name=l18 lab=en}
C {lab_pin.sym} 520 400 0 0 {name=l19 lab=avss}
C {lab_pin.sym} 520 520 0 0 {name=l20 lab=avss}
C {lab_pin.sym} 520 640 0 0 {name=l21 lab=avss}
C {lab_pin.sym} 900 330 0 1 {name=l22 lab=vbp}
C {lab_pin.sym} 900 460 0 1 {name=l23 lab=nj1}
C {lab_pin.sym} 900 580 0 1 {name=l24 lab=nj2}
C {lab_pin.sym} 1020 580 0 1 {name=l25 lab=en}
C {lab_pin.sym} 860 400 0 0 {name=l26 lab=avss}
C {lab_pin.sym} 860 520 0 0 {name=l27 lab=avss}
C {lab_pin.sym} 860 640 0 0 {name=l28 lab=avss}
C {lab_pin.sym} 1900 160 0 1 {name=l29 lab=p3}
C {lab_pin.sym} 1980 290 0 1 {name=l30 lab=vcn}
C {lab_pin.sym} 1980 220 0 1 {name=l31 lab=en_b}
C {lab_pin.sym} 1860 100 0 0 {name=l32 lab=avdd}
C {lab_pin.sym} 1860 220 0 0 {name=l33 lab=avdd}
C {lab_pin.sym} 1860 360 0 0 {name=l34 lab=avss}
C {lab_wire.sym} 2440 170 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} 2260 430 0 1 {name=l36 lab=r1}
C {lab_pin.sym} 2260 570 0 1 {name=l37 lab=r2}
C {lab_pin.sym} 2260 710 0 1 {name=l38 lab=r3}
C {lab_pin.sym} 2180 780 0 0 {name=l39 lab=en}
C {lab_pin.sym} 2300 100 0 1 {name=l40 lab=avdd}
C {lab_pin.sym} 2220 360 0 0 {name=l41 lab=avss}
C {lab_pin.sym} 2200 500 0 0 {name=l42 lab=avss}
C {lab_pin.sym} 2200 640 0 0 {name=l43 lab=avss}
C {lab_pin.sym} 2300 780 0 1 {name=l44 lab=avss}
C {lab_pin.sym} 2620 160 0 0 {name=l45 lab=p1}
C {lab_wire.sym} 2580 290 0 0 {name=l46 lab=va}
C {lab_pin.sym} 2900 290 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 2540 220 0 0 {name=l47 lab=en_b}
C {lab_pin.sym} 2660 100 0 1 {name=l48 lab=avdd}
C {lab_pin.sym} 2660 220 0 1 {name=l49 lab=avdd}
C {lab_pin.sym} 2660 360 0 1 {name=l50 lab=avss}
C {lab_wire.sym} 2960 170 0 0 {name=l51 lab=vcp}
C {lab_pin.sym} 2980 420 0 0 {name=l52 lab=n4}
C {lab_pin.sym} 2900 480 0 0 {name=l53 lab=en}
C {lab_pin.sym} 3020 100 0 1 {name=l54 lab=avdd}
C {lab_pin.sym} 3020 360 0 1 {name=l55 lab=avss}
C {lab_pin.sym} 3020 480 0 1 {name=l56 lab=avss}
C {lab_pin.sym} 3620 100 0 0 {name=l57 lab=en}
C {lab_pin.sym} 3960 100 0 0 {name=l58 lab=en}
C {lab_pin.sym} 3620 780 0 0 {name=l59 lab=en_b}
C {lab_pin.sym} 3960 780 0 0 {name=l60 lab=en_b}
C {lab_pin.sym} 3740 100 0 1 {name=l61 lab=avdd}
C {lab_pin.sym} 4080 100 0 1 {name=l62 lab=avdd}
C {lab_pin.sym} 3740 780 0 1 {name=l63 lab=avss}
C {lab_pin.sym} 4080 780 0 1 {name=l64 lab=avss}
T {ENABLE INVERTER} -60 -70 0 0 0.3 0.3 {}
T {START-UP} 500 -70 0 0 0.3 0.3 {}
T {NMOS CASCODE GATE} 1780 -70 0 0 0.3 0.3 {}
T {CONSTANT-GM CORE} 2220 -70 0 0 0.3 0.3 {}
T {PMOS CASCODE GATE} 2900 -70 0 0 0.3 0.3 {}
T {POWER-DOWN CLAMPS} 3620 -70 0 0 0.3 0.3 {}
T {x stays high while the bias is off and falls once vbn conducts,
so the start-up draws nothing afterwards} 500 910 0 0 0.2 0.2 {}
T {stacked so that power-down leakage
sees two off devices} 30 128 0 0 0.15 0.15 {}
T {second of the stacked pair,
L = 0.5 against leakage} 30 268 0 0 0.15 0.15 {}
T {stacked pair as on the PMOS side} 30 448 0 0 0.15 0.15 {}
T {stacked pair as on the PMOS side} 30 588 0 0 0.15 0.15 {}
T {arms the start-up in power-down} 1290 128 0 0 0.15 0.15 {}
T {lifts x with the supply
when en rises with it} 1500 140 0 0 0.15 0.15 {}
T {narrow and long, the pair is a fifth of
the unit W/L, a weak sink on x} 1290 428 0 0 0.15 0.15 {}
T {second of the pair, two off
devices under MPX in power-down} 1290 548 0 0 0.15 0.15 {}
T {lifts vbn until MNX1
and MNX2 discharge x} 530 428 0 1 0.15 0.15 {}
T {enable in series, same size as MNI1,
two off devices in power-down} 530 548 0 1 0.15 0.15 {}
T {enable in series, same size as MNI1,
two off devices in power-down} 530 668 0 1 0.15 0.15 {}
T {pulls the PMOS gates
down at the same time} 870 428 0 1 0.15 0.15 {}
T {enable in series, same size as MNJ1,
two off devices in power-down} 870 548 0 1 0.15 0.15 {}
T {enable in series, same size as MNJ1,
two off devices in power-down} 870 668 0 1 0.15 0.15 {}
T {unit PMOS, 5 uA into the vcn diode} 1870 128 0 1 0.15 0.15 {}
T {short enable switch,
little drop at 5 uA} 1870 248 0 1 0.15 0.15 {}
T {a fifth of the unit W/L leaves the
sinks one overdrive plus margin} 1870 388 0 1 0.15 0.15 {}
T {unit PMOS diode, equal to MP1 so
both branches carry the same current} 2290 128 0 0 0.15 0.15 {}
T {K = 4, weak
inversion as MN5} 2230 388 0 1 0.15 0.15 {}
T {with R2 sets the current to
n kT ln(4) / qR, 4.3 uA at tt} 2290 530 0 0 0.15 0.15 {}
T {second half of the gm resistor} 2290 670 0 0 0.15 0.15 {}
T {a switch at the top would
starve MP2 of gate drive} 2290 808 0 0 0.15 0.15 {}
T {unit PMOS, 5 uA} 2650 128 0 0 0.15 0.15 {}
T {short enable switch, little drop at 5 uA,
off with MP1 in power-down} 2650 248 0 0 0.15 0.15 {}
T {W/L = 16 at the unit current holds the
pair in weak inversion, so that the current
goes as kT/qR and not as 1/R^2} 2650 388 0 0 0.15 0.15 {}
T {a seventh of the unit W/L leaves the
PMOS sources one overdrive plus margin} 3010 128 0 0 0.15 0.15 {}
T {unit NMOS, 5 uA into the vcp diode} 3010 388 0 0 0.15 0.15 {}
T {short enable switch, little drop at 5 uA} 3010 508 0 0 0.15 0.15 {}
T {small clamp, the line draws
only leakage in power-down} 3730 128 0 0 0.15 0.15 {}
T {small clamp, the line draws
only leakage in power-down} 4070 128 0 0 0.15 0.15 {}
T {small clamp, the line draws
only leakage in power-down} 3730 808 0 0 0.15 0.15 {}
T {small clamp, the line draws
only leakage in power-down} 4070 808 0 0 0.15 0.15 {}
N 3160 0 3160 70 {lab=avdd}
N 3160 130 3160 160 {lab=p5}
N 3160 160 3160 190 {lab=p5}
N 3160 250 3160 290 {lab=vbn}
N 3160 290 3160 330 {lab=vbn}
N 3120 360 3080 360 {lab=vbn}
N 3080 360 3080 290 {lab=vbn}
N 3080 290 3160 290 {lab=vbn}
N 3160 390 3160 880 {lab=avss}
N 3160 100 3200 100 {lab=avdd}
N 3160 220 3200 220 {lab=avdd}
N 3160 360 3200 360 {lab=avss}
C {lab_pin.sym} 3120 100 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 3120 220 0 0 {name=l67 lab=en_b}
C {lab_pin.sym} 3160 160 0 0 {name=l68 lab=p5}
C {lab_wire.sym} 3120 290 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 3200 100 0 1 {name=l70 lab=avdd}
C {lab_pin.sym} 3200 220 0 1 {name=l71 lab=avdd}
C {lab_pin.sym} 3200 360 0 1 {name=l72 lab=avss}
T {NMOS MIRROR GATE} 3080 -70 0 0 0.3 0.3 {}
T {unit PMOS, 5 uA} 3190 128 0 0 0.15 0.15 {}
T {short enable switch as MS1} 3190 248 0 0 0.15 0.15 {}
T {unit NMOS diode, the
gate of every vbn mirror} 3190 388 0 0 0.15 0.15 {}
