v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -180 -80 0 1 {name=p1 lab=a}
C {iopin.sym} 500 80 0 0 {name=p2 lab=b}
C {ipin.sym} -180 0 0 0 {name=p3 lab=on}
C {ipin.sym} -180 -160 0 0 {name=p4 lab=on_b}
C {iopin.sym} -180 -220 0 1 {name=p5 lab=avdd}
C {iopin.sym} -180 160 0 1 {name=p6 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 2 1 {name=MP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -180 -80 20 -80 {lab=a}
N 20 -80 320 -80 {lab=a}
N 20 -80 20 -30 {lab=a}
N 320 -80 320 -30 {lab=a}
N 20 30 20 80 {lab=b}
N 20 80 320 80 {lab=b}
N 320 30 320 80 {lab=b}
N 320 80 500 80 {lab=b}
N -180 0 -20 0 {lab=on}
N -180 -160 240 -160 {lab=on_b}
N 240 -160 240 0 {lab=on_b}
N 240 0 280 0 {lab=on_b}
N 20 0 60 0 {lab=avss}
N 320 0 360 0 {lab=avdd}
C {lab_pin.sym} 60 0 0 1 {name=l1 lab=avss}
C {lab_pin.sym} 360 0 0 1 {name=l2 lab=avdd}
T {minimum LVT width, the Sfb2 injection
is divided only by the gain} 40 30 0 0 0.15 0.15 {}
T {about 2:1 on the NMOS,
L = 0.35 is the LVT minimum} 340 30 0 0 0.15 0.15 {}
