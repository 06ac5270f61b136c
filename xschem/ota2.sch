v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -720 0 1 {name=p1 lab=avdd}
C {iopin.sym} -400 0 0 1 {name=p2 lab=avss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inn}
C {opin.sym} 1500 -320 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=vcn}
C {ipin.sym} -400 -220 0 0 {name=p8 lab=vcp}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -360 0 0 {name=M1 L=0.65 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -360 0 1 {name=M2 L=0.65 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -200 0 0 {name=MT L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -620 0 1 {name=MP1 L=1 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -620 0 0 {name=MP2 L=1 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -440 0 1 {name=MC1 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -440 0 0 {name=MC2 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -240 0 1 {name=MN3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -240 0 0 {name=MN4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -100 0 1 {name=MN5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -100 0 0 {name=MN6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -400 -720 1100 -720 {lab=avdd}
N 100 -720 100 -650 {lab=avdd}
N 1100 -720 1100 -650 {lab=avdd}
N 140 -620 1060 -620 {lab=vbp}
N 100 -590 100 -500 {lab=f1}
N 100 -500 100 -470 {lab=f1}
N 100 -500 480 -500 {lab=f1}
N 480 -500 480 -390 {lab=f1}
N 1100 -590 1100 -500 {lab=f2}
N 1100 -500 1100 -470 {lab=f2}
N 720 -500 1100 -500 {lab=f2}
N 720 -500 720 -390 {lab=f2}
N -400 -540 860 -540 {lab=inn}
N 860 -540 860 -360 {lab=inn}
N 760 -360 860 -360 {lab=inn}
N -400 -360 440 -360 {lab=inp}
N 480 -330 480 -280 {lab=tail}
N 480 -280 720 -280 {lab=tail}
N 720 -330 720 -280 {lab=tail}
N 600 -280 600 -230 {lab=tail}
N 600 -170 600 0 {lab=avss}
N 100 -410 100 -320 {lab=m}
N 100 -320 100 -270 {lab=m}
N 100 -320 260 -320 {lab=m}
N 260 -320 260 -100 {lab=m}
N 140 -100 1060 -100 {lab=m}
N 1100 -410 1100 -320 {lab=out}
N 1100 -320 1100 -270 {lab=out}
N 1100 -320 1500 -320 {lab=out}
N 100 -210 100 -170 {lab=s1}
N 100 -170 100 -130 {lab=s1}
N 1100 -210 1100 -170 {lab=s2}
N 1100 -170 1100 -130 {lab=s2}
N -400 0 1100 0 {lab=avss}
N 100 -70 100 0 {lab=avss}
N 1100 -70 1100 0 {lab=avss}
N 140 -440 180 -440 {lab=vcp}
N 1020 -440 1060 -440 {lab=vcp}
N 140 -240 180 -240 {lab=vcn}
N 1020 -240 1060 -240 {lab=vcn}
N 520 -200 560 -200 {lab=vbn}
N 60 -620 100 -620 {lab=avdd}
N 60 -440 100 -440 {lab=avdd}
N 60 -240 100 -240 {lab=avss}
N 60 -100 100 -100 {lab=avss}
N 1100 -620 1140 -620 {lab=avdd}
N 1100 -440 1140 -440 {lab=avdd}
N 1100 -240 1140 -240 {lab=avss}
N 1100 -100 1140 -100 {lab=avss}
N 480 -360 520 -360 {lab=avss}
N 680 -360 720 -360 {lab=avss}
N 600 -200 640 -200 {lab=avss}
C {lab_wire.sym} 600 -620 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 180 -440 0 1 {name=l2 lab=vcp}
C {lab_pin.sym} 1020 -440 0 0 {name=l3 lab=vcp}
C {lab_pin.sym} 180 -240 0 1 {name=l4 lab=vcn}
C {lab_pin.sym} 1020 -240 0 0 {name=l5 lab=vcn}
C {lab_pin.sym} 520 -200 0 0 {name=l6 lab=vbn}
C {lab_wire.sym} 300 -500 0 0 {name=l7 lab=f1}
C {lab_wire.sym} 1000 -500 0 0 {name=l8 lab=f2}
C {lab_wire.sym} 700 -280 0 0 {name=l9 lab=tail}
C {lab_wire.sym} 230 -320 0 0 {name=l10 lab=m}
C {lab_pin.sym} 100 -170 0 0 {name=l11 lab=s1}
C {lab_pin.sym} 1100 -170 0 1 {name=l12 lab=s2}
C {lab_pin.sym} 60 -620 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} 60 -440 0 0 {name=l14 lab=avdd}
C {lab_pin.sym} 60 -240 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 60 -100 0 0 {name=l16 lab=avss}
C {lab_pin.sym} 1140 -620 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 1140 -440 0 1 {name=l18 lab=avdd}
C {lab_pin.sym} 1140 -240 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 1140 -100 0 1 {name=l20 lab=avss}
C {lab_pin.sym} 520 -360 0 1 {name=l21 lab=avss}
C {lab_pin.sym} 680 -360 0 0 {name=l22 lab=avss}
C {lab_pin.sym} 640 -200 0 1 {name=l23 lab=avss}
T {small gate keeps the feedback factor
through caps2; narrow, so that gm leaves
the reset loop 65 degrees with Sfb2} 420 -405 0 1 0.15 0.15 {}
T {matches M1} 780 -405 0 0 0.15 0.15 {}
T {4 bias units, 20 uA} 630 -170 0 0 0.15 0.15 {}
T {4 bias units, 20 uA} 70 -592 0 1 0.15 0.15 {}
T {4 bias units, 20 uA} 1130 -592 0 0 0.15 0.15 {}
T {wide for a small source-gate drop, which
leaves MP1 its Vds under vcp; short, so that
the folding node's pole sits far above the
reset loop's crossover} 70 -412 0 1 0.15 0.15 {}
T {matches MC1} 1130 -412 0 0 0.15 0.15 {}
T {low current density under vcn
leaves MN5 its Vds} 70 -212 0 1 0.15 0.15 {}
T {matches MN3} 1130 -212 0 0 0.15 0.15 {}
T {short with a small gate, which lifts
the mirror pole above the crossover} 70 -72 0 1 0.15 0.15 {}
T {matches MN5} 1130 -72 0 0 0.15 0.15 {}
